# Lumped filter fit misses at ff

`signoff sim signoff/pasquad.toml model --corner tt,ss,ff` (schematic, the
filter with C3 left to the VCO's own input and C2 at 0.7 pF) stopped at ff with
"lumped filter misses the impedance by 3.1 %". The model's filter is lumped
(R1, C1, C2, R3, C3) and its fit must meet the impedance measured at vcp
within 3 % up to 30 MHz. tt and ss met it.

Cause: with the MIM gone, C3 is all VCO input, whose varactor slices hang on a
resistor ladder. Its admittance is not that of one capacitor, and at ff, with
the ladder's resistors low, the difference reaches 3.1 % within 30 MHz.

Fix: not made yet. The model must take the VCO's input as it is (the measured
control transfer, or a series R and C for the ladder) rather than ease the 3 %
check. Until then `bw`, `phase_margin` and `lock_time` have no figure at ff and
stand in `signoff/pending`.
