.subckt ringdiv injp injn trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_ring en ph0 ph90 ph180 ph270 vdd vss

* bias: own diode on ib_ring, undisturbed by en
xdiode ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18  $ 2.8/0.3 at 20 uA: a low overdrive keeps the headers saturated at 1.71 V cold
xdiodeslow slowdiode ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=5.56 l=0.35 ad=1.6124 as=1.6124 pd=11.7 ps=11.7  $ longer than xdiode on purpose: its share of ib_ring grows at ss and hot, which widens the span at ss and takes the slow half's hot drift at ff down to the fast half's
xslowswitch ib_ring trimb6 slowdiode vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ min L: switch only, in series with xdiodeslow

* control inverters
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum: static control inverter
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half of xenp: minimum
xtrimp0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn
xtrimp1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn
xtrimp2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn
xtrimp3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn
xtrimp4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn
xtrimp5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn
xtrimp6 trimb6 trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xenp
xtrimn6 trimb6 trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xenn

* start: while en is low, ph0 and ph315 are held low and the headers keep their current
xholdn ph0 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls ph0 low against a header at ff hot within a short reset
xholdp ph180 en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2x xholdn, p/n 2: holds ph180 high in reset
xholdn3 ph315 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xholdn: with ph0 low, a differential snapshot whose two held nodes fight only their headers

* stage 0: ph0 and ph180, injection from injp
xheader0 top0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=48.5 l=0.3 ad=14.07 as=14.07 pd=97.58 ps=97.58  $ 17.3x the diode and the stage's only pull-up: its current follows ib_ring, not the supply
xbias0 ib_ring gate0 vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 19 kohm: corner near 60 MHz with the gate, coupling and wire capacitance, far below the injection
xcouple0 injp gate0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF: about a quarter of the swing onto the 48.5/0.3 gate and its wiring
xpa0 ph0 ph135 top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide enough that the header, not this pfet, sets the pull-up at ss cold
xna0 ph0 ph135 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ a third of xpa0: the fall is not current-limited
xcrosspa0 ph0 ph180 top0 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ small: keeps the pair apart with little fight on each edge
xcrossna0 ph0 ph180 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a fifth of xna0
xpb0 ph180 ph315 top0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xnb0 ph180 ph315 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspb0 ph180 ph0 top0 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossnb0 ph180 ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
* trim loads: gate capacitance switched by its channel's bias
xband0a0 trimb0 ph0 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ unit, 1.35x the first sizing: the span against the wire load
xband1a0 trimb1 ph0 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ two unit fingers
xband2a0 trimb2 ph0 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ long unit, four steps: less off-state load
xband3a0 trimb3 ph0 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ two long fingers: 8 units
xband4a0 trimb4 ph0 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ four long fingers, 2.5 % narrow: the carry into bit 4 stays under 1.5 % in the slow half
xband5a0 trimb5 ph0 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ eight long fingers: 32 units
xband0b0 trimb0 ph180 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1b0 trimb1 ph180 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2b0 trimb2 ph180 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3b0 trimb3 ph180 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4b0 trimb4 ph180 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5b0 trimb5 ph180 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0

* stage 1: ph225 and ph45, injection from injn
xheader1 top1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=48.5 l=0.3 ad=14.07 as=14.07 pd=97.58 ps=97.58  $ as xheader0
xbias1 ib_ring gate1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcouple1 injn gate1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xpa1 ph225 ph0 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xna1 ph225 ph0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspa1 ph225 ph45 top1 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossna1 ph225 ph45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
xpb1 ph45 ph180 top1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xnb1 ph45 ph180 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspb1 ph45 ph225 top1 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossnb1 ph45 ph225 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
* trim loads
xband0a1 trimb0 ph225 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1a1 trimb1 ph225 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2a1 trimb2 ph225 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3a1 trimb3 ph225 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4a1 trimb4 ph225 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5a1 trimb5 ph225 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0
xband0b1 trimb0 ph45 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1b1 trimb1 ph45 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2b1 trimb2 ph45 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3b1 trimb3 ph45 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4b1 trimb4 ph45 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5b1 trimb5 ph45 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0
* dummy phase buffer inputs
xdummypa1 dummya1 ph225 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of phbuf xp1: same load on every ring node
xdummyna1 dummya1 ph225 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.27 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ copy of phbuf xn1
xdummypaira1 dummya1 dummyb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ copy of phbuf xpair, tied to the complement's copy
xdummyp2a1 dummyouta1 dummya1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ copy of phbuf xp2
xdummyn2a1 dummyouta1 dummya1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ copy of phbuf xn2
xdummypb1 dummyb1 ph45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xdummypa1
xdummynb1 dummyb1 ph45 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.27 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xdummyna1
xdummypairb1 dummyb1 dummya1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xdummypaira1
xdummyp2b1 dummyoutb1 dummyb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ as xdummyp2a1
xdummyn2b1 dummyoutb1 dummyb1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ as xdummyn2a1

