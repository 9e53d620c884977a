# Bench time-outs under a shared machine

In the clean-clone CI run of c426a3b the ringdiv bench at tt and at ff was
stopped by its 60-minute time-out (`minutes = 60` in `signoff/pasquad.toml`),
after 55 and 18 minutes of printed figures, while the bench at ss finished in
49 minutes with 47.6 CPU minutes. The ring divider's own configuration, run
beside it, took 44 to 56 minutes of wall time for 17.5 to 23.4 CPU minutes a
corner.

## Cause

Both configurations start their benches at once, and every ngspice run takes
one of the machine's eight cores from the pool in `pasquad/spice.py` before
it starts. With the loop, quadrature and ring benches all waiting on that
pool, a bench's wall time comes to about its CPU time or twice it, not its
CPU time over its own parallel runs. The ringdiv bench takes 31 to 48 CPU
minutes a corner on the extraction, and the quadrature bench now takes 7 to
8 CPU minutes a sample (5 in the CI run of 278bae1), so a 60-minute bound held
only while the machine was lightly loaded.

## Fix

The time-outs are wall-clock bounds set from CPU time with room for the
wait: loop 115, ringdiv 115, vco and model 100, quad 45 a sample, and the
ring divider's own bench 100. The rows, corners and seeds are unchanged, and
the time-outs still stop a bench that hangs. The CI run's wall time stays
over the 100 minutes that the ring divider's layout work was bounded by
until the ringdiv and loop benches take less CPU.

## Later

Bounds set from one run's wall time trip once more benches share the cores,
because a bench's wall time follows the load (the ringdiv bench took 21 to 42
minutes across corners in the run of 680a0fd). The bounds now follow each
bench's CPU budget instead, at least twice it and under 100 minutes
(`doc/bench-time.md`), and the benches were cut to those budgets.
