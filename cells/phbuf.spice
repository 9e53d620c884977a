.subckt phbuf in out tap vdd vss

* taper, about 2.7x a stage
xp1 mid1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small: it loads a ring node
xn1 mid1 in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small with xp1: it loads a ring node
xp2 mid2 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.7x xp1: taper step
xn2 mid2 mid1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2.5x xn1: taper step
xp3 mid3 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16  $ 2.75x xp2: taper step, two fingers
xn3 mid3 mid2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2.7x xn2: taper step
* output: 140 fF of wire and samplers at 80 ps 10-90
xp4 out mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 2.8x the nfet: rising edge sets the 10-90
xn4 out mid3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 2.5x xn3: the fall is the faster edge, xp4 sets the 10-90
* tap for the feedback divider
xp5 tap out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the feedback divider's first stage: 6 um of gate
xn5 tap out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xp5: p/n 2
.ends
