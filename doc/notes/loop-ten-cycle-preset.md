# Ten-cycle count used up by the preset's own correction

The ten reference cycles on transistors start in lock with the feedback edge
displaced from its settled place, so that the pump's net charge has a sign to
judge. With the displacement at 20 ps, `signoff sim signoff/pasquad.toml loop
--corner tt` (schematic) printed `tran_ratio = 32.0088` against the row's
31.99-32.01. The phase errors of that run show why: after the pump turned on
the error went from +20 ps through zero to about -10 ps within the ten
cycles, as a type-II loop of about 2.5 MHz bandwidth at 93.75 MHz corrects
about a sixth of its error a cycle and overshoots. The feedback edge moved
about 30 ps, 0.09 VCO cycles of the 0.1 that the row allows over ten cycles;
the count was right, but the margin was the preset's.

Fix: the displacement is now 10 ps, still a clear error for the sign (about
40 fC of net charge expected against 83 fC at 20 ps) and inside the 50 ps
lock window, so the run still starts in lock. The warm-up's 0.15 MHz
tolerance adds at most 5 ps over the ten cycles.

The settled place is now the whole deck's own lock point, read on the deck
itself rather than taken from the settling run's static offset
(`loop-ff-correction-sign.md`, attempt 2).
