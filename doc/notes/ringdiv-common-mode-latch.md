# Ring latched in its common-mode state

With a header of 24 um or more, or a diode biased deep into inversion, the ring
stopped at power-up with a and b of each stage equal and alternate stages high
and low. Four inverting stages make an even loop for the common mode, and a
cross-coupled pair of 0.3 of the main pair cannot outvote the main inverters, so
that state is stable whenever a stage's pull-up can hold both outputs high
against both cross-coupled nfets. A start from a symmetric operating point
(every deck's DC solution) lands in it.

Two changes remove it. The shared header of each stage is a current source of
112 uA, with only two 0.65 um fully-on pfets beside it, so a stage cannot hold
both outputs high against its cross-coupled nfets. While en is low the ring's
bias diode is lifted to vdd and stage 0 is held with ph0 low and ph180 high, a
differential state, so the ring leaves reset oscillating. The bench starts
every run from that reset.

A start-up from a 0 V supply ramp (20 ns, with the bias cell and the phase
buffers, code 0) oscillated at tt, ss, ff and at ss cold and ff hot, both with
en tied to the supply and with en raised 200 ns later. This run is not part of
the ringdiv bench.

## On the extracted ring (branch drawn)

On the merged, extracted ring the state depends on the operating point that
each deck solves, so a grid of free-running decks (tt, ss and ff at -40 and
85 C, 1.71 and 1.89 V, codes 0 and 127) finds it at a few conditions, and every
change to the cell moves them. Four constructions were tried on that grid
(scratch, drawn mode of the ringdiv bench). None removed the state everywhere,
so the cell was not changed.

| construction | latched runs of 24 | code 0 at tt, -40 C, 1.89 V | CPU min |
|---|---|---|---|
| none (the merged cell) | 1: ss, -40 C, 1.71 V, code 0 | 793 MHz | 6.2 |
| splitter: two 0.42/0.15 nfets gated by the opposite outputs on a shared tail, 0.42/1 tail to vss (drawn under the header, its gates on 13 um metal 2 tracks) | 3: tt at 1.71 V, -40 C code 0 and 85 C codes 0 and 127 | 685 MHz | 6.5 |
| the same splitter, 0.42/0.15 tail (drawn) | 2: tt, 85 C, 1.71 V, codes 0 and 127 | 668 MHz | 6.3 |
| splitter on a 0.84/0.15 tail (edited) | 1: tt, 85 C, 1.71 V, code 127 | 732 MHz | 6.1 |
| splitter of 0.84/0.15 nfets on a 0.84/0.15 tail (edited) | 1: tt, 85 C, 1.71 V, code 0 | 678 MHz | 5.7 |
| holds three times wider (3/0.15 nfets, 6/0.15 pfets, edited) | 4: tt -40 C 1.71 V code 127, tt 85 C 1.89 V code 0, ff 1.89 V codes 0 at both temperatures | 788 MHz | 6.2 |

The drawn splitter added about 5 fF of wiring to every phase node (26.2 to
27.8 fF), which cost 12 % of code 0 at ss, 85 C, 1.71 V (551 MHz). Every splitter
runs at ss, -40 C, 1.71 V, where the merged cell latches, but the state comes
back where the header is strong (tt, 85 C, 1.71 V): there the operating
point holds stages 0 and 2 with both outputs near 1.37 V, and a splitter weaker
than the header's saturation current cannot pull them apart. Lifting the four
header gates to vdd while en is low (a 2/0.15 pfet on each gate, edited) made
the reset reach a differential state, but the gates then recover through their
19 kohm, so code 0 at ss, -40 C, 1.71 V was read at 413 MHz in the window and
two of four conditions still failed (1.2 CPU min).

The holds lose their fights in the 0.35 ns reset. On the merged cell at ss,
-40 C, 1.71 V the 2/0.15 pfet brought ph180 only to 0.27 V against the main
nfet below it, and with holds three times wider at ff, -40 C, 1.89 V ph0
stayed at 0.99 V against the header. With static holds, the ring's odd
differential parity leaves at least one hold fighting a driven node, so one
of them must win against a main nfet or a header.

Fix: not made. The state must be excluded without fighting the header, for
example by a start that holds the headers off until the bias has settled and
releases them with every stage differential, or by a bench and product reset
as long as the header gates need.

## Attempt 3: a held snapshot of the ring

The cell was resized for the layout's wire targets (`ringdiv-layout-targets.md`),
and two reset constructions were tried on a grid of free-running runs (tt, ss
and ff at -40 and 85 C, 1.71 and 1.89 V, codes 0 and 127, schematic), each run
from the bench's deck (operating point with en high, then a 0.35 ns en pulse),
from its reset deck (operating point with en low) and with en high throughout.

| construction | bench's deck | reset deck | en high throughout |
|---|---|---|---|
| a 2/0.15 pfet lifting each header gate while en is low, and holds on five nodes (1 um nfets, 2 um pfets), on the lost resizing's stage | code 0 reads 420 to 730 MHz against 850 to 1260 MHz from reset, code 127 at tt and ss gives too few edges in the window | 24 oscillate | 3 stay in the state |
| the same holds without the gate pfets | 24 oscillate | 24 oscillate | 4 stay in the state |
| holds on five nodes (ph0 and ph315 low, ph180, ph225 and ph270 high, 0.42 and 0.84 um), on the kept stage | 24 oscillate | 22 oscillate: ss at 85 C, code 0, both supplies, end in the state | 6 stay in the state |
| the kept cell: the two holds of stage 0 at 2 and 4 um, a minimum xdisable | 24 oscillate | 24 oscillate | 7 stay in the state |

Lifting the header gates stops the stages at once, but the gates then return
only as fast as ib_ring discharges them: four gates of about 180 fF each,
moved by about 1 V, on 14 to 20 uA, which takes 20 to 30 ns.

The five holds failed on the kept stage for a reason that holds for every snapshot. With the
headers off, a stage whose two inputs are both low ties its two outputs
together through its main pfets and the floating top node, so holding them
apart is a fight between two holds through two 6 um pfets (at ss, 85 C,
1.71 V, ph0 sat at 0.16 V and ph180 at 1.32 V in reset). Once released, such a
stage equalises its outputs while the headers are still weak, and the ring
falls into the state. A stage whose two inputs differ must match them, and a
stage whose outputs are equal makes the next stage's outputs equal too. Four
stages with the cross-over have odd differential parity, so every differential
snapshot with the headers off makes one hold fight a main nfet or the other
hold through the main pfets.

Fix: not made. The three added holds were withdrawn before they were drawn:
wider ones, which started every reset run on the earlier stage, cost about 3 %
of code 0 at slow-cold (839 against 863 MHz), and the kept stage has no such
margin. A start that holds the ring until the headers carry their current (a
release delayed past the bias's recovery, or a bias that en does not disturb)
would need its own timing element. With en high throughout and no pulse, the
operating point itself is in the state at 7 of 24 conditions, so the cell
needs its reset.
## Later

The reset was changed after these attempts: en no longer lifts the bias, and
ph315 is held low beside ph0, so the holds fight only their headers
(`ringdiv-logic-start-latch.md`).
