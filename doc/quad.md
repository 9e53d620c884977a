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

Every run starts the ring as the logic does, from its reset: ring_en is low in
the operating point and rises at 0.6 ns, and the ring's windows start 30 ns
later (`doc/notes/quad-start-from-reset.md`).

1. Trim: the logic's binary search with its nearest-code decision
   (`pasquad/calibration.py`, 7 bits, W = 128 then 256), each trial counted
   from the free-running frequency of ph0 and ph180 with the VCO off. A trial
   runs 58 ns at 20 ps steps and is read over its last 10 ns. A higher code
   runs slower, so a step trial is answered from the codes already run
   wherever their order settles it. Otherwise the bench runs the code that
   the trim curve puts at the threshold on the trial's side. The first run is
   the corner's start code (`TRIM_CODES`, code 31 at tt, the middle of the
   codes that the samples kept in the last runs, or code 64 elsewhere), the
   next is guessed from a period that moves 0.8 % of its own a code, and then
   the bench runs between the two codes nearest the threshold. The kept code
   and its neighbour are always run for the final counts. If the codes run are
   found out of order, the logic's own trials are run. A sample takes two to
   three trim runs where the logic's search takes eight.
2. VCO setting, beside the trim search: the corner's band of the last runs
   (`BANDS`, band 6 at tt) at vmid ± 0.15 V, 30 ns read from 20 ns once the VCO
   has settled, gives vctrl and the tuning slope. The two trials' mean is the
   band's frequency at vmid, and the band is kept while that mean lies where
   the band trials below still chose it (2.985 to 3.0085 GHz at tt, about
   1.5 MHz inside the limits that the last runs gave) and its vctrl lies in
   the pump's window. Otherwise, and at a corner with no entry, bands 4 and 11
   at vmid (0.9 V), 12 ns read from 5 ns, give the band nearest 3.0 GHz by
   interpolation, and that band's settled trials are run. The VCO trials run at
   5.6 ps steps with the ring at code 64.
3. Locked run at the trim code, band and vctrl: 56.7 ns at 4 ps steps, with the
   tank kicked at 0.84 and 0.44 V (lp, lm). From 44 ns, every pin must divide
   the injection by exactly 4 with its phase steady within 2 % of a cycle
   (`pasquad.measure.locked`). The spacings and duties are read at vdd/2 over
   the eight ring cycles after 44 ns (`pasquad/quadrature.py`).
4. VCO check: the locked run's own frequency must lie within 3 MHz of 3.0 GHz.
   Otherwise vctrl is moved once along the trials' slope and the locked run is
   repeated, and a sample still outside 3 MHz fails the bench
   (`doc/notes/quad-vco-acceptance.md`).

