* behavioural vco: theta is the phase gained on f0 since t = 0, in vco cycles
.subckt vco_model vctrl theta vss f0=3e9 a1=80e6 a2=0 a3=0 v0=0.9 cin=0.15p
bfreq vss theta i = {a1}*(v(vctrl,vss)-{v0}) + {a2}*(v(vctrl,vss)-{v0})**2 + {a3}*(v(vctrl,vss)-{v0})**3
ctheta theta vss 1
cin vctrl vss {cin}
.ends vco_model

* the vco's tank as a differential sine around its centre tap
.subckt vco_sine theta lp lm vss f0=3e9 amp=0.45 vcm=1.0 rsource=150
bp p vss v = {vcm} + {amp}*sin(2*pi*({f0}*time + v(theta,vss)))
bm m vss v = {vcm} - {amp}*sin(2*pi*({f0}*time + v(theta,vss)))
rp p lp {rsource}
rm m lm {rsource}
.ends vco_sine
