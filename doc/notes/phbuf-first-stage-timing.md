# Phase buffer: first stage timed by the slow rise

The nMOS-led first stage (xp1 0.5/0.15, xn1 0.9/0.27 and an nMOS xpair
0.84/0.3 µm between the complementary first nodes) was meant to switch each
buffer on the fast falls of its ring node and of the complement's. It did not.
When ph0 rises and ph180 falls, the complement's first node cannot rise
while its own xpair, gated by the still-high first node of I, holds it down,
so I's first node falls on xn1 as ph0 rises slowly (about 4 mV/ps). The
quadrature error then missed its limit (4.02 to 4.05 deg against 4 over 20
seeds), and the duty at the ss, 1.71 V, −40 °C crossing was 3.81 % off 50 %
with no mismatch.

The threshold deck (`benches/phbuf_threshold.sp`, run by
`python -m benches.phbuf_threshold --corner tt` on the cell of 33d09c1,
schematic) confirms it. Its xn1 moves the output's rise by 5.00 ps per
20 mV (0.25 ps/mV), and the fall is moved by its xp1 (4.06 ps) and by the
partner's xn1 (4.83 ps), both on the slow rise of one of the two nodes.

## Attempt 4: a pMOS-led first stage (not kept)

The first stage is pMOS-led: a strong pMOS (1.7/0.15 µm) on the ring node, a
minimum nMOS (0.42/0.15 µm) and a long cross nMOS (0.42/0.5 µm) that a fully
on pMOS overpowers. Each fast fall now flips the pair. The second stage moved
from p/n 0.72 to 3.6 to centre the duty, and the output stages grew for the
rise and fall at ss within the 0.8 mW budget. This cell is commit 86bb405
on the branch `ring-rework`, with its datasheet in that branch's
`doc/phbuf.md`. The main line keeps the nMOS-led cell.

The output's fall is now timed by the strong pMOS alone (0.11 ps/mV). The
rise is only partly fixed. The first node falls one stage after the partner's
first node has risen, when the ring node is well past the crossing (1.27 V
in a scratch probe with the second stage at 2.6/0.8 µm), and xn1 then moves
the rise by 0.15 ps/mV at tt.

## Attempts

All are scratch copies of the cell in the buffer deck (`benches/phbuf.sp`)
and the threshold deck, schematic. Sensitivities are in ps per 20 mV at tt,
as rise/fall of the output. The edge sigmas use nMOS 13 mV at 0.24 µm² and
the pMOS at 1.75 times the nMOS's coefficient, as in the kit's mismatch
model. The first stage is a pMOS 1.7/0.15 and an xn1 0.42/0.15 µm unless a row
says otherwise, a row that names only some sizes keeps the others of the
second row, and the output stages are 14/5/40/12 µm (xp3, xn3, xp4, xn4).

The pMOS 1.7/0.15 µm with the nMOS-led stage's cross device did not overpower
it. With the pMOS fully on and xpair's gate at vdd, the first node sat at
these levels.

| xpair W/L (µm) | tt (V) | ss (V) | ff (V) | ss, −40 °C (V) | ff, 1.71 V, 85 °C (V) |
|---|---|---|---|---|---|
| 0.84/0.3 | 0.92 | 1.07 | 0.56 | 0.45 | 1.02 |
| 1.2/0.15 | 0.24 | 0.29 | 0.18 | 0.15 | 0.26 |
| 0.42/0.15 | 1.32 | 1.37 | 1.15 | 1.24 | 1.22 |
| 0.42/0.3 | 1.46 | 1.45 | 1.40 | 1.33 | 1.40 |
| 0.42/0.5 | 1.59 | 1.56 | 1.59 | 1.47 | 1.53 |
| 0.42/0.8 | 1.65 | 1.60 | 1.68 | 1.53 | 1.59 |

With the old later stages, cross devices of 0.42 to 1.68 µm gave a duty of
39.5 to 42.9 % at tt, since the first node's fall comes a stage later than its
rise. A stronger second-stage pMOS centres it: with xpair 0.42/0.3, p/n 1.3/1.8,
2.0/1.0, 3.0/0.6 and 3.6/0.5 gave 38.2, 44.3, 50.1 and 52.6 % at tt.

