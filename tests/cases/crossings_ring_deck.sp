* ringdiv bench at -40.0 C 1.71 V, code 65
vring vring 0 1.71
vbuffer vbuffer 0 1.71
vaux vaux 0 1.71
ven en 0 pwl(0 1.71 0.2n 1.71 0.25n 0 0.6n 0 0.65n 1.71)
vtrim0 trim0 0 1.71
vtrim1 trim1 0 0
vtrim6 trim6 0 1.71
vinjp sourcep 0 1.15
.tran 1.5e-11 2.8e-08
.end
