# Quadrature bench

The quadrature bench (`benches/quad.py`, with its deck and runs in
`pasquad/quad.py`) measures the spacing and duty of I, Q, Ib and Qb at the
samplers' clock pins, before any trim, for one mismatch sample. The ring
divider runs at the trim code that its own calibration finds for that sample
and is injected by the VCO with its coil at 3.0 GHz. Every device carries its
own mismatch from the header that signoff writes for the sample, and the ring
is taken from `$SIGNOFF_NETLIST`, so the extracted ring is simulated once its
layout key is in `signoff/pasquad.toml`. The bench probes only the ring's
ports.

## Circuit

The deck wires the blocks as the top cell (`cells/pasquad.spice`) does, with
the top cell's wire estimates on the nets that it holds.

| block | connection |
|---|---|
| bias | enabled, ib_vco to the VCO, ib_ring to the ring, ib_cmp to the monitor, ib_cp and ib_ota into 4/0.5 pfet diodes |
| lpf | vcp driven by the bench's control source through a 6 kohm res_high_po (w 1.41, l 24.8), vctrl to the VCO |
| vco, coil | band pins and en from the bench's levels, lp and lm to the ring's injection inputs |
| ringdiv | trim pins from the bench's levels, en high |
| phbuf (4) | ph0, ph90, ph180, ph270 to i, q, ib, qb |
| tspc8 | on I's tap; the other taps are open, as in the top cell |
| quadmon | on i, q, ib and qb, its clock held low |
| phase_load (4) | on i, q, ib and qb: 400 um of wire and four lanes' sampler clock inputs (`benches/loads/lanes.spice`) |

