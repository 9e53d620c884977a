.subckt quadmon_xor a b y vdd vss
* y = a xor b from a and b alone
* every series pair is doubled in swapped order, so that a and b are
* exchangeable: a skew between the pins would not cancel in the pairing
xm1 an a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: 1.5 GHz of xor costs power
xm2 an a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as xm1
xm3 bn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm1
xm4 bn b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm2
xm5 u a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-up (a or b) and (not a or not b)
xm6 u b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm5
xm7 y an u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm5
xm8 y bn u vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm5
xm9 y a s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-down a and b, or neither
xm10 s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9
xm11 y b s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9: swapped stack, a and b exchangeable
xm12 s2 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9
xm13 y an s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9
xm14 s3 bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9
xm15 y bn s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9: swapped stack, a and b exchangeable
xm16 s4 an vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm9
.ends quadmon_xor

.subckt quadmon_compare inp inm clk out vdd vss
* strongarm, evaluates on the rising clock edge
xm1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, min L: carries both sides of the pair
xm2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um2 of gate: 6 mV sigma of offset on tt_mm
xm3 dm inm tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm2
xm4 om op dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, 1 um: decides within a few ns at 1.46 MHz
xm5 op om dm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm4
xm6 om op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pMOS, 1 um as xm4
xm7 op om vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm6
xm8 om clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge while clk is low
xm9 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm8
xm10 dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: precharges the pair's drain node
xm11 dm clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm10

* set-reset latch holds the decision through the precharge
xm12 sb om vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand, 0.84 um: only holds the decision
xm13 sb rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12
xm14 sb om l1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12
xm15 l1 rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12
xm16 rb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12
xm17 rb sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12
xm18 rb op l2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12
xm19 l2 sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm12

* output to the logic
xm20 out rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the logic's input
xm21 out rb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xm20: p/n 2
.ends quadmon_compare

.subckt quadmon i ib q qb mon_clk ib_cmp qsign vdd vss

* xor pairs
* I and Ib always reach an a pin, Q and Qb a b pin, so each pair of inputs
* sees the same load and the xors' own skew is the same in both sums
xiq i q x1 vdd vss quadmon_xor
xibqb ib qb x2 vdd vss quadmon_xor
xiqb i qb x3 vdd vss quadmon_xor
xibq ib q x4 vdd vss quadmon_xor

* averages, tau = 100 ns
xr1 x1 late vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 100 kOhm: 20x the xor's output resistance
xr2 x2 late vss sky130_fd_pr__res_high_po w=0.35 l=107
xr3 x3 early vss sky130_fd_pr__res_high_po w=0.35 l=107
xr4 x4 early vss sky130_fd_pr__res_high_po w=0.35 l=107
xc1 late vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: 50 kOhm times 2 pF is 100 ns
xc2 early vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* comparator and latch
xcompare late early mon_clk qsign vdd vss quadmon_compare

* bias termination
* the clocked comparator draws no static current, so ib_cmp only sees its diode
xdiode ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA at about 0.25 V of overdrive
.ends quadmon
