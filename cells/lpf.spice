.subckt lpf vcp vctrl vss

* c2
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=18.58 l=18.58 $ 0.7 pF: with C3 about 1 pF the pole sits near 8 MHz, 59 deg at 2.5 MHz

* r1 and c1
xr1a vcp r1mid vss sky130_fd_pr__res_high_po w=1.41 l=24.8 $ two 6 kOhm units, the unit of the bias's V/R resistor
xr1b r1mid c1top vss sky130_fd_pr__res_high_po w=1.41 l=24.8
xc1a c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1 $ four 7.5 pF plates: 30 pF
xc1b c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1c c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1
xc1d c1top vss sky130_fd_pr__cap_mim_m3_1 w=61.1 l=61.1

* r3 and c3
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=1.41 l=5.3 $ 1.5 kOhm
* c3 is the VCO's own control input, about 1 pF at its operating point: a MIM here cost 2-3 deg of margin
.ends lpf