Every run of a sample uses this one deck. Between runs only the `.param`
values (trim code, band, vctrl, VCO on or off) and the start-up preset change.
The header's seed draws each device's mismatch in the order in which the
instances are expanded, so the ring that the trim search counts is the ring
that is then read. A deck with other instances before the ring (the ringdiv
bench's, for example) would draw another ring.

## Sequence

1. Trim: the logic's binary search with its nearest-code decision
   (`pasquad/calibration.py`, 7 bits, W = 128 then 256), each trial counted
   from the free-running frequency of ph0 and ph180 with the VCO off. A trial
   runs 28 ns at 20 ps steps from a preset on ph0 and ph180 and is read over
   its last 10 ns, within about 0.1 % of the settled frequency
   (`doc/notes/quad-trim-trial-settling.md`).
2. VCO setting, beside the trim search: bands 4 and 11 at vmid (0.9 V) give the
   band nearest 3.0 GHz by interpolation, and that band at vmid ± 0.15 V gives
   vctrl. Each trial runs 12 ns at 5.6 ps steps with the ring at code 64 and is
   read after 5 ns.
3. Locked run at the trim code, band and vctrl: 26.7 ns at 2 ps steps, with
   presets on the tank (lp, lm) and the ring. From 14 ns, every pin must divide
   the injection by exactly 4 with its phase steady within 2 % of a cycle
   (`pasquad.measure.locked`), and the VCO must lie within 15 MHz of 3.0 GHz;
   otherwise the sample fails. The spacings and duties are read at vdd/2 over
   the eight ring cycles after 14 ns (`pasquad/quadrature.py`).

From 13 ns on, the spacings of a 40 ns locked run stayed within 0.03 deg of
their value at 29 ns (typical, no mismatch, 5.6 ps steps). The step of the locked run was chosen
from one locked run at four steps (typical, no mismatch, schematic, trim code
33, band 7, 0.97 V, read over four cycles from 15.8 ns):

| step (ps) | I→Q (deg) | Q→Ib | Ib→Qb | Qb→I | I's duty (%) | CPU for 26 ns (s) |
|---|---|---|---|---|---|---|
| 5.6 | 89.497 | 90.553 | 89.463 | 90.486 | 44.680 | 20 for 40 ns |
| 2 | 89.504 | 90.553 | 89.457 | 90.486 | 44.691 | 31 |
| 1 | 89.504 | 90.552 | 89.457 | 90.486 | 44.692 | 61 |
| 0.5 | 89.504 | 90.552 | 89.457 | 90.486 | 44.692 | 125 |

At 2 ps no reading moves by more than 0.001 deg or 0.001 % against 0.5 ps,
a hundredth of the 0.1 deg to which the figures are given. 5.6 ps (50 steps a
VCO cycle, the rule for frequency) moves them by up to 0.007 deg and 0.012 %.

## Figures

| figure | unit | meaning |
|---|---|---|
| err_deg | deg | largest \|spacing − 90\| of I→Q, Q→Ib, Ib→Qb, Qb→I at the sampler pins (row quad_error) |
| duty_err_pct | % | largest \|duty − 50\| of the four at the sampler pins (row duty) |
| spacing_i_q_deg, spacing_q_ib_deg, spacing_ib_qb_deg, spacing_qb_i_deg | deg | the four spacings |
| duty_i_pct, duty_q_pct, duty_ib_pct, duty_qb_pct | % | the four duties |
| ring_err_deg | deg | largest spacing error at the ring, each phase read where its node crosses its pair's other node |
| trim_code, ring_free_mhz | | the code found, and its free-running frequency |
| band, vctrl_v, vco_ghz | | the VCO's setting, and its frequency in the locked run's read window |
| cpu_min | min | the bench's own and its ngspice runs' CPU |

## Results

Schematic, tt (1.80 V, 27 °C), `signoff sim signoff/pasquad.toml quad
--corner tt --samples 0` (no mismatch) and `--samples 20` (the 20 fixed seeds).

| figure | no mismatch | 20 seeds, worst | mean | sigma | limit |
|---|---|---|---|---|---|
| err_deg | 0.57 | 4.76 (sample 20) | 2.87 | 1.20 | at most 4 |
| duty_err_pct | 5.79 | 7.03 (sample 3) | 6.24 | 0.45 | at most 3 |
| ring_err_deg | 0.23 | 1.95 (sample 2) | 1.02 | 0.46 | |
| trim_code | 29 | 25 to 32 | 28.6 | 2.2 | |
| vco_ghz | 2.9990 | 2.9988 to 2.9992 | | | |
| cpu_min | 1.88 | 2.04 | 1.95 | 0.06 | 2 (plan) |

Over the 20 seeds each of the four spacings has a mean within 1 deg of 90
(−0.03, +0.49, −0.96 and +0.49 deg) and a sigma of 1.8 to 2.4 deg, against the
plan's 1 deg systematic and 0.8 deg random (2.4 deg at 3 sigma). Five samples
exceed 4 deg. The four duties average 44.2 to 44.4 % with a sigma of 0.44 to
0.71 %. Both rows are missed on the schematic, and the cause of both is that
each phase buffer slices its ring node alone (`doc/notes/quad-single-ended-buffers.md`).

| sample | trim | I→Q | Q→Ib | Ib→Qb | Qb→I | duty I | Q | Ib | Qb | err_deg | duty_err_pct | ring_err_deg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 30 | 90.32 | 88.44 | 90.74 | 90.50 | 44.08 | 43.70 | 43.94 | 43.79 | 1.56 | 6.30 | 1.02 |
| 2 | 32 | 89.66 | 93.42 | 88.56 | 88.36 | 45.26 | 44.63 | 43.89 | 44.43 | 3.42 | 6.11 | 1.95 |
| 3 | 27 | 90.88 | 90.89 | 85.78 | 92.45 | 43.80 | 43.28 | 42.97 | 44.46 | 4.22 | 7.03 | 1.14 |
| 4 | 25 | 91.65 | 89.99 | 88.91 | 89.45 | 44.14 | 43.95 | 43.58 | 43.96 | 1.65 | 6.42 | 0.69 |
| 5 | 31 | 93.89 | 90.23 | 86.79 | 89.09 | 45.48 | 44.16 | 44.02 | 45.19 | 3.89 | 5.98 | 0.50 |
| 6 | 27 | 89.84 | 89.87 | 89.34 | 90.95 | 43.71 | 43.88 | 43.88 | 43.69 | 0.95 | 6.31 | 1.08 |
| 7 | 32 | 88.59 | 91.00 | 91.43 | 88.98 | 44.63 | 45.10 | 45.11 | 44.53 | 1.43 | 5.47 | 0.99 |
| 8 | 29 | 86.22 | 91.56 | 88.83 | 93.39 | 43.35 | 45.09 | 44.72 | 44.66 | 3.78 | 6.65 | 1.30 |
| 9 | 30 | 86.71 | 93.59 | 87.73 | 91.97 | 44.64 | 45.30 | 44.69 | 45.48 | 3.59 | 5.36 | 0.83 |
| 10 | 29 | 92.36 | 87.88 | 89.52 | 90.24 | 44.35 | 43.70 | 44.39 | 44.35 | 2.36 | 6.30 | 0.37 |
| 11 | 29 | 93.20 | 89.99 | 85.78 | 91.04 | 44.71 | 43.42 | 43.74 | 44.54 | 4.22 | 6.58 | 1.32 |
| 12 | 26 | 94.00 | 87.01 | 89.47 | 89.51 | 44.52 | 43.48 | 44.72 | 44.43 | 4.00 | 6.52 | 0.42 |
| 13 | 26 | 89.29 | 92.17 | 86.86 | 91.68 | 43.89 | 43.41 | 43.69 | 44.20 | 3.14 | 6.59 | 1.68 |
| 14 | 29 | 92.02 | 90.06 | 92.03 | 85.89 | 45.15 | 44.12 | 44.70 | 44.09 | 4.11 | 5.91 | 0.51 |
| 15 | 28 | 90.21 | 91.36 | 88.29 | 90.13 | 44.12 | 44.21 | 43.70 | 44.05 | 1.71 | 6.30 | 0.77 |
| 16 | 26 | 88.42 | 88.17 | 90.21 | 93.19 | 43.16 | 43.82 | 44.09 | 44.27 | 3.19 | 6.84 | 0.67 |
| 17 | 29 | 89.98 | 88.68 | 90.70 | 90.65 | 44.15 | 44.23 | 44.75 | 44.01 | 1.33 | 5.99 | 1.81 |
| 18 | 26 | 88.49 | 89.83 | 89.72 | 91.97 | 43.74 | 44.28 | 44.16 | 44.01 | 1.97 | 6.26 | 0.85 |
| 19 | 32 | 88.46 | 92.05 | 91.15 | 88.34 | 45.29 | 45.47 | 45.01 | 44.55 | 2.05 | 5.45 | 1.33 |
| 20 | 29 | 85.24 | 93.60 | 89.04 | 92.12 | 43.51 | 45.42 | 44.30 | 44.62 | 4.76 | 6.49 | 1.25 |

## After the buffers' sizing for matching

With each buffer switching at its pair's crossing (DR-23) and its first stage
sized for matching (`doc/notes/quad-single-ended-buffers.md`), the 20 seeds at
tt (`signoff sim signoff/pasquad.toml quad --corner tt --samples 20`,
schematic, 45.9 CPU minutes) meet both rows.

| figure | 20 seeds, worst | mean | sigma | limit |
|---|---|---|---|---|
| err_deg | 3.07 (sample 13) | 1.75 | 0.71 | at most 4 |
| duty_err_pct | 1.86 (sample 17) | 0.82 | 0.39 | at most 3 |
| ring_err_deg | 1.69 (sample 14) | 1.06 | 0.42 | |
| trim_code | 25 to 33 | 29.4 | 2.3 | |
| cpu_min | 2.81 (sample 9) | 2.29 | 0.23 | 2 (plan) |

The four spacings average 89.61, 90.44, 89.65 and 90.31 deg with sigmas of
1.13 to 1.41 deg, and the four duties 50.25 to 50.41 % with sigmas of 0.36 to
0.57 %.

| sample | trim | I→Q | Q→Ib | Ib→Qb | Qb→I | duty I | Q | Ib | Qb | err_deg | duty_err_pct | ring_err_deg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 30 | 91.00 | 90.15 | 88.92 | 89.93 | 50.83 | 50.16 | 50.21 | 50.88 | 1.08 | 0.88 | 1.38 |
| 2 | 31 | 92.19 | 89.41 | 90.96 | 87.44 | 50.06 | 49.80 | 49.81 | 49.95 | 2.56 | 0.20 | 1.13 |
| 3 | 29 | 88.75 | 90.18 | 89.42 | 91.64 | 49.91 | 50.13 | 50.33 | 50.32 | 1.64 | 0.33 | 0.38 |
| 4 | 25 | 89.75 | 91.75 | 88.72 | 89.78 | 50.71 | 50.35 | 50.37 | 50.00 | 1.75 | 0.71 | 0.83 |
| 5 | 33 | 90.69 | 88.68 | 90.28 | 90.35 | 50.52 | 50.31 | 50.58 | 51.29 | 1.32 | 1.29 | 1.12 |
| 6 | 27 | 90.54 | 89.97 | 89.68 | 89.81 | 49.80 | 50.00 | 50.53 | 50.27 | 0.54 | 0.53 | 0.99 |
| 7 | 32 | 88.70 | 89.97 | 89.71 | 91.63 | 50.25 | 50.31 | 50.43 | 50.15 | 1.63 | 0.43 | 0.84 |
| 8 | 29 | 89.50 | 88.75 | 91.47 | 90.29 | 50.28 | 50.65 | 50.09 | 50.10 | 1.47 | 0.65 | 1.65 |
| 9 | 30 | 88.23 | 91.52 | 90.23 | 90.01 | 50.39 | 50.93 | 49.79 | 49.66 | 1.77 | 0.93 | 1.51 |
| 10 | 30 | 89.41 | 90.10 | 88.00 | 92.50 | 50.22 | 50.04 | 50.03 | 50.90 | 2.50 | 0.90 | 0.52 |
| 11 | 31 | 90.56 | 90.65 | 88.64 | 90.15 | 50.59 | 49.70 | 50.38 | 50.63 | 1.36 | 0.63 | 0.62 |
| 12 | 28 | 88.44 | 89.39 | 90.09 | 92.08 | 50.77 | 49.87 | 50.75 | 50.06 | 2.08 | 0.77 | 1.09 |
| 13 | 26 | 88.18 | 93.07 | 89.02 | 89.73 | 50.39 | 50.16 | 49.75 | 49.54 | 3.07 | 0.46 | 1.68 |
| 14 | 30 | 89.04 | 89.48 | 91.57 | 89.92 | 50.07 | 50.45 | 50.69 | 50.50 | 1.57 | 0.69 | 1.69 |
| 15 | 29 | 89.06 | 90.86 | 90.07 | 90.00 | 50.51 | 50.33 | 51.20 | 49.97 | 0.94 | 1.20 | 0.43 |
| 16 | 26 | 89.59 | 90.36 | 89.32 | 90.72 | 50.92 | 50.37 | 50.20 | 49.81 | 0.72 | 0.92 | 0.99 |
| 17 | 30 | 88.15 | 87.82 | 91.89 | 92.14 | 49.80 | 50.36 | 51.86 | 50.36 | 2.18 | 1.86 | 0.57 |
| 18 | 27 | 90.51 | 91.28 | 88.80 | 89.41 | 50.69 | 50.08 | 49.92 | 50.44 | 1.28 | 0.69 | 1.36 |
| 19 | 33 | 88.97 | 92.97 | 88.61 | 89.45 | 50.61 | 51.32 | 49.79 | 50.02 | 2.97 | 1.32 | 1.41 |
| 20 | 31 | 90.91 | 92.43 | 87.51 | 89.15 | 50.97 | 50.40 | 49.21 | 50.17 | 2.49 | 0.97 | 0.97 |

## On the extracted ring

With the ring divider simulated as its extraction, the 20 seeds at tt first
missed err_deg at 4.24 deg (CI run of 278bae1). Stage 0's hold devices made it
slower than stage 2, which put Q and Qb 0.6 deg early. The drawing now evens
stage 2's nodes with that load (`doc/notes/quad-extracted-ring-spacing.md`).
On the extraction of the drawing of be9f59a (`make layout`, then `signoff sim
signoff/pasquad.toml quad --corner tt`, 116 CPU minutes) both rows are met.
Without mismatch the same drawing reads 0.20 deg and 0.74 %. With the ring's
longer slow diode as well (CI run of c426a3b) err_deg is 4.02 deg in sample 8
and the row is missed again (`signoff/pending`).

| figure | 20 seeds, worst | mean | sigma | limit |
|---|---|---|---|---|
| err_deg | 3.65 (sample 11) | 2.13 | 0.69 | at most 4 |
| duty_err_pct | 1.86 (sample 3) | 1.27 | 0.27 | at most 3 |
| ring_err_deg | 2.80 (sample 5) | 1.66 | 0.69 |  |
| cpu_min | 6.74 (sample 20) | 5.81 | 0.54 |  |
| trim_code | 22 to 33 | 27.9 | 2.9 | |

| sample | trim | I→Q | Q→Ib | Ib→Qb | Qb→I | duty I | Q | Ib | Qb | err_deg | duty_err_pct | ring_err_deg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 22 | 88.89 | 90.37 | 87.90 | 92.85 | 50.75 | 50.63 | 50.62 | 51.05 | 2.85 | 1.05 | 1.39 |
| 2 | 29 | 88.65 | 91.55 | 90.07 | 89.73 | 50.95 | 51.22 | 50.79 | 50.41 | 1.55 | 1.22 | 1.06 |
| 3 | 28 | 92.50 | 90.10 | 88.79 | 88.61 | 51.86 | 50.80 | 49.63 | 50.84 | 2.50 | 1.86 | 2.28 |
| 4 | 28 | 88.97 | 91.70 | 88.11 | 91.22 | 51.40 | 50.64 | 50.51 | 51.38 | 1.89 | 1.40 | 0.96 |
| 5 | 25 | 92.84 | 87.79 | 90.05 | 89.33 | 51.52 | 50.32 | 50.58 | 51.27 | 2.84 | 1.52 | 2.80 |
| 6 | 26 | 90.02 | 89.49 | 89.30 | 91.19 | 49.84 | 50.01 | 50.61 | 51.32 | 1.19 | 1.32 | 2.53 |
| 7 | 31 | 90.44 | 92.11 | 88.76 | 88.69 | 50.80 | 50.80 | 50.50 | 51.12 | 2.11 | 1.12 | 1.59 |
| 8 | 28 | 90.82 | 88.74 | 89.05 | 91.38 | 50.64 | 50.35 | 50.91 | 51.63 | 1.38 | 1.63 | 2.39 |
| 9 | 28 | 89.35 | 90.49 | 89.15 | 91.02 | 50.97 | 50.78 | 50.85 | 51.20 | 1.02 | 1.20 | 1.91 |
| 10 | 33 | 88.51 | 91.10 | 90.66 | 89.73 | 50.39 | 50.74 | 50.60 | 50.93 | 1.49 | 0.93 | 0.78 |
| 11 | 26 | 86.35 | 91.69 | 90.76 | 91.20 | 50.27 | 51.17 | 51.28 | 50.24 | 3.65 | 1.28 | 2.65 |
| 12 | 31 | 91.54 | 88.09 | 89.98 | 90.39 | 50.37 | 51.13 | 50.90 | 51.01 | 1.91 | 1.13 | 2.47 |
| 13 | 26 | 89.57 | 91.59 | 89.40 | 89.44 | 50.61 | 50.55 | 50.71 | 49.80 | 1.59 | 0.71 | 1.20 |
| 14 | 31 | 92.02 | 88.72 | 89.63 | 89.63 | 51.46 | 51.17 | 50.63 | 51.22 | 2.02 | 1.46 | 1.80 |
| 15 | 25 | 92.05 | 91.75 | 87.55 | 88.65 | 51.79 | 50.77 | 49.59 | 50.73 | 2.45 | 1.79 | 1.28 |
| 16 | 29 | 91.28 | 88.97 | 89.65 | 90.10 | 50.85 | 50.43 | 50.34 | 51.11 | 1.28 | 1.11 | 1.61 |
| 17 | 28 | 91.98 | 88.92 | 87.38 | 91.72 | 51.15 | 50.16 | 50.95 | 51.19 | 2.62 | 1.19 | 0.79 |
| 18 | 28 | 87.71 | 92.48 | 87.31 | 92.50 | 50.32 | 51.28 | 49.98 | 50.94 | 2.69 | 1.28 | 0.37 |
| 19 | 23 | 87.13 | 92.70 | 88.68 | 91.50 | 50.72 | 51.07 | 50.97 | 50.48 | 2.87 | 1.07 | 1.33 |
| 20 | 33 | 91.97 | 87.29 | 89.82 | 90.92 | 50.56 | 49.59 | 50.42 | 51.11 | 2.71 | 1.11 | 1.99 |

The main nfets of the drawn ring are split into 0.5 µm fingers, whose kit
mismatch is about twice that of the schematic's 2 µm devices, so ring_err_deg
reads higher than on the schematic. The sampler pins see a smaller share of
it. A sample takes about three times the CPU of the schematic ring.

## CPU

A sample took 1.86 to 2.04 CPU minutes (mean 1.95) over the 20 seeds: seven
or eight trim trials, four VCO trials and the locked run. Sample 20's decks,
run again side by side on the shared machine, took 8.0 CPU seconds for a trim
trial, 9.5 s for a VCO trial and 35.4 s for the locked run. The VCO's trials
run beside the trim search, whose trials wait for each other, so a sample holds
at most three cores. The 20 seeds took 39 CPU minutes and 19 minutes of wall
time on the shared machine.
