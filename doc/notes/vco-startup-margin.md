# VCO: start-up margin at the slow corner

With a 40 um pair and 4.6 mA of tail current at typical, the gm margin on
code 15 at the slow corner was 2.18 and the differential swing 0.73 V, both
below the budgets of 2.5 and 0.8 V. The coil's loss is mostly series
resistance, so its parallel resistance falls as the square of frequency and the
lowest band, which also carries the whole bank's switch resistance, is the
worst case. The slow corner adds 19 % less tail current (V/R reference with high
resistors) and hot devices.

The pair was widened to 96 um (16 fingers) and the mirror ratio raised to 55,
for 5.6 mA at typical (10.0 mW). The range was then moved up by 2 % so that the
slow corner's lowest band sits at 2.65 GHz instead of 2.57 GHz. The margin on
code 15 at the slow corner is now 2.58 and the swing 0.94 V. Widening the band
switches twice over gained only 0.1 in margin, so the switches stay at 24 um per
unit.
