# Ring divider alone: the bench's drawn mode on the schematic

`python -m benches.ringdiv --drawn` measures ring_lock_drawn for the block's
own configuration, whose netlist holds only the ring divider. The bench adds
the bias cell, the phase buffers and the feedback divider from `cells/` (any
of them the netlist already defines is left out), the lanes' loads and the
monitor and tap stand-ins as in the loop bench, and the top's wire on
ph0 to ph270, tap_i, fb_pfd and ib_ring, read from `cells/pasquad.spice`. The
injection is the loop bench's, 0.8 V peak differential through 150 ohm a
side. The ring is trimmed by the logic's search at the corner, and both lock
edges are then bisected to 5 MHz at that code. The figure is the smaller
distance of the two edges from 3.0 GHz, negative when an edge lies on the
wrong side of it.

Until the layout exists, the mode runs on the schematic with the environment
that signoff would set, the netlist being the cell's own file:
SIGNOFF_NETLIST=cells/ringdiv.spice, SIGNOFF_HEADER a corner's header (as
`signoff sim` writes it, or `benches.blocks.header`), SIGNOFF_DIR a run
folder holding the project's `.spiceinit`, and SIGNOFF_CORNER, SIGNOFF_VDD
and SIGNOFF_TEMP.

Run so on the schematic (three ngspice runs at a time beside other benches):

| corner | trim code | lock (GHz) | lock_margin_mhz | CPU min |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 30 | 2.46375 to 3.22125 | 221.25 | 7.7 |
| ss, 85 C, 1.71 V | 12 | 2.56875 to 3.14625 | 146.25 | 7.6 |
| ff, -40 C, 1.89 V | 44 | 2.38125 to 3.3825 | 382.5 | 9.3 |

The top's wire makes the ring slower than in the loop bench's deck, so the
trim keeps a faster code (12 against 15 at ss). No run needed a restart from
reset or an extended free-running window. The extracted ring was not run.
