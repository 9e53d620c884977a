tspc8: division by 8 at 0.3, 0.75 and 2.0 GHz input, power at 0.75 GHz
.include header.spice
.include cells.spice

.param fin=750e6

vsupply vdd 0 {vdd}
vdivider vdddiv 0 {vdd}

* clk: the I phase at the buffer's output edge (80 ps) through 100 Ohm into a
* stand-in for the buffer's tap inverter
vsource source 0 pulse(0 {vdd} 0.2n 80p 80p {0.5/fin-80p} {1/fin})
rsource source tapin 100
xtapp clk tapin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtapn clk tapin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xdut clk fb_pfd fb_clk vdddiv 0 tspc8

* loads: the pfd with its wire, the logic's clock tree as an estimate
cwirepfd fb_pfd 0 10f
xpfd ref fb_pfd up upb dn dnb vdd 0 pfd
vref ref 0 0
clogic fb_clk 0 20f

.control
set num_threads=1
option method=trap
let inputs = vector(3)
let inputs[0] = 0.3e9
let inputs[1] = 0.75e9
let inputs[2] = 2.0e9
let k = 0
while k < 3
  setplot const
  let f = inputs[k]
  let period = 1/f
  let stop = 0.2e-9 + 76*period
  let step = period/50
  alterparam fin=$&f
  reset
  tran $&step $&stop 0 $&step
  let half = 0.5*v(vdd)[0]

  * the first two output cycles settle; the next six are each 8 input cycles
  let ratios = vector(12)
  let j = 0
  while j < 6
    let first = j + 3
    let second = j + 4
    meas tran out_pfd trig v(fb_pfd) val=$&half rise=$&first targ v(fb_pfd) val=$&half rise=$&second
    meas tran out_clk trig v(fb_clk) val=$&half rise=$&first targ v(fb_clk) val=$&half rise=$&second
    let ratios[j] = out_pfd/period
    let ratios[j + 6] = out_clk/period
    let j = j + 1
  end
  let most = vecmax(ratios)
  let least = vecmin(ratios)
  let mhz = f/1e6
  echo "ratio_max_$&mhz = $&most"
  echo "ratio_min_$&mhz = $&least"

  if k eq 1
    let from = 0.2e-9 + 28*period
    let to = from + 48*period
    meas tran idivider avg i(vdivider) from=$&from to=$&to
    let power_uw = -idivider*v(vdd)[0]*1e6
    meas tran duty_pfd trig v(fb_pfd) val=$&half rise=4 targ v(fb_pfd) val=$&half fall=4
    let duty_pct = 100*duty_pfd/(8*period)
    echo "power_uw = $&power_uw"
    echo "duty_pct = $&duty_pct"
  end
  setplot const
  let k = k + 1
end
.endc
.end
