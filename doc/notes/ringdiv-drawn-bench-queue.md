# Drawn ring's bench stopped behind the core queue

In the clean-clone run of 4885c88 the drawn ring's own bench
(`signoff/ringdiv.toml`, `benches.ringdiv --drawn`) was stopped at its
50-minute bound at all three corners with only its trim code found, and
`ring_lock_drawn` gave no value. It needs eleven short runs a corner, 8.9 to
10.4 CPU minutes in the clean-clone run of 5b37823, where it ended 44 minutes
in.

Cause: every bench's runs wait for one of the 8 cores in one queue, served by
priority and then arrival (`pasquad/spice.py`). The drawn bench ran at the
default priority, so each of its trim steps and edge runs queued behind the
hundreds of runs that the ringdiv, vco, model and quad benches had already
asked for, on a machine that gave less than half the work a CPU minute of
earlier CI runs.

Fix: the bench's command sets `PASQUAD_PRIORITY=0`, as the loop bench's does,
so its runs take the next free core. This has not yet been run in CI.
