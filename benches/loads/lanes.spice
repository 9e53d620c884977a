.subckt phase_load in vdd vss
* wire estimate: 400 um of 0.4 um metal 2, 125 ohm and 60 fF in four pi segments
rwire1 in w1 31.25
rwire2 w1 w2 31.25
rwire3 w2 w3 31.25
rwire4 w3 pins 31.25
cwire0 in vss 7.5f
cwire1 w1 vss 15f
cwire2 w2 vss 15f
cwire3 w3 vss 15f
cwire4 pins vss 7.5f
xlane1 pins vdd vss sampler_clock
xlane2 pins vdd vss sampler_clock
xlane3 pins vdd vss sampler_clock
xlane4 pins vdd vss sampler_clock
.ends

* one strongarm's clock devices, about 13 fF of gate
.subckt sampler_clock clk vdd vss
xtail vss clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprecharge1 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xprecharge2 vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends
