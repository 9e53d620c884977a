.subckt tspc8_stage clk out vdd vss wp=1 wn=1
* tspc flop with its output fed back as data, so out toggles on each rising clk
* n1 follows not out while clk is low, n2 falls on the rising edge if n1 is
* high, and out takes not n2; the data nMOS is half width, as it only sets n1
xm1 a out vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp: the stage's pMOS, scaled to its clock rate
xm2 n1 clk a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp: in series with xm1, same width
xm3 n1 out vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58} $ wn/2: the data nMOS only sets n1
xm4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp: precharges n2 while clk is low
xm5 n2 n1 b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn: stack with xm6, n2 falls on the rising edge
xm6 b clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn: as xm5, clocked foot of the stack
xm7 out n2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ wp: as xm1, out rises as n2 falls
xm8 out clk c vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn: as xm5, clocked, stack with xm9
xm9 c n2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ wn: as xm5, out falls while n2 is high
.ends tspc8_stage

.subckt tspc8 clk fb_pfd fb_clk vdd vss
* dividers
xdiv2 clk q2 vdd vss tspc8_stage wp=1.5 wn=1.5 $ counts to 3.5 GHz at ss: 1.5 GHz over the ring's fastest code
xdiv4 q2 q4 vdd vss tspc8_stage wp=1 wn=1 $ half the rate
xdiv8 q4 q8 vdd vss tspc8_stage wp=0.84 wn=0.84 $ a quarter of it

* outputs
* two inverters on q8, so the logic's clock load stays off the pfd's edge
xm1 fb_pfd q8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the pfd's input and 10 fF of wire
xm2 fb_pfd q8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xm1: p/n 2
xm3 fb_clk q8 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 fF of clock load
xm4 fb_clk q8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xm3: p/n 2
.ends tspc8
