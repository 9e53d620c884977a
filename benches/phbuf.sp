phbuf: edges at the samplers, supply power and the load's charge of one phase buffer with its clock wire
.include header.spice
.include cells.spice
.include lanes.spice
.include ringdiv_standins.spice

.param period=1.33333n

vaux vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}

* 750 MHz from the ring, 100 ps ramps: the output edge moves by under 0.1 ps from 50 to 200 ps
vin in 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
xdut in clock tap vddbuf 0 phbuf

* loads as in the ringdiv bench: I's wire and samplers, two monitor inputs, the divider's input
vsense clock clockload 0
xload clockload vdd 0 phase_load
xmonitor1 clock vdd 0 ringdiv_monitor_standin
xmonitor2 clock vdd 0 ringdiv_monitor_standin
xtap tap vdd 0 ringdiv_tap_standin

.control
set num_threads=1
option method=trap
tran 1p 12.2n 0 1p
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
meas tran rise_pins trig v(xload.pins) val=$&lo rise=6 targ v(xload.pins) val=$&hi rise=6
meas tran fall_pins trig v(xload.pins) val=$&hi fall=6 targ v(xload.pins) val=$&lo fall=6
meas tran rise_out trig v(clock) val=$&lo rise=6 targ v(clock) val=$&hi rise=6
meas tran fall_mid3 trig v(xdut.mid3) val=$&hi fall=6 targ v(xdut.mid3) val=$&lo fall=6
meas tran supply avg i(vbuffer) from=4.2n to=12.2n
let into_load = i(vsense)*(i(vsense) gt 0)
meas tran charge integ into_load from=4.2n to=12.2n
let sampler_rise_ps = rise_pins*1e12
let sampler_fall_ps = fall_pins*1e12
let out_rise_ps = rise_out*1e12
let mid3_fall_ps = fall_mid3*1e12
let power_mw = -supply*v(vdd)[0]*1e3
let load_power_mw = charge/6*v(vdd)[0]*750e6*1e3
let switched_ff = -supply/(v(vdd)[0]*750e6)*1e15
print sampler_rise_ps
print sampler_fall_ps
print out_rise_ps
print mid3_fall_ps
print power_mw
print load_power_mw
print switched_ff
.endc
.end
