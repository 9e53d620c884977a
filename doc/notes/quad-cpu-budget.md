# Quadrature bench over its CPU budget

The plan allows the quadrature bench 2.5 CPU minutes a sample. In the
clean-clone CI run of 680a0fd it used 4.7 to 6.1 (103 for the 20 seeds), and
sample 1 of the bench before this change used 7.07 on the shared machine
(`signoff sim signoff/pasquad.toml quad --corner tt --samples 2`, ring
extracted, the rest schematic). Its runs were seven or eight trim trials of
58 ns at 20 ps steps, four VCO trials of 12 ns at 5.6 ps and one locked run of 56.7 ns
at 2 ps. Sample 1's decks, run again side by side as scratch runs, took 16.7
CPU seconds for a trim trial, 13.5 s for a VCO trial and 131 s for the locked
run, about 3 s of each for reading the deck and its operating point.

## Attempts

1. The locked run at 4 ps in place of 2 ps: 70 s in place of 131 s, with no
   spacing moved by more than 0.004 deg and no duty by more than 0.002 %
   (`doc/quad.md`). 5.6 ps (53 s) moved Qb→I by 0.024 deg and was not taken.
2. The trim search answers each step trial from the codes already run where
   the trim curve's order settles it, and runs the code that the curve puts at
   the threshold. Sample 1 needs codes 64, 27 and 26 where the logic's trials
   are 64, 32, 16, 24, 28, 26 and 27 with the final count of 27 and 26, and
   both searches keep code 26 and choose 27. On 3000 made-up trim curves, half
   with random steps out of order, the two searches chose the same code in
   every case, with four runs on average.
3. The VCO correction (`quad-vco-acceptance.md`) as first written ran a second
   locked run after every first one, 70 s more a sample. The chosen band's two
   trials are now read once the VCO has settled (30 ns in place of 12 ns, about
   14 s more for the pair), and the first locked run is usually the one read.

Tried and not kept: ngspice's device bypass moved the free-running ring by
+2.3 %, and trim trials at 40 ps moved it by −0.27 %, a quarter of a trim step,
which would move trim codes.

## Result

The bench now takes three to five trim runs, four VCO trials and one locked
run a sample. Over the 20 seeds at tt (`signoff sim signoff/pasquad.toml quad
--corner tt --samples 20` on aa25201, on the loaded shared machine) it used
4.00 to 5.52 CPU minutes a sample, 4.63 on average and 92.6 for the 20, still
over the plan's 2.5. Sample 1 went from 7.07 to 4.00 and sample 2 from 6.30 to
4.91 on the same machine. A sample spent 86 to 122 CPU seconds on its VCO
trials, most of it in the two settled trials, 57 to 122 s on its trim runs and
66 to 94 s on its locked run. The trim trials must run to their 48 to 58 ns
window at 20 ps steps to keep the code that the search chooses, and the
locked run to the end of its read window. Reading the ring settled
(`quad-trim-trial-wake.md`) would add about half again. The bench therefore
needs the key `cpu-quad` in `signoff/pending`.
