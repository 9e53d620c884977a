# Trim trials read before the ring's bias settled

The quadrature bench first read each trim trial of its search from a 16 ns run,
over 6 to 16 ns. The ring starts from a preset on ph0 and ph180, and its
frequency then falls for about 25 ns: at code 64, with the VCO off, its cycles
ran from 703 MHz down to 659 MHz (typical corner, no mismatch, schematic,
scratch run of the bench's deck at 20 ps steps for 60 ns). The mean of ib_ring
and of the header gates moves by 8 to 14 mV once the ring switches, through the
19 kohm gate resistors and the ring's own diode, with a time constant of about
5 ns. The short window therefore read 1.3 % high, about one trim step, and the
search kept a code one step slower than its counts would have chosen in a
settled ring.

An early preset of the tank (lp and lm at 1.2 and 0.8 V) with the VCO off made
it worse: lp and lm fell to their own level after the operating point and
pulled the header gates down through the injection capacitors, so the first
cycles ran at 1.1 GHz. The tank is now preset only when the VCO runs.

| window of the 60 ns run at code 64 | frequency (MHz) | against 45 to 60 ns |
|---|---|---|
| 6 to 16 ns | 667.2 | +1.3 % |
| 10 to 28 ns | 660.8 | +0.33 % |
| 18 to 28 ns | 659.4 | +0.11 % |
| 45 to 60 ns | 658.7 | |

Each trial now runs 28 ns at 20 ps steps (50 steps a cycle of the fastest
code) and is read over its last 10 ns, within about 0.1 % of the settled
frequency, which is below a third of one count at the final window of 256.
A trial costs about 6 CPU seconds. The ringdiv bench reads its free-running
runs over 10 to 28 ns, about 0.3 % high by the same run.

Since every run starts the ring from its reset, the 48 to 58 ns window of a
trial no longer lies within 0.1 % of the settled frequency
(`quad-trim-trial-wake.md`).
