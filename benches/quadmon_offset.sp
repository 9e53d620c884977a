quadmon comparator: offset and hysteresis at the monitor's clock, ramps up and down
.include header.spice
.include cells.spice

.param sweep=1

vsupply vdd 0 {vdd}

* early at vdd/2; late ramps 40 mV across it over 40 decisions, upward when
* sweep is 1 and downward when it is -1
vearly early 0 {vdd/2}
vlate late 0 pwl(0 {vdd/2-sweep*0.02} 27.6u {vdd/2+sweep*0.02})
vclock sclk 0 pulse(0 {vdd} 300n 100p 100p 341.2n 682.7n)
rclock sclk clk 200

xdut late early clk qsign vdd 0 quadmon_compare
clogic qsign 0 5f

* trips are read after the first clock edge: before it the output latch holds
* whatever state the operating point left
.control
set num_threads=1
option method=trap
let trips = vector(2)
let sweeps = vector(2)
let sweeps[0] = 1
let sweeps[1] = -1
let k = 0
while k < 2
  setplot const
  let s = sweeps[k]
  alterparam sweep=$&s
  reset
  tran 200p 27.6u 0 200p
  let half = 0.5*v(vdd)[0]
  if s > 0
    meas tran flip when v(qsign)=$&half rise=1 td=301n
  else
    meas tran flip when v(qsign)=$&half fall=1 td=301n
  end
  let trips[k] = s*(flip/27.6e-6*0.04 - 0.02)
  setplot const
  let k = k + 1
end
let up_mv = trips[0]*1e3
let down_mv = trips[1]*1e3
let offset_mv = (trips[0] + trips[1])/2*1e3
let hysteresis_mv = (trips[0] - trips[1])*1e3
echo "trip_up_mv = $&up_mv"
echo "trip_down_mv = $&down_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
