# VCO frequency read before the varactor coupling settled

The vco bench first read each band between 6 and 16 ns after start-up. The
varactor slices' gates are AC-coupled to the tank and biased through 40 kOhm,
and the swing pumps their mean voltage up by about 0.1 V with a time constant
of about 36 ns at the typical corner. Over 200 ns the frequency of band 7 at
0.98 V fell from 3.0007 GHz in the first 25 ns to 2.9935 GHz (scratch run of
the VCO with its ring divider, buffers and loads, typical corner, schematic).
The short window therefore read every band about 7 MHz high.

The bias resistors were kept: at 8 kOhm they would cost about 5 % of the
tank's loss and take the slow corner's gm margin below 2.5. The bench now reads
the range's two ends (fmin and fmax) again between 100 and 116 ns, within about
0.2 MHz of the settled value, and prints the difference as settling_drift_mhz.
Overlaps and gains stay with the short runs: they are differences of
frequencies, in which the settling cancels, and reading every point late would
multiply the bench's run time by about seven. The loop bench reads its band
trials after 60 ns and sets the tuning curve's offset from the whole transistor
deck.
