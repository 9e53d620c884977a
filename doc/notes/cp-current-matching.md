# Pump: up and down current matching over the control window

Long-channel sources alone do not hold the specification's 3 % mismatch. With
pfet_01v8_lvt and nfet_01v8 sources at L = 1 um and 2 um, the up current falls
by 6 % and the down current rises by 2 % from vcp 1.0 V to 1.4 V at tt, and
the reverse happens at the low end, for about 8 % of mismatch at each end of
0.5 to 1.3 V.

The pump now has a replica branch (1/7 of the main sources, with always-on
copies of the switches) whose error amplifier sets the down sources' gate so
that the replica's up and down currents meet at vcp. The amplifier is
compensated by a Miller capacitor across the replica's nMOS, which makes it a
two-stage loop with a wide separation of poles. The held (DC) mismatch is now
0.2 to 1.1 % at every corner and crossing.
