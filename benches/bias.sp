bias: currents into pMOS diode loads, vmid, power, start-up from a 0 V supply ramp
.include header.spice
.include cells.spice

* supply ramps from 0 V over 10 us, en follows it, then en is pulsed low
vsupply vdd 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 10u {vdd} 40u {vdd} 40.2n {vdd} 40.2u 0 50u 0 50.2u {vdd})

xdut en vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias

* loads: each user's diode-connected pMOS, with an ammeter
vmcp load_cp ib_cp 0
vmvco load_vco ib_vco 0
vmring load_ring ib_ring 0
vmota load_ota ib_ota 0
vmcmp load_cmp ib_cmp 0
xlcp load_cp load_cp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xlvco load_vco load_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlring load_ring load_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlota load_ota load_ota vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp load_cmp load_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate on vmid: the pump's buffer gate and its route
cwire vmid 0 50f

.control
set num_threads=1
option method=trap
tran 5n 70u 0 20n
let icp = i(vmcp)*1e6
let ivco = i(vmvco)*1e6
let iring = i(vmring)*1e6
let iota = i(vmota)*1e6
let icmp = i(vmcmp)*1e6
meas tran ib_cp_ua find icp at=38u
meas tran ib_vco_ua find ivco at=38u
meas tran ib_ring_ua find iring at=38u
meas tran ib_ota_ua find iota at=38u
meas tran ib_cmp_ua find icmp at=38u
meas tran vmid_v find v(vmid) at=38u
meas tran vdd_v find v(vdd) at=38u
let vmid_share = vmid_v/vdd_v
print vmid_share

* own supply pin, and the loads' share drawn through the users' diodes
let iown = -i(vsupply) - (icp + ivco + iring + iota + icmp)*1e-6
meas tran own_a avg iown from=30u to=38u
let power_mw = own_a*vdd_v*1e3
print power_mw
let load_mw = (ib_cp_ua + ib_vco_ua + ib_ring_ua + ib_ota_ua + ib_cmp_ua)*1e-3*vdd_v
print load_mw

* start-up: the last of the five currents to reach 90 %
let cp90 = 0.9*ib_cp_ua
let vco90 = 0.9*ib_vco_ua
let ring90 = 0.9*ib_ring_ua
let ota90 = 0.9*ib_ota_ua
let cmp90 = 0.9*ib_cmp_ua
meas tran tcp when icp=cp90 rise=1
meas tran tvco when ivco=vco90 rise=1
meas tran tring when iring=ring90 rise=1
meas tran tota when iota=ota90 rise=1
meas tran tcmp when icmp=cmp90 rise=1
compose starts values $&tcp $&tvco $&tring $&tota $&tcmp
let start_us = vecmax(starts)*1e6
print start_us

* en low: every pin must stop sinking
meas tran offcp find icp at=49u
meas tran offvco find ivco at=49u
meas tran offring find iring at=49u
meas tran offota find iota at=49u
meas tran offcmp find icmp at=49u
compose offs values $&offcp $&offvco $&offring $&offota $&offcmp
let off_na = vecmax(abs(offs))*1e3
print off_na

* en high again at 50 us: each current back to its share of the first reading by 69 us
meas tran backcp find icp at=69u
meas tran backring find iring at=69u
let backcp_share = backcp/ib_cp_ua
let backring_share = backring/ib_ring_ua
compose backs values $&backcp_share $&backring_share
let back_share = vecmin(backs)
print back_share
wrdata bias.dat icp ivco iring iota icmp v(vmid) v(vdd)
.endc
.end
