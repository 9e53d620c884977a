# Lock range above the free-running frequency

With the header biased near threshold (a 8/0.3 diode at 20 uA) the injected
swing on the header gate multiplied the header's mean current, so the ring ran
much faster with injection on. Its lock range sat at 1.05 to 1.45 times four
times the free-running frequency: a ring trimmed to 750 MHz with the VCO off could
not lock at 3.0 GHz.

The diode is now 1/0.3, so the header runs in strong inversion and its current
is close to linear over the 0.3 V that reaches its gate. The lock range now
straddles the trimmed frequency with a centre shift of about +1 % at the typical
corner; the bench prints the shift at every corner.
