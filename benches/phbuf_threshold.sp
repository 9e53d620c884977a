phbuf_threshold: delay from each ring node's crossing to the I buffer's output, with each first-stage threshold moved by 20 mV in turn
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

* loads as in the ringdiv bench
xload clock vdd 0 phase_load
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

* the fourth cycle's edges: ph0 rises near 4.41 ns and falls near 5.01 ns, ph180 the other way near 4.34 and 5.08 ns
tran 1p 6.2n 0 1p
let level = 0.5*v(vdd)[0]
set half = $&level
meas tran rise_in trig v(in) val=$half td=4n rise=1 targ v(clock) val=$half td=4n rise=1
meas tran rise_partner trig v(inb) val=$half td=4n fall=1 targ v(clock) val=$half td=4n rise=1
meas tran fall_in trig v(in) val=$half td=4.6n fall=1 targ v(clock) val=$half td=4.6n fall=1
meas tran fall_partner trig v(inb) val=$half td=4.6n rise=1 targ v(clock) val=$half td=4.6n fall=1
echo case none 0 rise_in $&rise_in rise_partner $&rise_partner fall_in $&fall_in fall_partner $&fall_partner

* threshold up by 20 mV is a higher delvto on an nfet and a lower one on a pfet
foreach device xdut.xp1 xdut.xn1 xdut.xpair xpartner.xp1 xpartner.xn1 xpartner.xpair
  set model = msky130_fd_pr__nfet_01v8
  set sign = 1
  strcmp first $device xdut.xp1
  strcmp second $device xpartner.xp1
  if $first = 0 | $second = 0
    set model = msky130_fd_pr__pfet_01v8
    set sign = -1
  end
  let nominal = @m.{$device}.{$model}[delvto]
  set nominal = $&nominal
  foreach shift 20 -20
    let moved = $nominal + $sign * $shift * 1e-3
    alter @m.{$device}.{$model}[delvto] = $&moved
    tran 1p 6.2n 0 1p
    meas tran rise_in trig v(in) val=$half td=4n rise=1 targ v(clock) val=$half td=4n rise=1
    meas tran rise_partner trig v(inb) val=$half td=4n fall=1 targ v(clock) val=$half td=4n rise=1
    meas tran fall_in trig v(in) val=$half td=4.6n fall=1 targ v(clock) val=$half td=4.6n fall=1
    meas tran fall_partner trig v(inb) val=$half td=4.6n rise=1 targ v(clock) val=$half td=4.6n fall=1
    echo case $device $shift rise_in $&rise_in rise_partner $&rise_partner fall_in $&fall_in fall_partner $&fall_partner
  end
  alter @m.{$device}.{$model}[delvto] = $nominal
end
.endc
.end
