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

## Attempt 2 (branch drawn)

The branches `ring` and `layout` were merged, and the layout's dummy loads were
redrawn at the phase buffers' repaired sizes with their cross-tied pair. DRC
and LVS are clean and the layout fault is caught
(`signoff run signoff/ringdiv.toml --only drc,lvs,faults`). The phase nodes
carry 21.2 to 22.9 fF of wiring and the top nodes 19.7 to 20.3 fF, as in
attempt 1. The layout key is not in `signoff/pasquad.toml`, because the
extracted ring still cannot trim to 750 MHz at ss.

Every figure below but the last row's is from scratch runs of the ringdiv
bench's free-running
deck (`RingBench.free_running`, drawn mode, code 0 unless stated) on the
extracted ring, one ngspice thread a run, five at once. A grid is tt, ss and ff
at -40 and 85 C, 1.71 and 1.89 V, codes 0 and 127 (24 runs, about 6 CPU
minutes). The variants marked "edited" were made by editing the extracted
netlist, so their added devices carry no wiring of their own.

| step | figures | CPU min |
|---|---|---|
| merged ring, extracted (grid) | code 0 at ss: 624 MHz at 85 C, 1.71 V; 691 MHz at -40 C, 1.89 V (at least 866); latched at ss, -40 C, 1.71 V, code 0; code 127 at ss 288 to 296 MHz; ff code 0 867 to 941 MHz; the other 23 runs oscillate | 6.2 |
| stronger headers (diode 2.0, 1.6, 1.3 um against 2.5, edited) | code 0 at ss, -40 C, 1.89 V: 752, 801, 834 MHz; at ss, -40 C, 1.71 V: 654, 679, 699 MHz; with the 1.6 and 1.3 um diodes the ring latches at ss, 85 C, 1.71 V | 2.8 |
| phase wiring halved (edited) | code 0 at ss: 787 MHz at 85 C, 1.71 V; 880 MHz at -40 C, 1.89 V; code 127 336 MHz at 85 C, 1.71 V (span 2.34, at least 2.5); still latched at ss, -40 C, 1.71 V | 1.6 |
| phase wiring and top nodes halved (edited) | 782 and 870 MHz, code 127 332 MHz, latched at the same condition | 1.1 |
| top nodes at a quarter (edited) | 647 and 715 MHz | 1.0 |
| the block-alone row on the merged extraction (`signoff sim signoff/ringdiv.toml ringdiv --corner ss`) | trimmed to code 0, lock 2.245 to 2.678 GHz, `ring_lock_drawn` -321.8 MHz (at least 70) | 13.4 |

Cause: code 0 follows the phase nodes' wiring far more than the headers'
current. Nearly doubling the current (the 1.3 um diode) raised code 0 at the
far extreme of ss by 21 %, still 32 MHz short, with the headers' current
scaled about 1.9 times by the diode ratio (the power was not read), and made
the common-mode state easier to reach. About 11 fF of wiring on each phase
node meets code 0 at the far extreme of ss and
the 787.5 MHz trim target at 85 C, 1.71 V, and the bank must then be widened
for the span. The slow-cold crossing (ss, -40 C, 1.71 V) latches in every
variant, so its speed was not read.

Of each phase node's 22 fF, about 8.7 fF is to vss, 3.7 fF to the other node
of its stage (which switches the other way, so it counts about twice) and
3.4 fF to the stage's top node. Moving the b side's route to the dummy slot
from 1.2 to 2.4 um beside the a side's cut the coupling between the two nodes
to 2.9 to 3.1 fF, about 1 fF of the switched load, and reordering the dummy
slot's tracks changed nothing (extractions only, not kept).

Next: a layout in which each phase node carries no more than about 11 fF, the
route to the dummy slot and the bank's strip being the first parts to shorten,
then the bank resized for the span, and a start that does not depend on the
operating point (`ringdiv-common-mode-latch.md`). Neither fits this attempt.
