.subckt pfd_flop clk rst t q qb vdd vss

* dynamic d=1 flop: y falls on a clock edge, rst pulls x low and so y back up
xm1 h clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharges x within the clock's low half
xm2 x rst h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm1: in series with it on the precharge path
xm3 x rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x low 40 ps after rst at tt
xm4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pMOS: only pulls y back up on reset
xm5 y clk k vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of two: y falls 30 ps after the edge
xm6 k x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm5: stack of two

* copy of the state for the reset nand
* the nand's kickback lands on t, which no output is taken from
xm7 t y vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ fast rise: starts the reset
xm8 t y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: only the rise of t starts the reset

* start path
* two inverters stand for gates of the reset path, so that the pulse width
* rests mostly on the delay's resistor and less on gate speed
xm9 d1 y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum pair: delay only
xm10 d1 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pair with xm9: delay only
xm11 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm9: second delay inverter
xm12 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xm10

* both outputs are formed in the gate before their last inverter
* q = not nand(not d2, not rst) and qb = not nor(d2, rst); the nor's inputs
* pass a pass gate where the nand's pass an inverter, so the edges line up
xm13 d2 vdd yd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one inverter's delay
xm14 d2 vss yd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm13: pass gate pair, one inverter's delay
xm15 rst vdd rd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: the reset edge stays sharp into the nor
xm16 rst vss rd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm15: wide pass gate pair, sharp reset edge
xm17 yb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ inverter into the nand: delay of the nor's pass gate
xm18 yb d2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half of xm17: p/n 2
xm19 rb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sized with xm21-22 for 3 ps of skew at tt
xm20 rb rst vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of xm19: p/n 2
xm21 p yb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nand 3 / 3 um: edges matched to the nor's at tt
xm22 p rb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ ends the pulse: settles p before the reset
xm23 p yb k1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xm21: nand stack
xm24 k1 rb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xm21: nand stack
xm25 q p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 fF of pump input and wire in 40 ps
xm26 q p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xm25: p/n 2
xm27 j yd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair: as fast as the nand's
xm28 o rd j vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm27: series pair
xm29 o yd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor 8 / 1.5 um: edges matched to the nand's at tt
xm30 o rd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm29
xm31 qb o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xm25-26
xm32 qb o vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xm26

* skew keeper
* a weak cross-coupled pair pulls q and qb towards complementary edges. Without
* it qb lags q by 6.5 ps at ss and leads it by 10.9 ps at ff, and the pump turns
* that skew into static phase offset
xm33 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a third of xm31: the drivers still win
xm34 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half of xm33: p/n 2
xm35 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xm33
xm36 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as xm34
.ends pfd_flop

.subckt pfd ref fb up upb dn dnb vdd vss
xref ref rst tref up upb vdd vss pfd_flop
xfb fb rst tfb dn dnb vdd vss pfd_flop

* both pumping
* two stacks in swapped order, so that ref and fb load the nand alike
xm1 nd tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: small beside the delay's resistor
xm2 nd tfb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xm1
xm3 nd tref n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the delay's resistor: small beside it
xm4 n1 tfb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm3: stack of two
xm5 nd tfb n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm3: swapped stack, ref and fb load alike
xm6 n2 tref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm5

* reset delay
* dl falls through the resistor onto a gate capacitor, and rst rises when dl
* drops to about the nMOS threshold. The low supply of the slow corner then
* reaches that threshold sooner, which offsets part of its slower resistor,
* and the pMOS is switched by nd, not by dl, because the pMOS threshold moves
* 0.5 V between the slow cold and fast hot corners.
xr1 nd dl vss sky130_fd_pr__res_high_po w=0.35 l=12.7 $ 12 kOhm: sets the 190 ps pulse at tt
xm7 vss dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 fF gate capacitor: no corner of its own, unlike a mim
xm8 r1 nd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on from the nand's edge
xm9 r1 dl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the pMOS: r1 trips near the nMOS threshold
xm14 r1 nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the reset as soon as a flop has cleared

* reset driver
* sharp edges, so that an output ends at the same time whatever its age
xm10 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ first of two: tapers r1 up to the 6 / 3 um driver
xm11 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ half of xm10: p/n 2
xm12 rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 14 um of gate in the two flops
xm13 rst r2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xm12: p/n 2
.ends pfd
