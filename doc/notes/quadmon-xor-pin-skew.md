# Monitor: xor pin skew

The first xor had its two series stacks in a fixed order, a above b and not a
above not b. At tt the Q pair 5 deg late read +133 mV and 5 deg early -74 mV:
an offset of about +30 mV, 1.5 deg. In XOR(I, Q) and XOR(Ib, Qb) every high
interval starts on an I edge and ends on a Q edge, and in XOR(I, Qb) and
XOR(Ib, Q) the reverse, so a delay difference between the a and b pins appears
in the two sums with opposite signs and does not cancel. Each stack is now
doubled in swapped order, which makes a and b exchangeable; the offset at 0 deg
is -0.9 mV at tt.
