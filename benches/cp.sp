cp: pump current up and down over vcp 0.5-1.3 V, mismatch, leakage and power, with the bias cell
.include header.spice
.include cells.spice

.param period=10.667n wup=250p wdn=250p hold=0.9 upheld=0 dnheld=0

vsupply vdd 0 {vdd}
vpump vddcp 0 {vdd}
ven en 0 {vdd}
* force rises at 1 us, and the hold on vcp lets go then, for the force run alone
vforce force 0 pwl(0 0 1u 0 1.01u {vdd})

xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* complementary pulses through two inverters each, as the PFD drives them
vupsrc upsrc 0 pulse({vdd*upheld} {vdd} 1n 50p 50p {wup} {period})
vupbsrc upbsrc 0 pulse({vdd*(1-upheld)} 0 1n 50p 50p {wup} {period})
vdnsrc dnsrc 0 pulse({vdd*dnheld} {vdd} 1n 50p 50p {wdn} {period})
vdnbsrc dnbsrc 0 pulse({vdd*(1-dnheld)} 0 1n 50p 50p {wdn} {period})
xdrvup upsrc up vdd 0 driver
xdrvupb upbsrc upb vdd 0 driver
xdrvdn dnsrc dn vdd 0 driver
xdrvdnb dnbsrc dnb vdd 0 driver

.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver

xdut up upb dn dnb ib_cp ib_ota vmid force en vcp vddcp 0 cp
xfilter vcp vctrl 0 lpf

* vcp held at each level of the window; i(vhold) is the current the pump delivers
vhold held 0 dc {hold}
shold held vcp release 0 holdswitch
vrelease release 0 pwl(0 1 1u 1 1.01u 0)
.model holdswitch sw vt=0.5 vh=0.1 ron=1m roff=1e12

.control
set num_threads=1
option method=trap

* pulsed: 250 ps on both sides as in lock, then one side 100 ps and 300 ps longer
let levels = vector(5)*0.2 + 0.5
let iup = vector(5)
let idn = vector(5)
let offset = vector(5)
let lower = vector(5)
let dclevels = vector(9)*0.1 + 0.5
let dcup = vector(9)
let dcdn = vector(9)
let leak = vector(3)
let settle = vector(2)
let error = vector(2)
let j = 0
let k = 0
foreach level 0.5 0.7 0.9 1.1 1.3
  alterparam hold=$level
  alterparam wup=250p
  alterparam wdn=250p
  reset
  tran 5p 33n 0 5p
  meas tran qlock integ i(vhold) from=11.4n to=32.734n
  let offset[k] = qlock/2
  alterparam wup=350p
  reset
  tran 5p 33n 0 5p
  meas tran qshort integ i(vhold) from=11.4n to=32.734n
  let lower[k] = qshort
  alterparam wup=550p
  reset
  tran 5p 33n 0 5p
  meas tran qlong integ i(vhold) from=11.4n to=32.734n
  let iup[k] = (qlong - lower[k])/(2*200e-12)
  alterparam wup=250p
  alterparam wdn=350p
  reset
  tran 5p 33n 0 5p
  meas tran qshort integ i(vhold) from=11.4n to=32.734n
  let lower[k] = qshort
  alterparam wdn=550p
  reset
  tran 5p 33n 0 5p
  meas tran qlong integ i(vhold) from=11.4n to=32.734n
  let idn[k] = -(qlong - lower[k])/(2*200e-12)
  let k = k + 1
end
let mismatch = 200*(iup - idn)/(iup + idn)
let offset_ps = offset/(iup + idn)*2e12
print levels iup idn mismatch offset_ps
let icp_up_ua = iup[2]*1e6
let icp_dn_ua = idn[2]*1e6
let mismatch_pct = vecmax(abs(mismatch))
let lock_offset_ps = vecmax(abs(offset_ps))
print icp_up_ua
print icp_dn_ua
print mismatch_pct
print lock_offset_ps

* held: one side switched on, dc
alterparam wup=250p
alterparam wdn=250p
let k = 0
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3
  alterparam hold=$level
  alterparam upheld=1
  alterparam dnheld=0
  reset
  op
  let dcup[k] = i(vhold)
  alterparam upheld=0
  alterparam dnheld=1
  reset
  op
  let dcdn[k] = -i(vhold)
  let k = k + 1
end
let dcmismatch = 200*(dcup - dcdn)/(dcup + dcdn)
print dclevels dcup dcdn dcmismatch
let dc_mismatch_pct = vecmax(abs(dcmismatch))
let spread_pct = 100*(vecmax(dcup) - vecmin(dcup))/dcup[4]
print dc_mismatch_pct
print spread_pct

* power: the pump's own supply in lock, both sources steered to the dump node
alterparam hold=0.9
alterparam dnheld=0
reset
op
let power_mw = -i(vpump)*v(vdd)*1e3
print power_mw

* leakage: en low, vcp floating on the filter, at both ends of the window
alter ven dc=0
foreach level 0.5 0.9 1.3
  alter vhold dc=$level
  op
  let leak[j] = i(vhold)
  let j = j + 1
end
let leak_na = vecmax(abs(leak))*1e9
print leak_na

* stopped: en low with both sides pulsing, one 300 ps longer; no charge may reach vcp
alterparam hold=0.9
alterparam wup=550p
reset
alter ven dc=0
tran 5p 33n 0 5p
meas tran qstopped integ i(vhold) from=11.4n to=32.734n
let stopped_fc = abs(qstopped)/2*1e15
print stopped_fc
alterparam wup=250p

* force: en low, vcp let go from either end at 1 us and pulled to vmid through the filter
let j = 0
foreach start 0.3 1.5
  alterparam hold=$start
  reset
  alter ven dc=0
  tran 10n 10u 0 10n
  let gap = abs(v(vcp) - v(vmid))
  meas tran tsettle when gap=0.01 fall=last
  meas tran gapend find gap at=9.9u
  let settle[j] = tsettle - 1e-6
  let error[j] = gapend
  let j = j + 1
end
let force_us = vecmax(settle)*1e6
let force_mv = vecmax(error)*1e3
print force_us
print force_mv
.endc
.end
