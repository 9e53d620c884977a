# Ring divider layout: faults with the resized stage

The working copy of the resized stage on branch `ring` (header 49 um, main
pfets 6 um, cross pair 0.8 and 0.42 um, five holds) was drawn into a scratch
copy of the cell to see whether the script follows a resizing without edits,
and later its commit 730653f (the same sizes with two holds of 2 and 4 um).
It did not at first, and each fault below was found by `make layout` or
`signoff run signoff/ringdiv.toml --only drc,lvs`.

| fault | cause | fix |
|---|---|---|
| ph180 and ph270 shorted | three main fingers left a drain at the outer end of the b inverter, where its input's gate contact sits | the main pairs always have an even number of fingers |
| en and ph180 shorted | the 2 um b hold was taller than the p row, so its gate contact at the gap's level landed on its own diffusion | the rows were made as tall as the tallest hold, since replaced by folding the hold (below) |
| dummy loads' rails 0.08 um from the core's | the dummy's vss rail followed the a track's level, which moves with the core's n row | the dummy's vss rail lies on the core's and the a track jogs to the dummy's input |
| dummy vdd lines across the a bank's tracks | the line to the bus left at the dummy's own vdd rail | the line runs above the bank and the b bank sits above it |
| 20 header fingers, 12 um wide | the header's fingers were at most 2.5 um whatever the header's width | as many fingers as fit over the core, at most 5 um each |
| phase nodes at 11.26 to 14.18 fF, 1.5 to 2.8 fF over the earlier copy | the reset holds were strengthened to 2 um (nfet) and 4 um (pfet), and the rows, as tall as the tallest hold, grew to 2 and 4 um in every tile | each hold is folded into fingers no taller than its row, and both hold slots of every tile are as wide as the widest folded hold |
| metal 1 notch beside a header strap on the vdd rail | the folded b hold moved its supply via next to a header strap, and the via's 0.32 um metal 1 pad stuck out of the 0.30 um rail | the supply via's pads are drawn flat, inside the rail |
| a main finger in each tile reached vss only through the substrate | with the header wider than the core, the vss rail's extension to the bus began beyond the end of the core's rail | the extension runs the whole rail |

With these fixes the working copy passed DRC and LVS with its phase nodes at
9.15 to 11.35 fF. Commit 730653f passes both too, and the current cell still
does. On commit 730653f the phase nodes carry 10.91 to 11.18 fF after the node balancing
(`doc/ringdiv.md`, Layout, and `doc/notes/ringdiv-layout-node-balance.md`).
