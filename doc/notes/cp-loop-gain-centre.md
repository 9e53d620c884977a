# Pump: loop gain above the typical bandwidth

The filter and the first-cut pump current were chosen for Kvco 80 MHz/V. The
VCO bench measures 81.5 to 87.0 MHz/V at tt (86 MHz/V at the operating
point), and with Icp 0.580 mA, N 32 and the filter's values the open-loop
unity-gain frequency is 2.68 MHz (2.56 to 2.71 MHz over that Kvco range),
above the specification's 2.4 to 2.6 MHz at tt. The arithmetic is the
third-order loop gain in the pump datasheet, computed for each Kvco.

Icp is now set by the width of the pump's reference diode (xrefdiode), so it
stays proportional to VDD/R with the bias cell's resistor, and the replica and
the down side follow it through the matching amplifier. The loop needs
0.535 mA for 2.5 MHz at 86 MHz/V. Widening the diode from 50 to 54.2 um, in
proportion to that current, gave only 547.4 uA on the pump bench at tt
(2.55 MHz), because the current moves as about the 0.7th power of the width
ratio. At 56 um the held current at vcp 0.9 V is 536.2 uA, and the pump bench's
pulsed figures are in its datasheet.
