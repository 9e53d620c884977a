# Whole-deck run stuck in ngspice's transient operating point

In `signoff sim signoff/pasquad.toml loop --corner ff` (schematic), the third
pump-off run of the whole transistor deck had not started its transient after
22 minutes, where the first two had finished in 5 and 7. Its deck differed
from the second only in the preset vctrl (1.04428 V against 1.04129 V). The
log showed why: Newton, gmin stepping and source stepping all failed on the
operating point, and ngspice fell back on its transient operating point,
whose default (`optran 1 1 1 100n 10u 0`) runs a 10 us pseudo-transient: with
the VCO and the ring oscillating inside it, that takes hours. Every
whole-deck log at tt, ss and ff shows gmin stepping failing, so the operating
point had been one step from this at every corner.

First fix, not enough: a short fallback (`optran 1 1 1 50p 4n 0`, now in
`pasquad/spice.py` for every deck with the VCO or the ring) ran the stuck deck
in 14 s, but the pseudo-transient ignores `.ic`: the filter started at
0.54 V instead of 1.044 V, the VCO ran at 2.933 GHz, and the warm-up's next
correction went the wrong way ("VCO still at 2.945223 GHz after 4 pump-off
runs").

Short decks (two time steps) at ff showed that convergence hangs on the
preset itself and not on one block: at 1.03 and 1.05 V it converged, at
1.04428 V it failed, and neither changing the start-up kick, nor disabling
the VCO and the ring during the operating point, nor gmin or iteration
limits made it converge everywhere. A 1e12 ohm shunt on every node (1 pA/V,
8 nV on C1 over a run) made 1.04428 V converge, and presetting C1 alone (R1
and R3 carry it to the other filter nodes in DC) made 1.05 V converge.

Fix: `spice.run` now fails a deck with `.ic` presets whose operating point came
from the transient fallback, so a lost preset can never pass silently. The
loop bench first runs each whole deck for two time steps, trying in turn the
ways of starting listed in `benches/loop.py` (START: the kick, the filter
preset at three nodes or at C1, the shunt or none), and runs the first that
converges with its presets held; the ten-cycle run reuses the warm-up's way,
as their decks differ only after t = 0. The bench prints which way it used
(`start_way`, 0 for the plain deck). Runs whose operating point converged
before are unchanged.
