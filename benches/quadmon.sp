quadmon: sign and decision margin for the Q pair 5 deg late and 5 deg early, offset at 0 deg, power
.include header.spice
.include cells.spice

.param period=1.33333n
.param shift=5
.param qshift={shift/360*period}

vsupply vdd 0 {vdd}
vmonitor vddmon 0 {vdd}

* four phases at the buffers' output edge (80 ps) through 100 Ohm; the Q pair
* is moved by shift degrees from the midpoint of I and Ib
vi si 0 pulse(0 {vdd} {1n} 80p 80p {period/2-80p} {period})
vq sq 0 pulse(0 {vdd} {1n+period/4+qshift} 80p 80p {period/2-80p} {period})
vib sib 0 pulse(0 {vdd} {1n+period/2} 80p 80p {period/2-80p} {period})
vqb sqb 0 pulse(0 {vdd} {1n+3*period/4+qshift} 80p 80p {period/2-80p} {period})
ri si i 100
rq sq q 100
rib sib ib 100
rqb sqb qb 100
* wire estimates from the buffers to the monitor
cwirei i 0 10f
cwireq q 0 10f
cwireib ib 0 10f
cwireqb qb 0 10f

* mon_clk from the logic: reference/64, rising at 600 ns after six time constants
vclock sclk 0 pulse(0 {vdd} 600n 100p 100p 341.2n 682.7n)
rclock sclk mon_clk 200

xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias
xlcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

xdut i ib q qb mon_clk ib_cmp qsign vddmon 0 quadmon
* the logic's input and wire
clogic qsign 0 5f

* the latch starts holding the opposite of the expected sign, so that a
* correct sign can only come from the comparator's decision
.param held={shift > 0 ? 0 : 1}
.ic v(xdut.late)={vdd/2} v(xdut.early)={vdd/2} v(xdut.xcompare.rb)={vdd*(1-held)} v(xdut.xcompare.sb)={vdd*held}

.control
set num_threads=1
option method=trap
let cases = vector(3)
let cases[0] = 5
let cases[1] = -5
let cases[2] = 0
let splits = vector(3)
let k = 0
while k < 3
  setplot const
  let s = cases[k]
  alterparam shift=$&s
  reset
  tran 25p 660n 0 25p
  let half = 0.5*v(vdd)[0]
  let split = v(xdut.late) - v(xdut.early)
  meas tran difference find split at=599.9n
  meas tran preset find v(qsign) at=590n
  meas tran decided find v(qsign) at=650n
  meas tran imon avg i(vmonitor) from=400n to=598n
  let splits[k] = difference
  let margin_mv = difference*1e3
  let power_uw = -imon*v(vdd)[0]*1e6
  let ok = 0
  if s = 0
    echo "zero_mv = $&margin_mv"
  end
  if s > 0
    if preset < half
      if decided > half
        let ok = 1
      end
    end
    echo "pos_ok = $&ok"
    echo "pos_margin_mv = $&margin_mv"
    echo "power_uw = $&power_uw"
  end
  if s < 0
    if preset > half
      if decided < half
        let ok = 1
      end
    end
    let margin_mv = -margin_mv
    echo "neg_ok = $&ok"
    echo "neg_margin_mv = $&margin_mv"
  end
  setplot const
  let k = k + 1
end
let mv_per_deg = (splits[0] - splits[1])/10*1e3
echo "gain_mv_per_deg = $&mv_per_deg"
.endc
.end
