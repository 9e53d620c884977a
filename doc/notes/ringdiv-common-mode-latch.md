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
