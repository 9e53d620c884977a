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
