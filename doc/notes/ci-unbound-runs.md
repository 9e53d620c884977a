# CI over its 120 minutes with unbound ngspice runs

The CI run of a1437cb did not finish within its 7200 s, and the clean-clone
run of ea7141b, the same benches and decks, passed only 30 s inside them at
920.8 CPU minutes. In the runs of 5b37823, 4885c88 and ea7141b the benches'
CPU had risen to two to four times that of the runs of 151fa87 and 77606be
for the same decks (the vco bench 17.3 to 24.3 against 8.9 to 10.2), and the
loop's whole deck read 2.2 s of CPU a simulated ns or more against 0.6 to
1.4.

## Cause

The machine is a virtual one with 8 CPUs. Eight single-threaded ngspice runs
of a scratch deck, left to the kernel's scheduler, took 27 to 95 s each,
against 13 s alone and 11 to 16 s with each bound to its own CPU
(`doc/bench-time.md`). The kernel counts the lost time as the runs' CPU, so
the benches' `cpu_min` rose with it. `pasquad/spice.py` held a core slot for
each run but left the run free to move between CPUs.

## Fix

Each run is started by taskset on the CPU of the slot it holds
(`spice.processor`). Binding a run from the parent after it had started was
tried first in a scratch run and left one or two of eight runs stalled on
their CPUs for minutes, so the binding is made before ngspice starts. The
clean-clone run of 7b30e98 passed in 4223 s at 519.0 CPU minutes with every
figure unchanged.
