* linear pfd and pump: mean pump current for the phase difference in reference cycles
.subckt pfdcp_linear theta vcp vss f0=3e9 ratio=32 fref=93.75e6 phase0=0 icp=0.58m
bpump vss vcp i = {icp}*({fref}*time - ({f0}*time + v(theta,vss))/{ratio} - {phase0})
.ends pfdcp_linear
