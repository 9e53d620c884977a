lpf: impedance at vcp, the vctrl pole, and the loop it makes with the typical gains
.include header.spice
.include cells.spice

iin 0 vcp dc 0 ac 1
xfilter vcp vctrl 0 lpf
* the VCO's control input, the filter's whole C3, as the model bench reads it at tt
cvco vctrl 0 0.96p

.control
set num_threads=1
ac dec 100 1k 1g
let z = v(vcp)
meas ac zlow find vm(vcp) at=1k
let c_total_pf = 1e12/(2*pi*1e3*zlow)
meas ac zbw find vm(vcp) at=2.5meg
let z_bw_kohm = zbw/1e3
let transfer = db(v(vctrl)/v(vcp))
meas ac pole when transfer=-3
let vctrl_pole_mhz = pole/1e6
* open loop with the typical gains: Icp 0.536 mA, Kvco 86 MHz/V, N 32, through to vctrl
let loop = 0.536e-3*86e6*v(vctrl)/(32*j(2*pi*frequency))
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac fc when gain=0
meas ac phase_fc find phase at=fc
let fc_mhz = fc/1e6
let pm_deg = 180 + phase_fc
print c_total_pf
print z_bw_kohm
print vctrl_pole_mhz
print fc_mhz
print pm_deg
.endc
.end
