.subckt cp_ota inp inm out pb pc nb nc vdd vss

* tails
xtailn tn nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ 12 uA: two units of the bias leg
xtailp tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12 uA

* input pairs
xinnp a1 inp tn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ lvt pair: works from vcp 0.7 V up
xinnm a2 inm tn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ matches xinnp
xinpp b1 inp tp tp sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ lvt pair, well on its source: works up to vcp 0.9 V
xinpm b2 inm tp tp sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ matches xinpp

* folded cascode
xtop1 a1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ 18 uA, above the n pair's whole tail
xtop2 a2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9 $ matches xtop1
xcasp1 o1 pc a1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ short L: cascode only
xcasp2 out pc a2 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ as xcasp1
xcasn1 o1 nc b1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ short L: cascode only
xcasn2 out nc b2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ as xcasn1
xbot1 b1 o1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ self-biased mirror, 18 uA
xbot2 b2 o1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ as xbot1: mirror output
.ends cp_ota

.subckt cp up upb dn dnb ib_cp ib_ota vmid force en vcp vdd vss

* control inverters
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L: logic only
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xenp: min L, logic only
xfop forceb force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min L: logic only
xfon forceb force vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xenn

* amplifier bias
xbdiode ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 10 uA from ib_ota: 2 uA a 4 um unit
xbnsrc nota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit: 2 uA
xbndiode nota nota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nMOS unit for the tails
xbpcsrc pcas nota vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit: 2 uA
xbpcdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 1/4: about 0.35 V over the cascodes' need
xbncsrc ncas ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit: 2 uA
xbncdiode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/7: leaves 0.2 V on the bottom mirror

* pump current reference
xrefdiode ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=1 nf=10 ad=8.12 as=9.744 pd=58.9 ps=70.68 $ Icp ratio 550/56 of ib_cp: 0.535 mA, 2.5 MHz at tt with Kvco 86 MHz/V
xgpcap ib_cp vdd sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF: holds the source gates against switch kicks
xgncap nbias vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF: with xmiller, the dominant pole of the match loop

* switch drivers, gated by en
xupap1 upa up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first stage sees the pfd: about 10 fF
xupap2 upa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static: holds upa high while en is low
xupan1 upa up upx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xupap1: p/n 2, wide xupan2 below it
xupan2 upx en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide enable device: keeps an inverter's delay
xupdp upd upa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives 60 um of lvt switch gate
xupdn upd upa vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half of xupdp: p/n 2
xupbap1 upbx enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide enable device: keeps an inverter's delay
xupbap2 upba upb upbx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xupap1: the pfd's load, about 10 fF
xupban1 upba upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xupan1
xupban2 upba enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static: holds upba low while en is low
xupbdp upbd upba vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xupdp: 60 um of lvt switch gate
xupbdn upbd upba vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xupdn
xdnap1 dna dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xupap1
xdnap2 dna en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xupap2
xdnan1 dna dn dnx vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xupan1
xdnan2 dnx en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xupan2
xdndp dnd dna vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xupdp: same driver, so dn edges track up
xdndn dnd dna vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xupdn
xdnload dnd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ dummy gate load: dn edges land with the up edges
xdnbap1 dnbx enb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xupbap1
xdnbap2 dnba dnb dnbx vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xupbap2
xdnban1 dnba dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xupban1
xdnban2 dnba enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xupban2
xdnbdp dnbd dnba vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xupbdp
xdnbdn dnbd dnba vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xupbdn
xdnbload dnbd vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* steered sources
* the sources always run; the switches steer them to vcp or to the dump node
xsrcp px ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=550 l=1 nf=110 ad=79.75 as=81.2 pd=581.9 ps=592.5 $ 110 fingers: 10.1x the diode's width; 0.12 V over vdsat at vcp 1.3 V and vdd 1.71 V
xswup px upbd vcp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ lvt, L min 0.35: 40 mV at 0.6 mA; a cascode at low vcp
xswupd px upd dump vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matches xswup
xswdn nx dnd vcp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ a cascode at high vcp
xswdnd nx dnbd dump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ matches xswdn
xsrcn nx nbias vss vss sky130_fd_pr__nfet_01v8 w=137.5 l=1 nf=55 ad=20.3 as=20.3 pd=156.2 ps=156.2 $ 55 fingers of 2.5 um: 0.19 V over vdsat at vcp 0.5 V

* replica and matching amplifier
* the amplifier sets the down sources' gate so that the replica's up and down
* currents meet at vcp; it reads vmid instead while force is high, because the
* dump node is then tied to vcp and its own down sources would close a positive loop
xrepp rx ib_cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 16 of the 110 fingers: 1/6.9 of the up source
xrepswp rx vss vrep vdd sky130_fd_pr__pfet_01v8_lvt w=8.73 l=0.35 ad=2.532 as=2.532 pd=18.04 ps=18.04 $ xswup scaled 16/110, held on
xrepswn ry vdd vrep vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ xswdn scaled 8/55, held on
xrepn ry nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ 8 of the 55 fingers
xmatch vrep matchin nbias ib_ota pcas nota ncas vdd vss cp_ota
xmiller nbias vrep sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF across the replica's nMOS: pole splitting

* dump buffer
xbuf1 bufin dump dump ib_ota pcas nota ncas vdd vss cp_ota $ three in parallel: 54 uA of slew into the dump node
xbuf2 bufin dump dump ib_ota pcas nota ncas vdd vss cp_ota
xbuf3 bufin dump dump ib_ota pcas nota ncas vdd vss cp_ota
xdumpcap dump vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF: 60 mV for 200 ps of one-sided pulse

* force and the buffers' inputs
xinselnp vcp forceb bufin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a gate voltage only
xinselpp vcp force bufin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselnp; L 0.35 is the lvt pMOS minimum
xinselnm vmid force bufin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselnp
xinselpm vmid forceb bufin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselpp
xmatchnp vcp forceb matchin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselnp
xmatchpp vcp force matchin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselpp
xmatchnm vmid force matchin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselnp
xmatchpm vmid forceb matchin vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xinselpp
xforcen dump force vcp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the filter's charge while force rises
xforcep dump forceb vcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2x xforcen at the lvt pMOS minimum L 0.35
.ends cp
