# Lumped filter fit misses at ff

`signoff sim signoff/pasquad.toml model --corner tt,ss,ff` (schematic, the
filter with C3 left to the VCO's own input and C2 at 0.7 pF) stopped at ff with
"lumped filter misses the impedance by 3.1 %". The model's filter is lumped
(R1, C1, C2, R3, C3) and its fit must meet the impedance measured at vcp
within 3 % up to 30 MHz. tt and ss met it.

Cause: the fit took R3 C3 from vcp over vctrl, which holds the filter's R3
times the VCO's input, and then fitted the three capacitances by least squares
over the whole sweep to 1 GHz. The VCO's input is not one capacitor. Its
varactor slices hang on a resistor ladder, and only part of their capacitance
sees the ladder's resistance. In the ff sweep of the rerun below (band 10,
vctrl 0.894 V), vcp over vctrl gives R3 times the input's capacitance as
1.48 ns up to 100 kHz, 1.42 ns at 3 MHz, 1.26 ns at 10 MHz and 1.17 ns from
100 MHz up. About a fifth of the input therefore sits behind a resistance
that puts its pole between 3 and 10 MHz, inside the band the fit must meet.
The old reading put all of it at vctrl behind the filter's R3 alone, and its
largest miss was 3.1 % near 10 MHz.

Fix (`filter_values` in `pasquad/fit.py`): R1 C1 is still read from vcp over
C1's top plate, which is exact for that branch. R3 C3 of the branch from vcp
through R3 into the varactors is now read from the measured impedance itself.
Its time constant is searched for (a log grid from a quarter of the reading
at vctrl up to a tenth of R1 C1, then a golden section), and at each trial
C2, C1 and C3 are fitted for the least largest relative error up to 30 MHz,
the same measure as the 3 % check, which is unchanged. The ladder's resistance
then joins R3, and the part of the VCO's input that sees no ladder resistance
joins C2. The model's control voltage is the voltage on the fitted C3, which
lags the cell's vctrl node by 1.2° at 2.5 MHz and 9° at 10 MHz at ff. Tests in
`tests/test_fit.py` recover a lumped filter with a ladder resistor before C3
(R3 read as the filter's and the ladder's sum within 0.1 %, where the old
reading's fit missed the impedance by 12.7 %) and refuse garbled or
non-lumped sweeps.

## Results

Model fitted to the schematic, `signoff sim signoff/pasquad.toml model`, one
corner a run.

| figure | tt | ss | ff |
|---|---|---|---|
| R1 (kOhm), C1 (pF) | 11.75, 30.61 | 13.73, 34.15 | 9.80, 27.23 |
| C2 (pF) | 1.084 | 1.074 | 1.123 |
| R3 (kOhm), C3 (pF) | 5.00, 0.605 | 3.95, 0.715 | 7.20, 0.503 |
| largest miss up to 30 MHz (%) | 1.38 | 1.23 | 1.54 |
| unity-gain frequency (MHz) | 2.496 | 2.570 | 2.312 |
| phase margin (deg) | 58.6 | 56.7 | 58.4 |
| lock time (us) | 31.2 | 31.1 | 30.3 |
| wall time (min) | 10.7 | 10.2 | 12.2 |

Every row is met at every corner (unity-gain frequency 2.4 to 2.6 MHz at tt and
1.9 to 3.1 MHz, margin at least 55°, lock time at most 40 us). The largest miss
is recomputed from each run's own filter sweep. On the same sweeps the old
reading missed by 2.5 % at tt, 2.1 % at ss and 3.1 % at ff. The earlier runs
with the old reading gave 2.520 MHz and 59.7° at tt and 2.590 MHz and 57.5° at
ss.
