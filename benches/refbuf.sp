refbuf: edges, duty and power of the reference receiver behind a 50 Ohm source and pad
.include header.spice
.include cells.spice

.param period=10.6667n

vsupply vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* 0-vdd trapezoid, 200 ps from 10 % to 90 %, through 50 Ohm onto the pad
vsource source 0 pulse(0 {vdd} 1n 250p 250p {period/2-250p} {period})
rsource source pad 50
cpad pad 0 0.5p

xdut pad ref_pfd ref_clk vddbuf 0 refbuf

* loads: the pfd with its wire, the logic's clock tree as an estimate
cwirepfd ref_pfd 0 10f
xpfd ref_pfd fb up upb dn dnb vdd 0 pfd
vfb fb 0 pulse(0 {vdd} 1.3n 50p 50p {period/2-50p} {period})
clogic ref_clk 0 20f

.control
set num_threads=1
option method=trap
tran 2p 64n 0 2p
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let half = 0.5*v(vdd)[0]
meas tran rise_pfd trig v(ref_pfd) val=$&lo rise=4 targ v(ref_pfd) val=$&hi rise=4
meas tran fall_pfd trig v(ref_pfd) val=$&hi fall=4 targ v(ref_pfd) val=$&lo fall=4
meas tran rise_clk trig v(ref_clk) val=$&lo rise=4 targ v(ref_clk) val=$&hi rise=4
meas tran fall_clk trig v(ref_clk) val=$&hi fall=4 targ v(ref_clk) val=$&lo fall=4
meas tran high_pfd trig v(ref_pfd) val=$&half rise=4 targ v(ref_pfd) val=$&half fall=4
meas tran cycle_pfd trig v(ref_pfd) val=$&half rise=4 targ v(ref_pfd) val=$&half rise=5
meas tran delay_pfd trig v(pad) val=$&half rise=4 targ v(ref_pfd) val=$&half rise=4
meas tran skew_clk trig v(ref_pfd) val=$&half rise=4 targ v(ref_clk) val=$&half rise=4
meas tran supply avg i(vbuffer) from=33n to=63n
let rise_pfd_ps = rise_pfd*1e12
let fall_pfd_ps = fall_pfd*1e12
let rise_clk_ps = rise_clk*1e12
let fall_clk_ps = fall_clk*1e12
let duty_pfd_pct = 100*high_pfd/cycle_pfd
let delay_ps = delay_pfd*1e12
let skew_ps = skew_clk*1e12
let power_mw = -supply*v(vdd)[0]*1e3
print rise_pfd_ps
print fall_pfd_ps
print rise_clk_ps
print fall_clk_ps
print duty_pfd_pct
print delay_ps
print skew_ps
print power_mw
.endc
.end