| first stage and second stage (µm) | rise sensitivity | fall sensitivity | edge sigma, rise/fall (ps) |
|---|---|---|---|
| nMOS-led stage (855e740) | xn1 +5.00 | xp1 +4.06, partner's xn1 +4.82 | 3.3/9.0 |
| xpair 0.42/0.3, second 3.0/0.6 | xn1 +2.81, xpair +1.44, partner's xp1 +1.50 | xp1 +2.73, xpair −1.47, partner's xn1 +1.14 | 4.2/3.6 |
| xpair 0.6/0.3 | xn1 +3.21 | xp1 +3.36, partner's xn1 +2.07 | 4.9/4.9 |
| xpair 0.42/0.2 | xn1 +2.83 | xp1 +2.88 | 4.6/4.2 |
| xpair 0.84/0.6 | xn1 +3.50 | xp1 +3.81 | 5.0/5.0 |
| xpair 0.42/0.5 | xn1 +3.19 | xp1 +2.48 | 4.4/3.0 |
| xn1 0.42/0.2, pMOS 1.57/0.15 | xn1 +2.71 | xp1 +3.03 | 4.0/4.1 |
| second stage 1.6/0.42 | xn1 +2.51 | xp1 +2.40 | 3.9/3.2 |
| xpair 0.42/0.5, second 1.6/0.42 | xn1 +2.93 | xp1 +2.20 | 4.0/2.7 |
| pMOS 2.1/0.15, nMOS 0.42/0.5 gated by the second stage's output, xpair 0.42/0.3 | xpair +5.82, partner's xp1 +6.66 | xp1 +6.70 | 9.1/7.6 |
| keeper as above, xpair 0.42/0.15 | partner's xp1 +10.62 | xp1 +10.65 | 16.4/14.2 |
| drawn second and output stages, xpair a low-threshold nMOS 0.42/0.8 | xn1 +3.19 | xp1 +2.21 | 4.3/2.7 |
| as above, low-threshold xpair 0.42/1.2 | xn1 +3.58 | xp1 +2.32 | 4.7/2.7 |
| drawn: xpair 0.42/0.5, second 1.5/0.42 | xn1 +2.92, xpair +1.21, partner's xp1 +1.05 | xp1 +2.19, xpair −0.97, partner's xn1 +0.67 | 4.0/2.7 |

Taking xn1 off the ring node and gating it from the second stage's output, as
a keeper, gave the pMOS the whole 0.32 µm², but the keeper fights the pMOS
until the second stage switches, and every edge became two to three times as
sensitive. A weaker cross device leaves the first node's fall to xn1, and a
stronger one makes the pMOS's fight longer, so the drawn 0.42/0.5 µm is the
balance of the two. The light second stage speeds the first node and lowers
both edges' sensitivity by about a tenth. A low-threshold cross device (sigma
taken at 1.63 times the nMOS's, as in the kit's model), long enough for the
same margin, turns on no sooner in effect and leaves xn1 the larger share.

For the later stages, with xpair 0.42/0.3 and the second stage 3.0/0.6 µm, xp3/xn3/xp4/xn4 of 13/5/36/12, 14/5/40/12, 14/6/40/14
and 16/6/44/14 µm gave a rise at the samplers at ss of 74.7, 71.5, 70.3 and
67.8 ps and a power at ff of 0.722, 0.743, 0.761 and 0.786 mW. With the light
second stage, 14/5/40/12 gave a fall at ss of 76.1 ps, and the drawn
14/6/40/14 gives 71.6 ps.

## Result on the ring

The cell was run on the reworked ring of the branch `ring-rework` (commit
0636a3a: the ring resized for the top's wiring, the gates strapped and the
supply rails in metal, `doc/notes/ringdiv-rework-top-wiring.md`), ring
extracted, the rest schematic. The ringdiv bench's locked run at 3.0 GHz
without mismatch (`signoff sim signoff/pasquad.toml ringdiv vco quad`, folder
`build/signoff/final` of that worktree) put the duty at the sampler pins
2.64, 6.15 and 1.82 % off 50 % at tt, ss and ff (at most 3), where the block
deck's trapezoids gave 0.69, 1.35 and 1.32 %. The quad bench's samples that
finished before the run was stopped read:

| sample | err_deg | ring_err_deg | duty_err_pct |
|---|---|---|---|
| 2 | 1.99 | 2.08 | 3.94 |
| 3 | 3.18 | 2.84 | 5.56 |
| 7 | 4.23 | 1.93 | 5.18 |
| 8 | 3.89 | 1.22 | 4.35 |

Sample 7 misses `quad_error` (at most 4 deg) and every sample misses the
duty (at most 3 %), which the main line meets at 2.11 %. The other 16 samples
were not run.

Scratch copies of the second stage in the same locked run (xp2 and xn2 in µm,
duty error in % at tt, ss and ff) show that no ratio centres the duty at
every corner:

| xp2, xn2 | tt | ss | ff |
|---|---|---|---|
| 1.5, 0.42 (the cell) | 2.64 | 6.15 | 1.82 |
| 1.0, 0.42 | 2.30 | 0.18 | 6.13 |
| 0.7, 0.42 | 8.01 | 9.50 | 8.91 |
| 1.5, 0.6 | 1.66 | 1.26 | 4.77 |

Cause: the two output edges are timed by different devices on different
slopes (the rise by xn1 on the node's slow rise, the fall by xp1 on its fast
fall), and the second stage's threshold has to split a first-node swing whose
rise and fall differ by a stage's delay. The duty therefore carries both
edges' mismatch and moves with the ring's edge shapes at each corner, which
the trapezoid drive of the block deck does not reproduce. The review's
premise that the slow node's pMOS is mostly off at the crossing does not hold
in the deck either: where ph0 and ph180 meet near 0.78 V, both pMOS have about
1.0 V of gate drive, and the pair flips only after the fast node has fallen
far enough for its pMOS to beat the cross device.

Fix: not found. The buffer must time both edges from the same kind of event
(a symmetric ring edge, or a first stage whose two outputs both follow the
fast falls) and be judged on the ring's own edges at every corner before the
quad bench. `quad_error` stays pending with this fourth attempt.