* stage 2: ph90 and ph270, injection from injp
xheader2 top2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=48.5 l=0.3 ad=14.07 as=14.07 pd=97.58 ps=97.58  $ as xheader0
xbias2 ib_ring gate2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcouple2 injp gate2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xpa2 ph90 ph225 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xna2 ph90 ph225 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspa2 ph90 ph270 top2 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossna2 ph90 ph270 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
xpb2 ph270 ph45 top2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xnb2 ph270 ph45 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspb2 ph270 ph90 top2 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossnb2 ph270 ph90 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
* trim loads
xband0a2 trimb0 ph90 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1a2 trimb1 ph90 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2a2 trimb2 ph90 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3a2 trimb3 ph90 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4a2 trimb4 ph90 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5a2 trimb5 ph90 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0
xband0b2 trimb0 ph270 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1b2 trimb1 ph270 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2b2 trimb2 ph270 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3b2 trimb3 ph270 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4b2 trimb4 ph270 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5b2 trimb5 ph270 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0

* stage 3: ph315 and ph135, injection from injn
xheader3 top3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=48.5 l=0.3 ad=14.07 as=14.07 pd=97.58 ps=97.58  $ as xheader0
xbias3 ib_ring gate3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcouple3 injn gate3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xpa3 ph315 ph90 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xna3 ph315 ph90 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspa3 ph315 ph135 top3 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossna3 ph315 ph135 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
xpb3 ph135 ph270 top3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as xpa0
xnb3 ph135 ph270 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xna0
xcrosspb3 ph135 ph315 top3 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ as xcrosspa0
xcrossnb3 ph135 ph315 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xcrossna0
* trim loads
xband0a3 trimb0 ph315 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1a3 trimb1 ph315 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2a3 trimb2 ph315 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3a3 trimb3 ph315 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4a3 trimb4 ph315 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5a3 trimb5 ph315 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0
xband0b3 trimb0 ph135 trimb0 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.22 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband0a0
xband1b3 trimb1 ph135 trimb1 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.22 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband1a0
xband2b3 trimb2 ph135 trimb2 vss sky130_fd_pr__nfet_01v8 w=0.567 l=0.73 ad=0.1644 as=0.1644 pd=1.714 ps=1.714  $ as xband2a0
xband3b3 trimb3 ph135 trimb3 vss sky130_fd_pr__nfet_01v8 w=1.134 l=0.73 nf=2 ad=0.1644 as=0.3289 pd=1.714 ps=3.428  $ as xband3a0
xband4b3 trimb4 ph135 trimb4 vss sky130_fd_pr__nfet_01v8 w=2.211 l=0.73 nf=4 ad=0.3206 as=0.481 pd=3.371 ps=5.057  $ as xband4a0
xband5b3 trimb5 ph135 trimb5 vss sky130_fd_pr__nfet_01v8 w=4.536 l=0.73 nf=8 ad=0.6577 as=0.8222 pd=6.856 ps=8.57  $ as xband5a0
* dummy phase buffer inputs
xdummypa3 dummya3 ph315 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xdummypa1
xdummyna3 dummya3 ph315 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.27 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xdummyna1
xdummypaira3 dummya3 dummyb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xdummypaira1
xdummyp2a3 dummyouta3 dummya3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ as xdummyp2a1
xdummyn2a3 dummyouta3 dummya3 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ as xdummyn2a1
xdummypb3 dummyb3 ph135 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as xdummypa1
xdummynb3 dummyb3 ph135 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.27 ad=0.261 as=0.261 pd=2.38 ps=2.38  $ as xdummyna1
xdummypairb3 dummyb3 dummya3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xdummypaira1
xdummyp2b3 dummyoutb3 dummyb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ as xdummyp2a1
xdummyn2b3 dummyoutb3 dummyb3 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ as xdummyn2a1

.ends
