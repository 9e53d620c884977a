# Pump: loop gain above the typical bandwidth

The filter and the first-cut pump current were chosen for Kvco 80 MHz/V. The
VCO bench measures 81.5 to 87.0 MHz/V at tt (86 MHz/V at the operating
point), and with Icp 0.580 mA, N 32 and the filter's values the open-loop
unity-gain frequency is 2.68 MHz (2.56 to 2.71 MHz over that Kvco range),
above the specification's 2.4 to 2.6 MHz at tt. The arithmetic is the
third-order loop gain of the pump datasheet, computed for each Kvco.

The pump's reference diode was widened from 50 um to 54.2 um (ten fingers),
so the up source copies ib_cp at a width ratio of 550/54.2 instead of 11.
Icp scales with the diode alone, stays proportional to VDD/R with the bias
cell's resistor, and the replica and the down side follow it through the
matching amplifier. With the measured Icp the loop crosses 2.5 MHz at tt
(figures in the pump datasheet).
