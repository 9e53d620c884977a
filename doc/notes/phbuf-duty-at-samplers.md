# Phase buffer: duty at the samplers

Locked at 3.0 GHz with no mismatch, the duty at the sampler pins was 44.6 %
at tt, 44.7 % at ss and 44.5 % at ff against 50 ± 3 %, while the differential
crossing of ph0 and ph180 sat at 49.97 %. Each ring stage's only pull-up is its
header, so every phase node rises slower than it falls (340 ps against 135 ps
10-90 % at tt), and each buffer sliced its node alone at its first stage's
threshold. The slow rise crossed the threshold late and the fast fall early,
so every output was high for too short a time.

## Fix

Each buffer's first stage is tied to the first stage of its complement's
buffer (I with Ib, Q with Qb) through a minimum nMOS (xpair) whose gate is the
partner's first-stage node. The first node of I falls slowly while ph0 rises
slowly, but ph180 falls fast at the same moment, so the partner's first node
rises fast and xpair pulls the first node of I down with it. Each output edge
then follows the fast fall of one of the two ring nodes, and the two falls are
exactly half a period apart when the pair is matched. The buffer has two more
ports for this, `first` (its own first-stage node) and `partner` (the
complement's), and each ring node still drives one buffer input.

The pair's pull-down fights the first stage's pMOS while it is still on, and
that crowbar current raised the first stage's power from 20 to 37 µW at tt.
To keep each buffer within 0.6 mW at tt, the second stage was cut from 4/1.5
to 2.6/1.0 µm and the first stage's devices were lengthened (pMOS 1.2/0.19,
nMOS 0.42/0.22 µm), which weakens the pMOS that the pair fights and the nMOS
that would otherwise set the first node's fall. The first stage keeps the
first cut's gate area on the ring node (0.32 µm²). A first try that cut it to
0.9/0.42 µm at minimum length (0.20 µm²) met the duty and the power but
raised the ring's largest trim step at tt from 1.47 to 1.51 % (ringdiv bench,
limit 1.5 %), because the trim's switched capacitance is then a larger share
of the node's. The dummy buffer inputs on ring stages 1 and 3 follow, with
their own pair between the two dummies of each stage, so every ring node
still carries the same load.

## Attempts

Scratch runs of the ring locked at 3.0 GHz with the four buffers and the
lanes' loads, as the ringdiv bench's budget run builds it (schematic, tt,
trim code 31, about 0.33 CPU minutes each). The first stages are 1.5/0.6 µm
and the second 4/1.5 µm, all at L = 0.15 µm, unless the row says otherwise.
The rows from the first 0.9/0.45 µm stage on include the 2 fF wire estimate
on each first-stage link, and the rows with long first stages have the ring's
dummies sized to match. The trim steps come from scratch decks of the ringdiv
bench's 26 free-running codes (3 CPU minutes each set), which give 1.5105 %
for the 0.9/0.42 µm stage, as the bench itself did.

| pair (pMOS/nMOS µm), stage changes | duty at I's pins (%) | power a buffer (mW) |
|---|---|---|
| none (the earlier buffer) | 44.58 | 0.591 |
| inverters 0.42/0.42 | 48.66 | 0.610 |
| inverters 0.84/0.42 | 48.55 | 0.614 |
| inverters 1.0/0.5 | 48.89 | 0.619 |
| inverters 1.5/0.6 | 49.20 | 0.629 |
| nMOS 0.42 | 48.77 | 0.607 |
| nMOS 0.42, L 0.3 µm | 48.10 | 0.606 |
| nMOS 0.6 | 49.57 | 0.613 |
| nMOS 0.8 | 50.28 | 0.619 |
| nMOS 1.0 | 50.75 | 0.623 |
| nMOS 0.42, first 0.9/0.45, second 3/1.2 | 50.32 | 0.602 |
| nMOS 0.42, first 0.9/0.42, second 2.6/1.0 (trim step 1.51 %) | 50.34 | 0.599 |
| nMOS 0.42, first W/L 0.9/0.25 and 0.42/0.22, second 2.6/1.0 | 54.66 | 0.593 |
| nMOS 0.42, first W/L 1.4/0.15 and 0.42/0.25, second 2.6/1.0 | 48.04 | 0.604 |
| nMOS 0.42, first W/L 1.2/0.18 and 0.42/0.22, second 2.6/1.0 | 49.66 | 0.600 |
| nMOS 0.42, first W/L 1.1/0.2 and 0.42/0.22, second 2.6/1.0 | 50.95 | 0.597 |
| nMOS 0.42, first W/L 1.2/0.19 and 0.42/0.22, second 2.6/1.0 (drawn) | 50.05 | 0.599 |

The pMOS half of an inverter pair holds the first node high until the
complement flips, which delays the output's rise and lowers the duty, and it
adds crowbar, so only the nMOS is kept. A longer pair device fights for
longer at a lower current and costs the same power for less correction.
Beyond 0.8 µm the pair delays the first node's rise enough to push the duty
past 50 %.

## Cost

The smaller second stage slows the last stage's gate, so the rise at the
samplers at ss grows from 86.1 to 86.9 ps (budget 80 ps, missed before), and
the power at ff from 0.646 to 0.661 mW (0.6 mW, set at tt, missed before).
Both come from the same scratch runs at ss and ff with the drawn sizes
(`doc/phbuf.md`). The trade-off between the rise at ss and the power is the
one in `doc/notes/phbuf-edge-and-power.md`, and the pair moves it by about
15 µW.
