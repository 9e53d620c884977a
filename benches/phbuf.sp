phbuf: duty, edges at the samplers, supply power and the load's charge of the I buffer with its Ib partner
.include header.spice
.include cells.spice
.include lanes.spice
.include ringdiv_standins.spice

* ring node at 750 MHz as at tt: 340 ps 10-90 rise, 135 ps fall, 44.6 % above vdd/2
.param period=1.33333n rise=425p fall=170p top=297p start=0.2n
.param bottom={period-rise-fall-top}

vaux vdd 0 {vdd}
vbuffer vddbuf 0 {vdd}
vpartner vddpartner 0 {vdd}

* ph0 and ph180 through the ring's wire
vphase source 0 pulse(0 {vdd} {start} {rise} {fall} {top} {period})
vcomplement sourceb 0 pulse({vdd} 0 {start+rise+top-period/2} {fall} {rise} {bottom} {period})
rsource source in 100
rsourceb sourceb inb 100

xdut in clock tap first partner vddbuf 0 phbuf
xpartner inb clockb tapb partner first vddpartner 0 phbuf
cw_first first 0 2f
cw_partner partner 0 2f

* loads as in the ringdiv bench: each wire and samplers, two monitor inputs, the divider's input
vsense clock clockload 0
xload clockload vdd 0 phase_load
xmonitor1 clock vdd 0 ringdiv_monitor_standin
xmonitor2 clock vdd 0 ringdiv_monitor_standin
xtap tap vdd 0 ringdiv_tap_standin
xloadb clockb vdd 0 phase_load
xmonitor1b clockb vdd 0 ringdiv_monitor_standin
xmonitor2b clockb vdd 0 ringdiv_monitor_standin
xtapb tapb vdd 0 ringdiv_tap_standin

.control
set num_threads=1
option method=trap
tran 1p 12.2n 0 1p
let lo = 0.1*v(vdd)[0]
let hi = 0.9*v(vdd)[0]
let half = 0.5*v(vdd)[0]
meas tran rise_pins trig v(xload.pins) val=$&lo rise=6 targ v(xload.pins) val=$&hi rise=6
meas tran fall_pins trig v(xload.pins) val=$&hi fall=6 targ v(xload.pins) val=$&lo fall=6
meas tran rise_out trig v(clock) val=$&lo rise=6 targ v(clock) val=$&hi rise=6
meas tran fall_mid3 trig v(xdut.mid3) val=$&hi fall=6 targ v(xdut.mid3) val=$&lo fall=6
meas tran high_pins trig v(xload.pins) val=$&half rise=6 targ v(xload.pins) val=$&half fall=6
meas tran cycle_pins trig v(xload.pins) val=$&half rise=6 targ v(xload.pins) val=$&half rise=7
meas tran high_pinsb trig v(xloadb.pins) val=$&half rise=6 targ v(xloadb.pins) val=$&half fall=7
meas tran high_in trig v(in) val=$&half rise=6 targ v(in) val=$&half fall=6
meas tran supply avg i(vbuffer) from=4.2n to=12.2n
let into_load = i(vsense)*(i(vsense) gt 0)
meas tran charge integ into_load from=4.2n to=12.2n
let sampler_rise_ps = rise_pins*1e12
let sampler_fall_ps = fall_pins*1e12
let out_rise_ps = rise_out*1e12
let mid3_fall_ps = fall_mid3*1e12
let duty_pct = 100*high_pins/cycle_pins
let partner_duty_pct = 100*high_pinsb/cycle_pins
let input_duty_pct = 100*high_in/cycle_pins
let power_mw = -supply*v(vdd)[0]*1e3
let load_power_mw = charge/6*v(vdd)[0]*750e6*1e3
let switched_ff = -supply/(v(vdd)[0]*750e6)*1e15
print sampler_rise_ps
print sampler_fall_ps
print out_rise_ps
print mid3_fall_ps
print duty_pct
print partner_duty_pct
print input_duty_pct
print power_mw
print load_power_mw
print switched_ff
.endc
.end
