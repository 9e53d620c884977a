# Spacing and duty at the samplers: buffers that slice a ring node alone

The quadrature bench misses both of its rows on the schematic over the 20
fixed seeds at tt (`signoff sim signoff/pasquad.toml quad --corner tt
--samples 20`): the worst spacing error is 4.76 deg (at most 4; five samples
over) and the worst duty error 7.03 % (at most 3; every sample over). Without
mismatch the figures are 0.57 deg and 5.79 %.

## Cause

Each ring stage's only pull-up is its header, so every ring node rises in
340 to 420 ps (10 to 90 %) and falls in about 135 ps. Each phase buffer's
first inverter slices its node alone, near vdd/2, so the rising node reaches
the samplers late and short: the duty is about 44.3 % on average (DR-23).

The same slow edge turns the buffers' own mismatch into skew. Two samples were
run again with the ring nodes and the buffers' outputs saved (the bench's
deck, scratch runs):

| sample | read at | I→Q | Q→Ib | Ib→Qb | Qb→I | worst error (deg) |
|---|---|---|---|---|---|---|
| 3 | ring nodes, each at vdd/2 | 89.63 | 90.72 | 88.56 | 91.09 | 1.44 |
| 3 | ring, each node against its pair's other node | 90.13 | 90.34 | 88.86 | 90.67 | 1.14 |
| 3 | buffer outputs | 90.87 | 90.89 | 85.78 | 92.46 | 4.22 |
| 3 | sampler pins | 90.88 | 90.89 | 85.78 | 92.45 | 4.22 |
| 20 | ring nodes, each at vdd/2 | 89.57 | 90.22 | 89.90 | 90.31 | 0.43 |
| 20 | ring, each node against its pair's other node | 90.06 | 89.11 | 91.25 | 89.58 | 1.25 |
| 20 | buffer outputs | 85.24 | 93.61 | 89.03 | 92.13 | 4.77 |
| 20 | sampler pins | 85.24 | 93.60 | 89.04 | 92.12 | 4.76 |

The ring's own spacing stays within 1.95 deg in every sample (ring_err_deg),
the wire adds nothing, and the buffers add up to 4.5 deg. Their first
inverter is small (0.6/0.15 nfet, 1.5/0.15 pfet) so that it loads the ring
node lightly, so its switching point differs from buffer to buffer. The ring
node rises at about 4 mV/ps, where 10 mV of difference is 2.6 ps, or 0.7 deg.
Over the 20 seeds each spacing has a sigma of 1.8 to 2.4 deg against the
plan's 0.8 deg.

## Fix

Not in this bench. The buffer repair of DR-23 (a weak cross-coupled pair
between the first stages of the I and Ib buffers, and of the Q and Qb buffers)
makes each output switch near its pair's crossing, where one node falls in
about 135 ps. It is expected to bring the duty near 50 % and to shrink the
buffers' share of the skew several times. Both rows are to be judged again with this
bench once that repair is merged; `pasquad.quad.buffer_lines` holds the four
buffer instances for its port change.

## After the buffers' duty repair

With each buffer pulled through by its complement's first stage (DR-23), the
quadrature bench over the 20 seeds at tt (CI run of 86bafcd, schematic) reads
a worst duty error of 2.66 %, so the duty row is met, but a worst spacing
error of 7.74 deg (0.34 to 7.74 deg, nine seeds over 4 deg). The pull-down
ties each output's edge to its complement's, so the mismatch of the two first
stages of a pair now moves the rising edges against the other pair. The
spacing row stays pending, and the next attempt is to size the pair's
devices for matching (longer, wider first stages) within the ring's load.

## Attempt 2: the first stage sized for matching

### Cause by share

The worst seeds were run again with the fets' Vth mismatch kept in one part
only, each at its sample's own trim code, band and vctrl from the 20-seed run
(scratch decks of the bench's locked run, schematic, tt). The kit's nfet_01v8
and pfet_01v8 were given a factor on their mismatch term in a scratch copy of
the models, and each instance outside the chosen part set it to 0, so every
instance still drew its number in the same order. With every factor at 1 the
decks repeat the bench's err_deg exactly (5.66 deg in sample 2). Each figure
is the worst spacing error (deg). The columns after "neither" keep the
mismatch of those buffer devices alone.

| sample | all | buffers only | ring only | neither | xn1 | xpair | xp1 | xp2, xn2 | stages 3, 4, tap |
|---|---|---|---|---|---|---|---|---|---|
| 13 | 7.74 | 8.05 | 0.78 | | 6.44 | 2.57 | | | |
| 12 | 6.48 | 7.62 | 0.83 | | | | | | |
| 2 | 5.66 | 5.96 | 1.60 | 0.55 | 5.11 | 1.43 | 0.68 | 0.40 | 0.46 |
| 9 | 5.15 | 4.73 | 1.67 | | | | | | |
| 6 | 4.83 | 5.29 | 0.42 | 0.59 | 3.95 | 2.37 | 0.70 | 0.95 | 0.49 |
| 4 | 4.75 | 5.21 | 1.11 | 0.57 | 4.84 | 1.33 | 0.60 | 0.42 | 0.86 |
| 1 | 3.85 | 3.56 | 0.85 | 0.58 | 4.87 | 0.79 | 0.51 | 0.62 | 0.35 |
| 3 | 1.24 | 0.90 | 1.41 | | | | | | |

The buffers set the miss. The ring alone gives 0.4 to 1.7 deg, of which about
0.55 deg is the systematic error that remains with neither part mismatched
(the VCO, bias, divider and monitor mismatch included). Inside the buffer,
xn1 alone reproduces most of the error and xpair the rest. In this kit the
nfet_01v8's Vth sigma carries extra factors for short, narrow and small
devices, so xn1 (0.42/0.22 µm) had about 35 mV and xpair (0.42/0.15 µm)
55 mV, against 12 mV for xp1. xn1 decides each rising edge: as the ring node
rises slowly it pulls the first node down against xp1 before the partner's
fast edge can, and xpair then regenerates. Without xn1 the pair alone does
not flip the first node (every sizing tried, scratch), so it was kept.

### Fix

The ring node's gate area stays at 0.32 µm², and most of it moves from xp1 to
xn1, whose mismatch matters. xpair, which does not load the ring, keeps its
W/L at four times its area. The stronger xn1 trips lower on the ring node's
rise, where the node slews faster, but it makes each output rise earlier, so
the second stage's threshold was lowered (p/n 0.72) to bring the duty back.

| device | before (W/L µm) | after (W/L µm) | Vth sigma (mV) |
|---|---|---|---|
| xp1 | 1.2/0.19 | 0.5/0.15 | 12 → 21 |
| xn1 | 0.42/0.22 | 0.9/0.27 | 35 → 13 |
| xpair | 0.42/0.15 | 0.84/0.3 | 55 → 12 |
| xp2 | 2.6/0.15 | 1.3/0.15 | |
| xn2 | 1.0/0.15 | 1.8/0.15 | |

The sizes were chosen on the buffer's own deck (`benches/phbuf.sp`, the I and
Ib buffers from the ring-like trapezoids) with mismatch on every device, 10
seeds, reading the spread of each output's rising edge from its inputs'
crossing (scratch, schematic, tt). The I−Ib sigma is the figure that the
spacing follows. Power, duty and rise are the deck's, without mismatch.

