# Ring divider: the resized and drawn ring is not in the loop yet

The ring was resized for speed under real wiring (DR-24) and drawn, but
neither the resized cell nor its layout is in the product's cells. Both stay on
the branches `ring` (cell, floorplan, `benches.ringdiv --drawn`) and `layout`
(`layout/ringdiv.py`, `signoff/ringdiv.toml`, the layout fault), and the loop
still simulates the header-only ring of the schematic with its wire estimates.

Attempt 1 at the speed rows on the drawn ring, with its figures:

| step | run | result |
|---|---|---|
| resized stage (header 50/0.3, main pfets 6/0.15, bank 1.1x, stage 2 held in reset too) | `signoff sim signoff/pasquad.toml ringdiv --corner ss`, schematic with the floorplan's estimates (7 to 10 fF a phase node, the top's 3 fF in the bench) | every ring row met at ss (`ring_fast_far` 950 MHz, span 2.55, step 1.36 %) |
| the same cell at tt | the same bench at tt | the bench stops: a stage latches with both nodes low at -40 C, because the bench's 0.35 ns start pulse is shorter than the header gates' 2.7 ns settling |
| the same cell drawn (2 x 2 tiles, 88 x 93.5 um) | `signoff run signoff/ringdiv.toml --only drc,lvs,faults` | DRC clean (KLayout deck and Magic), LVS match, layout fault caught |
| the drawn ring extracted (capacitance only) | `signoff extract`; the ringdiv bench at ss on it | 21 to 23 fF of wiring a phase node, 20 fF a header top; code 0 at 636 MHz, `ring_fast_far` 705 MHz, span 2.17, step 1.71 %, lock 2.342 to 2.727 GHz: the ring cannot trim to 750 MHz at ss |

Cause: the drawn phase nodes carry about twice the floorplan's estimate
(`ringdiv-layout-phase-wiring.md`), and the sizing that meets 866 MHz at ss
with 12 fF a node already draws 1.52 mW at tt (`ringdiv-floorplan-speed.md`).
An extracted ring that cannot trim to 750 MHz at ss would fail the model, loop
and quadrature benches there, so the drawn ring was not given its layout key.

Next: cut the phase wiring at its largest parts (the 19 um route to the dummy
slot, the bank's gate strip, the shared poly over the drain channel), size the
stage against the extracted capacitance, and fix the start pulse so the ring
starts at -40 C.
