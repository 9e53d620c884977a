# Ring divider layout: unequal phase nodes

The drawing of commit 10e27f6 gave the a nodes of stages 0 and 2 (ph0, ph90)
about 1.8 fF less wiring than their b nodes (ph180, ph270). A difference
between the two nodes of a stage skews the quadrature, so every phase node
should carry the same wiring within about 0.3 fF, and at most 11 fF on the
resized cell.

Cause: the a hop across the vertical channel runs between the two inverters
next to the channel, 7.8 um of metal 2, while the b hop ran from the b
inverter's drain to the far end of the next b inverter, 17.2 um of metal 2
along the vss rails and 3.5 um of metal 3. In stages 1 and 3 the b node also
climbs past the lower bank and the lower dummy load to the upper bank, about
3 um more than the a node's way to its bank.

Fix (commits a01e044 and 03907ed): the b node leaves from the a side's cross
gate, each b inverter takes its input at its inner end, and the b hop across
the vertical channel turns over the p rows, which leaves it 14.5 um long.
Stages 0 and 2 join their a node to the upper bank and their b node to the
lower one. That left the pairs 0.37 to 0.61 fF apart, so dead-end metal 2 runs
were added to every a track and to both nodes of stage 2, which has neither
holds nor dummy loads. On the resized cell the eight nodes now lie within
0.27 fF of each other, at 10.91 to 11.18 fF, but ph180 and ph135 stay 0.15 and
0.18 fF over 11 fF.

Every figure below is from `make layout` on a scratch copy holding the
resized cell of branch `ring` (commit 730653f), with the holds already folded
to the row's height (commit 9ccd101). DRC and LVS were run with `signoff run
signoff/ringdiv.toml --only drc,lvs`.

| attempt | ph0 | ph180 | ph225 | ph45 | ph90 | ph270 | ph315 | ph135 | DRC, LVS |
|---|---|---|---|---|---|---|---|---|---|
| holds folded, nothing else | 9.76 | 11.86 | 10.41 | 10.94 | 9.19 | 11.14 | 11.22 | 11.19 | pass |
| b hop from the cross gate to the inner input, along the vss rails | 9.77 | 11.67 | 10.44 | 10.99 | 9.20 | 10.96 | 11.03 | 11.21 | pass |
| the same, turning over the n rows | 10.15 | 12.07 | 10.60 | 11.00 | 9.54 | 11.31 | 11.16 | 11.19 | not run |
| the same, turning over the p rows, the b node's rise 0.7 um further from the vdd line | 9.84 | 11.39 | 10.43 | 11.02 | 9.29 | 10.62 | 10.80 | 11.22 | m3 spacing at the hop's short risers |
| the same, turning over the p rows, risers as wide as their vias | 9.84 | 11.43 | 10.43 | 10.99 | 9.29 | 10.65 | 10.80 | 11.20 | pass |
| and stages 0 and 2 with the banks swapped (kept) | 10.50 | 11.11 | 10.43 | 10.99 | 9.96 | 10.33 | 10.80 | 11.20 | pass |
| and the b track on metal 2 in the core | 10.50 | 11.12 | 10.43 | 11.00 | 9.96 | 10.40 | 10.80 | 11.21 | pass |
| and en to the hold on metal 3 | 10.55 | 11.16 | 10.43 | 11.00 | 9.96 | 10.33 | 10.80 | 11.21 | pass |
| and the hold's gate over a source column | 10.50 | 11.11 | 10.43 | 10.99 | 9.96 | 10.33 | 10.79 | 11.20 | poly spacing |
| and the dummy's wide inverter in two fingers, upper bank 1.3 um lower | 10.53 | 11.15 | 10.25 | 10.82 | 9.99 | 10.36 | 10.62 | 11.03 | li spacing, latch-up |
| the kept row with runs of 5.0, 4.5, 2.2 and 1.7 um on the a tracks, stages 0 and 2 at the a track's level | 11.01 | 11.25 | 10.77 | 10.99 | 10.17 | 10.38 | 10.93 | 11.20 | pass |
| the same, stages 0 and 2 running 0.7 um below the a track, clear of the b node's line (4.0 and 1.5 um) | 10.89 | 11.14 | 10.77 | 10.99 | 10.13 | 10.34 | 10.93 | 11.20 | pass |
| and the crossed hops turning at 0.75 um instead of 0.5 um | 10.89 | 11.14 | 10.77 | 10.99 | 10.14 | 10.34 | 10.89 | 11.18 | pass |
| and the b hops across the vertical channel on metal 3, enb lifted clear | 10.77 | 11.20 | 10.74 | 10.94 | 10.07 | 10.37 | 10.84 | 11.15 | pass |
| runs of 4.5, 6.3, 8.5 and 2.5 um on the a tracks and 8.7 um on ph270, metal 2 hops (kept) | 10.93 | 11.15 | 10.91 | 10.99 | 10.96 | 10.98 | 10.95 | 11.18 | pass |

Only the two kept rows are in the drawing. The rise moved away from the vdd line,
the metal 2 track, the metal 3 enable and the moved gate changed no node by
more than 0.07 fF. The folded dummy load lowered the b nodes of stages 1 and
3 by about 0.17 fF, but its upper vss rail came within 0.17 um of the bank's
lowest li rail and the wider slot moved the banks' far ends more than 15 um
from a p tap, so it was left out. The metal 3 hop lightened ph0 but not ph180,
and was left out too. What keeps ph180 and ph135 over 11 fF is the holds'
wiring in stage 0 and the stacked banks' climb of every b node, which the runs
match on the other nodes instead of removing.
