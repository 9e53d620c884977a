.subckt pasquad ref_in mon_clk bias_en vco_en ring_en cp_en force band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 i q ib qb ref_clk fb_clk qsign vdd vss

* bias and reference
xbias bias_en vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd vss bias
xrefbuf ref_in ref_pfd ref_clk vdd vss refbuf

* phase detector, pump and filter
xpfd ref_pfd fb_pfd up upb dn dnb vdd vss pfd
xcp up upb dn dnb ib_cp ib_ota vmid force cp_en vcp vdd vss cp
xlpf vcp vctrl vss lpf

* oscillator
xvco lp lm ct vctrl band0 band1 band2 band3 ib_vco vco_en vdd vss vco
xcoil lp lm ct vss coil

* ring divider and phase buffers
xring lp lm trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_ring ring_en ph0 ph90 ph180 ph270 vdd vss ringdiv
xbuf_i ph0 i tap_i first_i first_ib vdd vss phbuf
xbuf_q ph90 q tap_q first_q first_qb vdd vss phbuf
xbuf_ib ph180 ib tap_ib first_ib first_i vdd vss phbuf
xbuf_qb ph270 qb tap_qb first_qb first_q vdd vss phbuf

* feedback divider and monitor
xdiv tap_i fb_pfd fb_clk vdd vss tspc8
xmon i ib q qb mon_clk ib_cmp qsign vdd vss quadmon

* wire estimates: 0.1 fF/um on the upper metals
cw_lp lp vss 10f
cw_lm lm vss 10f
cw_ph0 ph0 vss 3f
cw_ph90 ph90 vss 3f
cw_ph180 ph180 vss 3f
cw_ph270 ph270 vss 3f
cw_first_i first_i vss 2f
cw_first_q first_q vss 2f
cw_first_ib first_ib vss 2f
cw_first_qb first_qb vss 2f
cw_tap_i tap_i vss 6f
cw_fb_pfd fb_pfd vss 6f
cw_ref_pfd ref_pfd vss 6f
cw_up up vss 2f
cw_upb upb vss 2f
cw_dn dn vss 2f
cw_dnb dnb vss 2f
cw_vctrl vctrl vss 10f
cw_ib_cp ib_cp vss 20f
cw_ib_vco ib_vco vss 20f
cw_ib_ring ib_ring vss 20f
cw_ib_ota ib_ota vss 20f
cw_ib_cmp ib_cmp vss 20f
cw_vmid vmid vss 20f
.ends pasquad
