.subckt refbuf ref_in ref_pfd ref_clk vdd vss

* input inverter
xinp mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ p/n 2: duty within 0.4 % with 200 ps input edges
xinn mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 7 fF with xinp on the pad

* pfd output
xpfdp ref_pfd mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10-90 % under 70 ps into the pfd and its wire
xpfdn ref_pfd mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of xpfdp: p/n 2, as the input inverter

* logic clock output
xclkp ref_clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 20 fF of clock load, kept off the pfd edge
xclkn ref_clk mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half of xclkp: p/n 2, as the input inverter
.ends refbuf
