.subckt phbuf in out tap first partner vdd vss

* first stage, tied to the complement's buffer through first and partner
xp1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small: its Vth moves the rising edges under 1 ps, so the ring node's 0.32 um2 of gate goes to xn1
xn1 first in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.27 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ trips on the ring node's slow rise and sets each rising edge: 0.24 um2 for a Vth sigma of 13 mV (35 at 0.42/0.22); with xp1 0.32 um2 on the ring node as before
xpair first partner vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ the partner's fast edge pulls first down; the minimum's W/L at four times its area, Vth sigma 12 mV against 55
* taper, about 3x a stage
xp2 mid2 first vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ p/n 0.72: a low threshold on first, which brings the duty back to 50 % after the stronger xn1
xn2 mid2 first vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ as xp2
xp3 mid3 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16  $ taper step, two fingers
xn3 mid3 mid2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper step
* output: 140 fF of wire and samplers at 80 ps 10-90
xp4 out mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 2.8x the nfet: rising edge sets the 10-90
xn4 out mid3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 2.5x xn3: the fall is the faster edge, xp4 sets the 10-90
* tap for the feedback divider
xp5 tap out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the feedback divider's first stage: 6 um of gate
xn5 tap out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xp5: p/n 2
.ends
