* behavioural divider chain: a square at f0/ratio that follows theta, with a real edge
* the output is held low until start, so the phase detector sees reference edges first whatever
* state its flip-flops took in the operating point
.subckt divider_model theta out vdd vss f0=3e9 ratio=32 phase0=0 sharpness=20 rout=200 start=0
bsquare sq vss v = u(time - {start})*v(vdd,vss)/2*(1 + tanh({sharpness}*sin(2*pi*(({f0}*time + v(theta,vss))/{ratio} + {phase0}))))
rout sq out {rout}
.ends divider_model
