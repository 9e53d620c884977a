pfd: reset pulse width, output skew, gain through zero phase difference, static offset with the pump, and power
.include header.spice
.include cells.spice

.param period=10.6667n
.param step=4p
.param first=-40p

vsupply vdd 0 {vdd}
vpfd vddpfd 0 {vdd}

* ref: 200 ps trapezoid through 50 Ohm and the pad into the reference buffer
vsource source 0 pulse(0 {vdd} 1n 250p 250p {period/2-250p} {period})
rsource source pad 50
cpad pad 0 0.5p
xrefbuf pad ref ref_clk vdd 0 refbuf
clogic ref_clk 0 20f

* fb: a second reference buffer stands in for the divider's output, so both
* inputs see the same edge; it runs 4 ps a cycle slower than ref, so the
* phase error steps from -32 ps to +32 ps over cycles 2 to 18
vfbsource fbsource 0 pulse(0 {vdd} {1n+first} 250p 250p {(period+step)/2-250p} {period+step})
rfbsource fbsource fbpad 50
cfbpad fbpad 0 0.5p
xfbbuf fbpad fb fb_clk vdd 0 refbuf
cfblogic fb_clk 0 20f

xdut ref fb up upb dn dnb vddpfd 0 pfd

* load: the pump and its bias, enabled, force low, vcp held at mid-supply
cwireup up 0 3f
cwireupb upb 0 3f
cwiredn dn 0 3f
cwirednb dnb 0 3f
xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vforce force 0 0
xpump up upb dn dnb ib_cp ib_ota vmid force vdd vcp vdd 0 cp
vhold vcp 0 {vdd/2}

.control
set num_threads=1
option method=trap
tran 1p 205n 0 5p
let cycle = 10.6667e-9
let half = 0.5*v(vddpfd)[0]
let supply = v(vddpfd)[0]

* phase error at the pins and up width minus dn width, each cycle
let lags = vector(17)
let nets = vector(17)
let charges = vector(17)
let k = 0
while k < 17
  let from = 1e-9 + (k + 2)*cycle - 2e-9
  meas tran lag trig v(ref) val=$&half rise=1 td=$&from targ v(fb) val=$&half rise=1 td=$&from
  meas tran up_on trig v(up) val=$&half rise=1 td=$&from targ v(up) val=$&half fall=1 td=$&from
  meas tran dn_on trig v(dn) val=$&half rise=1 td=$&from targ v(dn) val=$&half fall=1 td=$&from
  let lags[k] = lag
  let nets[k] = up_on - dn_on
  let to = from + cycle
  meas tran charge integ i(vhold) from=$&from to=$&to
  let charges[k] = charge
  let k = k + 1
end

* straight line through the points: gain, offset and the largest departure
let mean_lag = mean(lags)
let mean_net = mean(nets)
let gain = mean((lags - mean_lag)*(nets - mean_net))/mean((lags - mean_lag)^2)
let intercept = mean_net - gain*mean_lag
let departure = abs(nets - intercept - gain*lags)
let linearity_ps = vecmax(departure)*1e12
let offset_ps = intercept*1e12
let span_ps = (vecmax(lags) - vecmin(lags))*1e12
print lags nets departure charges > pfd_gain.txt

* static offset: the phase error at which the pump's net charge a cycle is zero
let mean_charge = mean(charges)
let charge_slope = mean((lags - mean_lag)*(charges - mean_charge))/mean((lags - mean_lag)^2)
let lock_offset_ps = (mean_lag - mean_charge/charge_slope)*1e12

* the cycle nearest zero phase error: widths, skew of each pair, power
let nearest = abs(lags)
let best = 0
let k = 1
while k < 17
  if nearest[k] < nearest[best]
    let best = k
  end
  let k = k + 1
end
let from = 1e-9 + (best + 2)*cycle - 2e-9
let to = from + cycle
meas tran up_width trig v(up) val=$&half rise=1 td=$&from targ v(up) val=$&half fall=1 td=$&from
meas tran dn_width trig v(dn) val=$&half rise=1 td=$&from targ v(dn) val=$&half fall=1 td=$&from
meas tran up_lead trig v(up) val=$&half rise=1 td=$&from targ v(dn) val=$&half rise=1 td=$&from
meas tran up_stay trig v(up) val=$&half fall=1 td=$&from targ v(dn) val=$&half fall=1 td=$&from
meas tran rst_width trig v(xdut.rst) val=$&half rise=1 td=$&from targ v(xdut.rst) val=$&half fall=1 td=$&from
meas tran skew_up_on trig v(up) val=$&half rise=1 td=$&from targ v(upb) val=$&half fall=1 td=$&from
meas tran skew_up_off trig v(up) val=$&half fall=1 td=$&from targ v(upb) val=$&half rise=1 td=$&from
meas tran skew_dn_on trig v(dn) val=$&half rise=1 td=$&from targ v(dnb) val=$&half fall=1 td=$&from
meas tran skew_dn_off trig v(dn) val=$&half fall=1 td=$&from targ v(dnb) val=$&half rise=1 td=$&from
meas tran ipfd avg i(vpfd) from=$&from to=$&to
let up_width_ps = up_width*1e12
let dn_width_ps = dn_width*1e12
let overlap_ps = (up_width + min(up_stay, 0) - max(up_lead, 0))*1e12
let reset_ps = rst_width*1e12
let skews = vector(4)
let skews[0] = abs(skew_up_on)
let skews[1] = abs(skew_up_off)
let skews[2] = abs(skew_dn_on)
let skews[3] = abs(skew_dn_off)
let skew_ps = vecmax(skews)*1e12
let power_uw = -ipfd*supply*1e6
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "overlap_ps = $&overlap_ps"
echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
echo "power_uw = $&power_uw"
echo "span_ps = $&span_ps"
echo "gain = $&gain"
echo "offset_ps = $&offset_ps"
echo "linearity_ps = $&linearity_ps"
echo "lock_offset_ps = $&lock_offset_ps"
let skew_up_on_ps = skew_up_on*1e12
let skew_up_off_ps = skew_up_off*1e12
let skew_dn_on_ps = skew_dn_on*1e12
let skew_dn_off_ps = skew_dn_off*1e12
echo "skew_up_on_ps = $&skew_up_on_ps"
echo "skew_up_off_ps = $&skew_up_off_ps"
echo "skew_dn_on_ps = $&skew_dn_on_ps"
echo "skew_dn_off_ps = $&skew_dn_off_ps"
.endc
.end