| first stage (xp1, xn1, xpair), stage 2 | duty (%) | power (mW) | rise (ps) | I−Ib sigma (ps) |
|---|---|---|---|---|
| before | 49.55 | 0.602 | 74.6 | 15.4 |
| xn1 0.42/0.40, xp1 1.0/0.15 | 48.52 | 0.610 | 74.6 | 18.4 |
| as above, xpair 0.84/0.3 | 50.12 | 0.625 | 74.6 | 8.1 |
| xn1 removed, xp1 1.6/0.2, xpair 0.5/0.42 | 39.20 | 0.624 | 74.7 | 21.7 |
| xp1 0.6/0.15, xn1 0.6/0.38, xpair 0.6/0.42 | 52.71 | 0.603 | 74.6 | 5.6 |
| as above, xp2/xn2 2.0/1.3 | 49.55 | 0.602 | 75.3 | 5.6 |
| xp1 0.6/0.15, xn1 0.8/0.28, xpair 0.84/0.3, xp2/xn2 1.6/1.5 | 50.17 | 0.603 | 76.1 | 5.3 |
| xp1 0.5/0.15, xn1 0.9/0.27, xpair 0.84/0.3, xp2/xn2 1.4/1.7 | 50.73 | 0.600 | 76.7 | 5.0 |
| xp1 0.5/0.15, xn1 0.9/0.27, xpair 0.84/0.3, xp2/xn2 1.3/1.8 (drawn) | 49.78 | 0.600 | 77.1 | |

Weakening xn1 alone made the edges more sensitive, because it then trips
higher on the ring node's rise, where the node slews slower. On the worst
seeds the quadrature bench's locked run (as above, all mismatch) read
3.90 deg (sample 13) and 3.14 deg (sample 12) for the sixth row, 3.22 deg
(sample 13) for the seventh and 3.00 and 2.12 deg for the eighth.

The ring's budget run (`pasquad.ringdiv.RingBench.budget_run` in a scratch
deck, no mismatch, the ring's dummies copied from the new sizes) gives:

| figure | tt before | tt after | ss after | ff after | budget |
|---|---|---|---|---|---|
| power, each buffer (mW) | 0.5991 | 0.5981 | 0.5394 | 0.6593 | at most 0.6 at tt |
| 10-90 % rise at I's samplers (ps) | 74.9 | 77.5 | 89.9 | 66.9 | at most 80 |
| 90-10 % fall at I's samplers (ps) | 63.9 | 63.6 | 77.5 | 50.6 | |
| worst duty error at the pins (%) | 0.07 | 0.28 | 1.30 | 0.80 | 1 systematic |

At tt the power and the edge stay within budget. The cut second stage slows
the last stage's gate, so the rise at ss grows from 86.9 to 89.9 ps on a
budget that was already missed there, and the duty at ss moves to 1.30 %,
over the 1 % systematic share.

### Result

The quadrature bench over the 20 fixed seeds at tt (`signoff sim
signoff/pasquad.toml quad --corner tt --samples 20`, schematic, 45.9 CPU
minutes, 1.91 to 2.81 a sample) reads a worst spacing error of 3.07 deg
(sample 13, 0.54 to 3.07 deg, mean 1.75) and a worst duty error of 1.86 %
(sample 17). Both rows are met on the schematic. Each spacing's sigma is 1.13
to 1.41 deg, against 1.8 to 2.4 deg before the duty repair. The ring's own
spacing (ring_err_deg, 0.38 to 1.69 deg) is unchanged, and each sample's trim
code is the one it found before, so the buffers' inputs load the ring nodes
as before (sample 1 runs free at 752.75 MHz against 752.86 MHz at code 30).
That run kept the ring's dummy first stages at the old sizes, which the
ring's cell is to copy from `cells/phbuf.spice`. The ringdiv bench (trim
steps with the new gate mix on the ring nodes) and `make crossings` for the
buffer were not run after this change.

The run on the extracted ring and attempt 3 are in
`quad-extracted-ring-spacing.md`.
