.subckt phbuf in out tap first partner vdd vss

* first stage, tied to the complement's buffer through first and partner
xp1 first in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.19 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ with xn1, the first cut's 0.32 um2 of gate on the ring node, which the ring's trim steps rest on; long, so xpair's crowbar through it stays small
xn1 first in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long minimum: a weak pull-down leaves the first node's fall to xpair, duty 50.05 % at tt
xpair first partner vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: the partner's fast edge pulls first down, duty within 0.3 % at tt, ss and ff; wider costs crowbar against xp1
* taper, about 3x a stage
xp2 mid2 first vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78  $ 0.65 of the first cut: pays for xpair's crowbar in the power
xn2 mid2 first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as xp2, p/n 2.6
xp3 mid3 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16  $ 4.2x xp2: taper step, two fingers
xn3 mid3 mid2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4x xn2: taper step
* output: 140 fF of wire and samplers at 80 ps 10-90
xp4 out mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 2.8x the nfet: rising edge sets the 10-90
xn4 out mid3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ 2.5x xn3: the fall is the faster edge, xp4 sets the 10-90
* tap for the feedback divider
xp5 tap out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives the feedback divider's first stage: 6 um of gate
xn5 tap out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xp5: p/n 2
.ends
