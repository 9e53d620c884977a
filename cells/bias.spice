.subckt bias en vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L: logic only
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ min L: logic only

* constant-gm core
xcore1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unit 10 uA, ~0.1 V overdrive for low pin compliance
xcore2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4x unit: sets gm = 1/rs
xcoreres ns vss vss sky130_fd_pr__res_high_po w=1.41 l=28.4 $ 6.8 kOhm trimmed for 10 uA at tt
xcore3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ W/L 8: keeps pb above 0.4 V at 1.71 V cold
xcore4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xcore3

* start-up
xstart1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: under 1 uA pull-up
xstart2 pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the core while nb is low
xstart3 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns xstart1 once the core runs

* disable
xoffpb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L: off switch only, idle while the bias runs
xoffnb nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: takes nb to vss while en is low
xoffst st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: holds st low, no start-up kick while off
xoffpg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: pg to vdd turns off xpass and xcopy
xoffnd nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: takes nd to vss, the V/R outputs off
xoffgpg gpg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: gpg to vdd turns off xgspass, xgscopy and xcasbias
xoffgd gd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: takes gd to vss, ib_ring off
xoffgk gk enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xoffpb: holds gk low, no slew kick while off

* constant-gm outputs
xota ib_ota nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1x unit: 10 uA
xcmp ib_cmp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1x unit: 10 uA

* gate-source over R for ib_ring
xgsbias gref pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of xcore4: 2.5 uA into xgsdiode
xgsdiode gref gref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.5 sets the slope: -0.05 %/K (doc/bias.md)
xgstail gtail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit: about 2.2 uA tail
xgsa gpg gref gtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt: tail headroom at 0.77 V inputs
xgsb gob gres gtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xgsa
xgsc gpg gob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L = 2 um: mirror gain and matching
xgsd gob gob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xgsc
xgscomp gpg vdd sky130_fd_pr__cap_mim_m3_1 w=28 l=28 $ 1.6 pF: dominant pole, a 50 mV supply step settles in 0.1 us
xgspass gres gpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5.2 uA: gref across xgsres1 and xgsres2
xgsres1 gres gmid vss sky130_fd_pr__res_high_po w=0.69 l=155.1 $ two 74 kOhm legs trimmed for 20 uA at tt with xgsdiode's W/L
xgsres2 gmid vss vss sky130_fd_pr__res_high_po w=0.69 l=155.1

* slew kick
xkpull gk enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: under 1 uA pull-up
xkswitch gpg gk gks vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch only
xksink gks nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1x unit: 10 uA, four times the amplifier's tail
xkrelease gk gres vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small gate on gres; outruns xkpull well before gres reaches its 0.77 V

* ib_ring output
xgscopy gd gpg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of xgspass
xgsmirror gd gd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ ~0.1 V overdrive, as the other output diodes
xring gcas gd vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 4x xgsmirror: 20 uA
xringcas ib_ring gc gcas vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ cascode: an unshielded L = 2 um output moved 1.9 % over the supply
xcasbias gc gpg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xgspass: 2.6 uA
xcasdiode gc gc vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 1/6: holds gcas near 0.2 V

* vmid divider
xdivtop dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drop within 2 mV of xdivbot's
xdiv1 dtop d1 vss sky130_fd_pr__res_high_po w=0.69 l=105 $ four equal 50 kOhm legs: 4.5 uA
xdiv2 d1 vmid vss sky130_fd_pr__res_high_po w=0.69 l=105
xdiv3 vmid d3 vss sky130_fd_pr__res_high_po w=0.69 l=105
xdiv4 d3 dbot vss sky130_fd_pr__res_high_po w=0.69 l=105
xdivbot dbot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 kOhm on: 2 mV at 4.5 uA
xdecup vmid vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF each side: vmid follows vdd/2 through steps
xdecdn vmid vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* v/r amplifier
xamptail tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1x unit: 10 uA tail
xampa pg vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt: tail headroom at vmid 0.85 V
xampb ob vr tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xampa
xampc pg ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ current density of xpass: low offset
xampd ob ob vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xampc
xcomp pg vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF: dominant pole of the V/R loop

* v/r pass device and reference resistor
xpass vr pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 25 uA, saturated down to 1.71 V
xref1 vr r1 vss sky130_fd_pr__res_high_po w=1.41 l=24.8 $ six units of the loop filter's 6 kOhm: Icp R1 tracks
xref2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=24.8
xref3 r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=24.8
xref4 r3 r4 vss sky130_fd_pr__res_high_po w=1.41 l=24.8
xref5 r4 r5 vss sky130_fd_pr__res_high_po w=1.41 l=24.8
xref6 r5 vss vss sky130_fd_pr__res_high_po w=1.41 l=24.8

* v/r outputs
xcopy nd pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ copy of xpass: 25 uA
xdiode nd nd vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ ~0.1 V overdrive for low pin compliance
xcp ib_cp nd vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 2x: 50 uA
xvco ib_vco nd vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 4x: 100 uA
.ends bias