Sample 1 run alone with the start code and band of the corner (`python -m
benches.quad` with the CI run of 5b37823's header and netlist) made two VCO
trials and three trim runs (codes 31, 33 and 34) where that CI run made four
and four (codes 32, 33, 34 and 64), and printed the same trim, band, vctrl,
spacings and duties to the last digit.

The step of the locked run was first chosen from one locked run at four steps
(typical, no mismatch, schematic ring, trim code 33, band 7, 0.97 V, read over
four cycles from 15.8 ns, before the runs started from the ring's reset):

| step (ps) | I→Q (deg) | Q→Ib | Ib→Qb | Qb→I | I's duty (%) | CPU for 26 ns (s) |
|---|---|---|---|---|---|---|
| 5.6 | 89.497 | 90.553 | 89.463 | 90.486 | 44.680 | 20 for 40 ns |
| 2 | 89.504 | 90.553 | 89.457 | 90.486 | 44.691 | 31 |
| 1 | 89.504 | 90.552 | 89.457 | 90.486 | 44.692 | 61 |
| 0.5 | 89.504 | 90.552 | 89.457 | 90.486 | 44.692 | 125 |

On the extracted ring a locked run costs about three times as much, and it was
taken again from sample 1's locked run of the bench before this change (code 27,
band 6, 0.8312 V, read from 44 ns), run at three steps side by side as scratch
runs on the shared machine:

| step (ps) | I→Q (deg) | Q→Ib | Ib→Qb | Qb→I | duty I (%) | Q | Ib | Qb | ring_err_deg | VCO (GHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 2 | 89.0139 | 89.3263 | 87.7783 | 93.8815 | 50.4478 | 50.3082 | 50.8802 | 51.3447 | 0.6577 | 2.98603 | 131 |
| 4 (kept) | 89.0114 | 89.3300 | 87.7752 | 93.8834 | 50.4464 | 50.3065 | 50.8786 | 51.3434 | 0.6582 | 2.98494 | 70 |
| 5.6 | 88.9890 | 89.3501 | 87.7558 | 93.9051 | 50.4434 | 50.3048 | 50.8768 | 51.3413 | 0.6641 | 2.98365 | 53 |

At 4 ps no spacing moves by more than 0.004 deg and no duty by more than
0.002 % against 2 ps, and the VCO reads 1.1 MHz lower, the trapezoidal rule's
own shortfall. 5.6 ps moves Qb→I by 0.024 deg.

## Figures

| figure | unit | meaning |
|---|---|---|
| err_deg | deg | largest \|spacing − 90\| of I→Q, Q→Ib, Ib→Qb, Qb→I at the sampler pins (row quad_error) |
| duty_err_pct | % | largest \|duty − 50\| of the four at the sampler pins (row duty) |
| spacing_i_q_deg, spacing_q_ib_deg, spacing_ib_qb_deg, spacing_qb_i_deg | deg | the four spacings |
| duty_i_pct, duty_q_pct, duty_ib_pct, duty_qb_pct | % | the four duties |
| ring_err_deg | deg | largest spacing error at the ring, each phase read where its node crosses its pair's other node |
| trim_code, ring_free_mhz | | the code found, and its free-running frequency |
| band, vctrl_v, vco_ghz | | the VCO's setting for the locked run that is read, and its frequency in that run's read window (within 3 MHz of 3.0 GHz, or the sample fails) |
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

## The VCO held at 3.0 GHz, and the CPU cut

Over the 20 seeds every sample locked the VCO at 2.9856 to 2.9865 GHz, within
1.5 MHz of the bench's 15 MHz acceptance, and the ring was read with its
injection 0.47 % low (`doc/notes/quad-vco-acceptance.md`). The bench now kicks
the tank around its running common mode, sets vctrl from trials read once the
VCO has settled, corrects vctrl once from the locked run's own frequency when
that is more than 3 MHz off, and fails a sample outside 3 MHz. To bring its
CPU down, the locked run steps at 4 ps and the trim search runs only the codes
that the trim curve's order leaves open (Sequence above,
`doc/notes/quad-cpu-budget.md`).

The same samples before and after, from `signoff sim signoff/pasquad.toml quad
--corner tt --samples 2` on the bench before (the bench of 680a0fd, run on
8d107bd) and from the 20-seed run below, both on the shared machine:

| figure | sample 1 before | after | sample 2 before | after |
|---|---|---|---|---|
| trim_code | 27 | 27 | 31 | 31 |
| band, vctrl_v | 6, 0.831 | 6, 1.035 | 6, 0.808 | 6, 1.012 |
| vco_ghz | 2.9860 | 2.9982 | 2.9864 | 2.9982 |
| err_deg | 3.88 (Qb→I) | 3.90 (Qb→I) | 2.15 (Q→Ib) | 2.17 (Q→Ib) |
| duty_err_pct | 1.34 (Qb) | 1.35 (Qb) | 1.28 (Q) | 1.29 (Q) |
| ring_err_deg | 0.66 | 0.65 | 1.79 | 1.79 |
| runs (trim, VCO, locked) | 7, 4, 1 | 3, 4, 1 | 7, 4, 1 | 4, 4, 1 |
| cpu_min | 7.07 | 4.00 | 6.30 | 4.91 |

The worst spacings move by 0.02 deg, because the ring is now injected at
3.0 GHz where it was 0.47 % low. Sample 1's Qb→I reads 93.8815 deg at 2 ps
before and 93.8834 deg at 4 ps with the same VCO setting, so the step moves it
by 0.002 deg and the rest is the VCO. The duties move by less than 0.01 %.

The 20 seeds at tt on this bench (`signoff sim signoff/pasquad.toml quad
--corner tt --samples 20` on aa25201, ring extracted, the rest schematic, 37
minutes of wall time on the shared machine). The figures before are the CI run
of c426a3b for the two rows, the run on be9f59a above for the VCO, and the CI
run of 680a0fd for the CPU.

| figure | before, worst | 20 seeds, worst | mean | sigma | limit |
|---|---|---|---|---|---|
| err_deg | 4.02 (sample 8) | 4.05 (sample 8) | 2.19 | 1.12 | at most 4 |
| duty_err_pct | 2.10 | 2.11 (sample 14) | 1.33 | 0.32 | at most 3 |
| ring_err_deg | | 3.88 (sample 16) | 1.62 | 0.97 | |
| vco_ghz | 2.9856 to 2.9865 | 2.9977 to 2.9982 | 2.9980 | 0.0001 | within 0.003 of 3.0 |
| trim_code | | 23 to 34 | 28.2 | 2.6 | |
| trim runs | 7 or 8 | 3 to 5 | 4.1 | 0.6 | |
| cpu_min | 4.7 to 6.1 | 4.00 to 5.52 (sample 4) | 4.63 | 0.39 | 2.5 (plan) |

Every sample read from its first locked run, 1.8 to 2.3 MHz below 3.0 GHz, so
no vctrl was corrected. `quad_error` stays missed at 4.05 deg in sample 8,
0.03 deg above the CI run's figure, the move that sample 1 shows for the VCO
brought up from 0.47 % low. The duty row is met. The spacings average 89.85,
90.36, 89.12 and 90.68 deg with sigmas of 0.99 to 1.89 deg, and the duties
50.63 to 50.93 % with sigmas of 0.45 to 0.56 %.

| sample | trim | band | vctrl (V) | VCO (GHz) | I→Q | Q→Ib | Ib→Qb | Qb→I | duty I | Q | Ib | Qb | err_deg | duty_err_pct | ring_err_deg | cpu_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 27 | 6 | 1.035 | 2.9981 | 89.00 | 89.33 | 87.76 | 93.90 | 50.45 | 50.31 | 50.88 | 51.35 | 3.90 | 1.35 | 0.65 | 4.00 |
| 2 | 31 | 6 | 1.012 | 2.9982 | 88.72 | 92.17 | 89.62 | 89.49 | 51.22 | 51.29 | 50.59 | 50.33 | 2.17 | 1.29 | 1.79 | 4.91 |
| 3 | 34 | 6 | 1.020 | 2.9982 | 90.52 | 89.44 | 89.61 | 90.43 | 51.10 | 50.82 | 50.44 | 50.98 | 0.56 | 1.10 | 1.54 | 4.78 |
| 4 | 29 | 6 | 0.966 | 2.9979 | 89.87 | 91.27 | 87.86 | 91.00 | 51.63 | 50.48 | 50.46 | 51.65 | 2.14 | 1.65 | 0.97 | 5.52 |
| 5 | 26 | 6 | 1.012 | 2.9980 | 92.97 | 87.45 | 89.78 | 89.80 | 51.51 | 50.21 | 50.64 | 51.43 | 2.97 | 1.51 | 2.08 | 5.14 |
| 6 | 23 | 6 | 1.007 | 2.9979 | 90.43 | 90.47 | 89.71 | 89.39 | 50.19 | 50.43 | 50.16 | 50.80 | 0.61 | 0.80 | 1.37 | 5.18 |
| 7 | 29 | 6 | 0.968 | 2.9980 | 89.64 | 92.11 | 87.51 | 90.73 | 50.65 | 50.56 | 50.74 | 51.49 | 2.49 | 1.49 | 1.45 | 4.47 |
| 8 | 32 | 6 | 0.984 | 2.9980 | 89.03 | 89.54 | 87.38 | 94.05 | 50.47 | 50.27 | 51.31 | 51.94 | 4.05 | 1.94 | 2.87 | 4.67 |
| 9 | 26 | 6 | 0.974 | 2.9979 | 89.38 | 90.67 | 89.68 | 90.27 | 50.99 | 51.02 | 50.79 | 51.18 | 0.67 | 1.18 | 1.30 | 4.72 |
| 10 | 31 | 6 | 0.998 | 2.9980 | 88.30 | 91.83 | 89.79 | 90.08 | 50.58 | 50.70 | 50.45 | 51.01 | 1.83 | 1.01 | 2.06 | 4.79 |
| 11 | 24 | 6 | 0.975 | 2.9978 | 86.87 | 92.29 | 90.47 | 90.38 | 50.62 | 51.34 | 50.91 | 50.17 | 3.13 | 1.34 | 0.98 | 4.83 |
| 12 | 28 | 6 | 0.960 | 2.9979 | 91.28 | 89.00 | 88.78 | 90.93 | 50.57 | 51.01 | 50.70 | 51.05 | 1.28 | 1.05 | 0.99 | 4.67 |
| 13 | 27 | 6 | 1.006 | 2.9980 | 89.27 | 89.78 | 90.82 | 90.13 | 50.08 | 50.44 | 51.29 | 49.87 | 0.82 | 1.29 | 1.26 | 4.46 |
| 14 | 28 | 6 | 0.972 | 2.9979 | 93.36 | 89.75 | 89.12 | 87.77 | 52.11 | 51.23 | 50.03 | 51.08 | 3.36 | 2.11 | 1.54 | 4.12 |
| 15 | 28 | 6 | 0.997 | 2.9980 | 91.16 | 91.15 | 89.40 | 88.29 | 51.34 | 51.08 | 49.85 | 50.36 | 1.71 | 1.34 | 2.49 | 4.30 |
| 16 | 28 | 6 | 0.937 | 2.9977 | 90.81 | 90.04 | 88.84 | 90.32 | 51.13 | 50.45 | 50.22 | 51.02 | 1.16 | 1.13 | 3.88 | 4.22 |
| 17 | 29 | 6 | 0.981 | 2.9978 | 90.94 | 89.31 | 87.94 | 91.81 | 51.00 | 50.45 | 51.10 | 50.92 | 2.06 | 1.10 | 0.20 | 4.59 |
| 18 | 27 | 6 | 0.977 | 2.9979 | 87.26 | 91.93 | 88.67 | 92.13 | 49.97 | 51.45 | 50.24 | 50.68 | 2.74 | 1.45 | 0.86 | 4.14 |
| 19 | 27 | 6 | 1.042 | 2.9982 | 86.20 | 91.89 | 89.96 | 91.95 | 50.29 | 51.27 | 51.51 | 50.26 | 3.80 | 1.51 | 3.57 | 4.72 |
| 20 | 29 | 6 | 0.932 | 2.9978 | 91.95 | 87.70 | 89.69 | 90.66 | 50.52 | 49.68 | 50.31 | 51.00 | 2.30 | 1.00 | 0.55 | 4.38 |

The 20 seeds used 92.6 CPU minutes. By kind of run a sample spent 57 to 122
CPU seconds on its trim runs, 86 to 122 s on its four VCO trials and 66 to
94 s on its locked run. The machine was loaded throughout by other benches, and
sample 1's trim trial took 16.7 CPU seconds alone against 19 to 30 s in this
run. The bench stays over the plan's 2.5 CPU minutes a sample
(`doc/notes/quad-cpu-budget.md`).


## On the ring with its present reset

The ring's reset changed in 95200da (ph315 held beside ph0, en no longer
lifting the ring's bias). The clean-clone CI run of 4885c88, with the trim and
VCO setting from the corner's last runs, read the 20 seeds at tt as follows
(ring extracted, the rest schematic).

| figure | worst | mean | limit |
|---|---|---|---|
| err_deg | 3.63 (sample 20) | 1.88 | at most 4 |
| duty_err_pct | 1.90 (sample 18) | | at most 3 |
| vco_ghz | 2.9981 to 2.9989 | | within 0.003 of 3.0 |
| cpu_min | 8.9 to 11.8 a sample, 211.1 for 20 | | 2.5 (plan) |

`quad_error` is met there. That run's machine gave less than half the work a
CPU minute of the CI run of 151fa87 (`doc/bench-time.md`).

## Spacing error by device group

`benches/quad_share.py` splits one sample's spacing error by the devices whose
threshold mismatch causes it. It runs the sample's locked run again at the
trim code, band and vctrl that the bench printed for it, once for each device
group, with the mismatch kept in that group only. A scratch copy of the kit's
fet models (under `build/quad_share/`) gives nfet_01v8, pfet_01v8 and
nfet_01v8_lvt an instance parameter `share` on their mismatch term, and each
instance of those models in a scratch copy of the sample's netlist sets it to 1
inside the group and 0 outside. Every instance still draws its own number in
the same order, so a group keeps exactly the draws that it has in the whole
run. The runs read signoff's ngspice start-up file, as the bench's do
(`ngbehavior=hsa` among others), and with `share` at 1 on every device the
tool repeats the bench's own figures.

```
signoff sim signoff/pasquad.toml quad --corner tt --samples 8
build/venv/bin/python -m benches.quad_share build/signoff/pasquad.sim.quad/spec/quad/tt_sample_8 --fine
```

The sample's folder must hold `header.spice`, `cells.spice` and `command.log`
from the bench, and `.spiceinit` either beside them or in the run's `spice`
folder. `--group` runs one group of the table, or the instances named in one
cell (`--group phbuf:xn1,xpair`), and may be given more than once. `--jobs`
sets the number of runs at once (2 by default). The tool prints, for each
group, the worst spacing error at the sampler pins, `ring_err_deg`, the four
signed spacing errors and the VCO's frequency.

| group | devices with mismatch |
|---|---|
| every | every instance of the three models, which repeats the bench |
| buffers | the four phase buffers (`phbuf`) |
| ring | the ring divider (`ringdiv`, extracted) |
| neither | none, which leaves the systematic error and the mismatch of the resistors and capacitors |
| ring-main-n, ring-main-p | the ring's nfets and pfets that drive a phase node from another stage's node (`xna`, `xnb`, `xpa`, `xpb`) |
| ring-cross | the ring's devices that drive a phase node from its pair's other node |
| buffer-first | buffer devices on the first stage's node (the fourth port) or gated by the ring node (the first port) |
| buffer-later | the buffers' other devices |

The ring's groups are found from their connections, so they hold for any
drawing whose phase nodes keep their names (ph0 to ph315). With all fet
mismatch taken out, the VCO runs slower at the same vctrl than in the whole
run (by 0.5 and 1.6 MHz in samples 8 and 11), within the bench's 3 MHz.

Samples 8 and 11 on the extraction of the drawing of 33d09c1, at tt
(scratch runs of `benches/quad_share.py`, the rest schematic). The bench's runs of the
same commit read 4.0543 and 3.1348 deg, and 2.8701 and 0.9829 deg at the ring,
which the first row repeats to the fourth decimal. Each cell gives the worst
spacing error at the sampler pins, the signed error of the spacing that sets
the whole run's worst (Qb→I in sample 8, I→Q in sample 11) and, in
parentheses, `ring_err_deg`.

| kept in | sample 8 (code 32, band 6, 0.984 V) | sample 11 (code 24, band 6, 0.975 V) |
|---|---|---|
| every | 4.05, +4.05 (2.87) | 3.13, −3.13 (0.98) |
| buffers | 2.74, +2.74 (0.30) | 2.90, −2.90 (0.26) |
| ring | 1.46, +1.46 (2.86) | 0.83, −0.20 (0.99) |
| neither | 0.16, +0.14 (0.30) | 0.19, +0.02 (0.26) |
| ring-main-n | 0.88, +0.88 (2.01) | 0.33, −0.22 (0.85) |
| ring-main-p | 0.54, +0.30 (0.28) | 0.29, −0.04 (0.23) |
| ring-cross | 0.32, +0.32 (1.03) | 0.55, +0.31 (1.00) |
| buffer-first | 1.60, +1.44 (0.30) | 1.58, −1.58 (0.26) |
| buffer-later | 1.44, +1.44 (0.30) | 1.30, −1.30 (0.27) |

The shares add up. Sample 8's Qb→I error of +4.05 deg is +0.14 systematic,
+2.59 from the buffers and +1.32 from the ring, and sample 11's I→Q error of
−3.13 deg is +0.02 systematic, −2.92 from the buffers and −0.22 from the ring.
In both the buffers' part splits about evenly between the first stage and the
later stages. The ring's main nfets give +0.74 deg of sample 8's ring part and
set most of `ring_err_deg`, which the samplers see only in part.
