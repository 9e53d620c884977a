# Ringdiv bench stopped at its wall-time bound

In the clean-clone run of 1bfaacc the ringdiv bench's ss run was stopped at
its 60-minute bound before its held-code edges, and its tt run ended about two
minutes inside it at 46.9 CPU minutes. In the clean-clone run of 5b37823 its ff
run took 81.0 CPU minutes and ended 96 minutes into the sign-off, and the CI
run of 13260f6 did not finish within its 120 minutes.

Cause: every lock-edge search starts from the edge that the last runs at the
corner found, as a share of the trimmed ring's rate (`LOCK_HALF`, `HOLD_EDGE`
in `benches/ringdiv.py`, `LOCK_EDGES` in `pasquad/fit.py`). Those tables were
still those of the ring before its reset was changed (95200da). At ff the
trimmed ring's high edge had moved from +28.8 % to +12.6 % of its rate and the
held code's from +19.5 % to +6.6 %, so each search stepped out and bisected
from about 150 to 450 MHz away, one run after another. The ff run made 44
injected runs against 14 to 17 at tt and ss. The lock runs also wait for
cores behind the loop's long step and settling runs, and on that machine every
run took about twice the CPU of earlier CI runs (the vco bench's unchanged
runs 18.3 to 21.3 CPU minutes against 8.9 to 9.4).

Fix: the tables now hold the edges of the clean-clone run of 5b37823.
`signoff sim signoff/pasquad.toml ringdiv --corner ff` on 9ecc2f3 made 52 runs
(11 injected) in 55.4 CPU minutes and 13 minutes of wall time, with every
figure as before within the 5 MHz to which edges are searched (held high edge
3.0732 GHz against 3.0733). The fit's ring lock range at ff starts from 2.58
and 3.42 GHz, where it ended, in place of 2.64 and 3.89 GHz. The bench's bound
stays at 99 minutes, the loop's, which is at least twice its 12-minute budget
and under 100 (`doc/bench-time.md`). Its CPU stays over budget and listed
(`cpu-ringdiv`).
