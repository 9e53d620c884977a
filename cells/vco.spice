.subckt vco lp lm ct vctrl band0 band1 band2 band3 ib_vco en vdd vss

* tail mirror
xm10 ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2 fingers: 1/55 of the tail
xr10 ib_vco pbias vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50k into 1 pF: 3 MHz bias filter
xc10 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xm11 pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size: only holds pbias at vdd
xm12 ct pbias vdd vdd sky130_fd_pr__pfet_01v8 w=550 l=0.5 nf=110 ad=79.75 as=81.2 pd=581.9 ps=592.5 $ 55x ib_vco, 5.5 mA at tt; 0.5 um for rout and flicker
xc11 ct vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF: holds ct still at 2f

* cross-coupled pair
xm1 lp lm vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ gm margin 2.6 at ss on code 15
xm2 lm lp vss vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ matches xm1

* fixed tank capacitance
xc1 lp lm sky130_fd_pr__cap_mim_m3_1 w=14.31 l=14.31 $ 0.42 pF: places the top band
xc2 lm lp sky130_fd_pr__cap_mim_m3_1 w=14.31 l=14.31 $ reversed copy of xc1: symmetric plates

* varactor bias reference
* bias3 is a diode's voltage rather than a share of vdd. Its device runs at high
* overdrive, where it rises by about 0.9 mV/K, so the lower taps climb as the tank
* speeds up with temperature.
xm13 bias3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as xm10: 100 uA, about 60 of it in xm14
xm14 bias3 bias3 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=2 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ W/L 1.15: bias3 near 1.19 V at tt, 0.8 V overdrive; sets the tt gain's flatness
xc20 bias3 vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF: holds bias3 against the gates' ripple

* varactor bias ladder
xr20 vdd bias4 vss sky130_fd_pr__res_high_po w=0.35 l=1.85 $ 2.8k: bias4 at 0.92 vdd, above the reference's headroom
xr24 bias4 vss vss sky130_fd_pr__res_high_po w=0.35 l=31.4 $ 32.2k
xr21 bias3 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=9.44 $ 10.35k: 0.41 V steps at 40 uA
xr22 bias2 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=9.89 $ 10.8k
xr23 bias1 vss vss sky130_fd_pr__res_high_po w=0.35 l=8.53 $ 9.45k: bias1 at 0.38 V

* varactor coupling
xc31 lp gp1 sky130_fd_pr__cap_mim_m3_1 w=17.39 l=17.39 $ 0.62 pF, 4x the slice: keeps its swing
xc32 lp gp2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ 0.44 pF
xc33 lp gp3 sky130_fd_pr__cap_mim_m3_1 w=14.08 l=14.08 $ 0.41 pF
xc34 lp gp4 sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ 0.6 pF
xc35 lm gm1 sky130_fd_pr__cap_mim_m3_1 w=17.39 l=17.39 $ as xc31
xc36 lm gm2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6 $ as xc32
xc37 lm gm3 sky130_fd_pr__cap_mim_m3_1 w=14.08 l=14.08 $ as xc33
xc38 lm gm4 sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17 $ as xc34

* varactor gate bias
xr31 gp1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40k: under 1 % of the tank's loss
xr32 gp2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr33 gp3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr34 gp4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr35 gm1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr36 gm2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr37 gm3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr38 gm4 bias4 vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* varactor slices, well on vctrl
* The lower slices hold source and drain at vss so that no channel forms at
* their gates' troughs; the upper two tie them to the well to keep |vgs| in limits.
xm31 vss gp1 vss vctrl sky130_fd_pr__pfet_01v8 w=41 l=0.5 nf=8 ad=5.945 as=7.431 pd=43.32 ps=54.15 $ outer slice 1.5x the inner: flat gain
xm32 vss gp2 vss vctrl sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=6 ad=4.205 as=5.607 pd=30.74 ps=40.99 $ inner slice
xm33 vctrl gp3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=27 l=0.5 nf=5 ad=4.698 as=4.698 pd=34.14 ps=34.14 $ inner slice
xm34 vctrl gp4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ outer slice
xm35 vss gm1 vss vctrl sky130_fd_pr__pfet_01v8 w=41 l=0.5 nf=8 ad=5.945 as=7.431 pd=43.32 ps=54.15 $ as xm31
xm36 vss gm2 vss vctrl sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=6 ad=4.205 as=5.607 pd=30.74 ps=40.99 $ as xm32
xm37 vctrl gm3 vctrl vctrl sky130_fd_pr__pfet_01v8 w=27 l=0.5 nf=5 ad=4.698 as=4.698 pd=34.14 ps=34.14 $ as xm33
xm38 vctrl gm4 vctrl vctrl sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ as xm34

* band 0
xc40 lp ap0 sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59 $ 66 fF: one 27 MHz step at 3 GHz
xc41 lm am0 sky130_fd_pr__cap_mim_m3_1 w=5.59 l=5.59
xm40 ap0 band0 am0 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ about 15 ohm on: bit q near 100
xm41 ap0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min size: sets the switch source to vss
xm42 am0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm41: sets the switch's other side to vss
xr40 ap0 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2 $ 40k to ct: off bias stays within the rails
xr41 am0 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* band 1
xc50 lp ap1 sky130_fd_pr__cap_mim_m3_1 w=7.97 l=7.97 $ 2x band0
xc51 lm am1 sky130_fd_pr__cap_mim_m3_1 w=7.97 l=7.97
xm50 ap1 band1 am1 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 2x xm40
xm51 ap1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm41: min size in every band, dc level only
xm52 am1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm42
xr50 ap1 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr51 am1 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* band 2
xc60 lp ap2 sky130_fd_pr__cap_mim_m3_1 w=11.34 l=11.34 $ 4x band0
xc61 lm am2 sky130_fd_pr__cap_mim_m3_1 w=11.34 l=11.34
xm60 ap2 band2 am2 vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 4x xm40
xm61 ap2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm41
xm62 am2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm42
xr60 ap2 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr61 am2 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2

* band 3
xc70 lp ap3 sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1 $ 8x band0
xc71 lm am3 sky130_fd_pr__cap_mim_m3_1 w=16.1 l=16.1
xm70 ap3 band3 am3 vss sky130_fd_pr__nfet_01v8_lvt w=192 l=0.15 nf=32 ad=27.84 as=29.58 pd=201.3 ps=213.9 $ 8x xm40
xm71 ap3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm41
xm72 am3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm42
xr70 ap3 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2
xr71 am3 ct vss sky130_fd_pr__res_high_po w=0.35 l=39.2
.ends vco
