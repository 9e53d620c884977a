# Ring divider layout: phase-node wiring

The first drawing of the ring divider stacked the four stages in one column,
each stage with its trim bank below its core, and carried the eight phase
nodes on metal 3 buses that ran the full height of the stack. A stack cannot
give the crossed return from stage 3 to stage 0 the same length as the other
hops unless every bus spans all four stages, so every phase node carried about
105 um of bus and three 27 um metal 2 tracks at 0.5 um pitch. DRC and LVS were
clean, but the extraction gave 54 to 60 fF of wiring on each phase node
against the schematic's 6 fF estimate, 21 fF of it between the two nodes of a
stage (`signoff extract signoff/ringdiv.toml ringdiv`, commit 9b7b820).

Moving each stage's trim bank beside its core, putting the pairs on shared
poly and ordering the buses by phase shortened the stack to 75 um and brought
the nodes to 35 to 38 fF (commit d5fe5dd). The buses were still the largest
part, at about 0.18 fF/um with their neighbours.

Cause: a one-dimensional stack makes every phase node as long as the stack.

Fix: the 2 x 2 floorplan of mirrored stage tiles, with the pairs of all four
stages at the block centre. Each node now crosses between two tiles on a jog
beside the centre line, and the hops are padded to one length. The extraction
gives 19 to 21 fF on each phase node (commit 18ef552), of which the metal 3
route to the dummy slot (19 um), the bank's gate strip and the gate and drain
tracks are the largest parts. The ring team's floorplan estimated 7 fF on the
stage 0 and 2 outputs and 10 fF on the stage 1 and 3 outputs, so the drawn
ring still carries about twice the wiring its sizing assumed.

The ringdiv bench at ss on the first 2 x 2 drawing (commit b44b9bb, 17.5 to
22 fF on the phase nodes, the cell's sizes before the ring was resized for the
floorplan) trimmed to code 0 at -24.5 %: code 0 ran at 566 MHz and 617 MHz at
the far condition (at least 866), the span was 2.07 (at least 2.5) and the
ring locked from 1.99 to 2.41 GHz, 1.96 to 2.30 GHz with the code held
(`signoff sim signoff/pasquad.toml ringdiv --corner ss`, 27.9 minutes, 35.8 CPU
minutes). The trim step (1.04 %) and the overlap (5.7 %) were met. The ring
must be sized for the drawn wiring, or the wiring cut further, before the
loop can lock at 3 GHz on the extracted ring.

At the final sizing (ring commit 5547435, layout commit 4ed98bf) the phase
nodes carry 21.2 to 22.9 fF and the header's top node about 20 fF. The
ringdiv bench at ss on that extraction trimmed to code 0 at -15.1 %: code 0 ran
at 636 MHz and at 705 MHz at the far condition (at least 866), the span was
2.17 (at least 2.5), the largest step 1.71 % (at most 1.5), and the ring locked
from 2.34 to 2.73 GHz, 2.48 to 2.71 GHz with the code held. The overlap
(4.8 %) and the low edges were met; the ring drew 1.25 mW
(`signoff sim signoff/pasquad.toml ringdiv --corner ss`, 13.4 minutes, 41.7 CPU
minutes).

## Redrawn

The block was drawn again (`layout/ringdiv.py`, layout commit 1d17ffc) with
the three largest parts cut. Each node's trim bank sits beside its node's
track instead of behind a 19 um metal 3 route, its poly bar is 0.17 um instead
of 0.33 um, the poly joining the main fingers runs in the gap between the rows, clear of the drains, the a and b tracks run at two
levels on metal 2 and the b node's path to its bank stays on metal 1 in the p
row, and the top node is an li rail between the p sources and the header's
drains. The extraction gives 8.12 to 10.75 fF on the phase nodes, 0.73 to
0.95 fF of it to the other node of the stage and 0.53 to 0.66 fF to the top
node, and 3.67 to 3.84 fF on the top nodes. The a nodes of stages 0 and 2
were then about 1.8 fF under their b nodes. The nodes have since been
evened to within 0.27 fF of each other on the resized cell
(`doc/notes/ringdiv-layout-node-balance.md`, `doc/ringdiv.md`, Layout). No
bench has been run on this extraction yet.
