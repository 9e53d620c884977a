# Bench time

Every sign-off bench runs its independent ngspice runs side by side, one
thread a run, and each run holds one of the machine's cores from the lock
files of `pasquad/spice.py`, so that the benches of both configurations never
start more ngspice processes than there are cores. A bench's CPU is therefore
a budget like power: it decides how many benches CI can carry, and it does not
follow the machine's load the way a bench's wall time does.

## Budgets and bounds

Each bench prints `cpu_min`, its own CPU and that of every run it waited for.
`.ci/run` prints it for every run with the budget beside it
(`python -m pasquad.benchtime pasquad ringdiv`) and fails when a run printed
none, or is over its budget with no `cpu-BENCH` row in `signoff/pending`
(`cpu-ringdiv-ringdiv` for the drawn ring's own bench). Each `minutes` bound
in `signoff/*.toml` is wall time, at least twice the CPU budget and under
100 minutes, so that a bench that waits for cores on a loaded machine is not
stopped while a hung one is still caught within CI's 120 minutes.

| bench | CPU budget (min) | `minutes` |
|---|---|---|
| loop | 60 a corner | 99 |
| model | 12 a corner | 60 |
| ringdiv | 12 a corner | 60 |
| ringdiv, drawn ring alone (`signoff/ringdiv.toml`) | 8 a corner | 50 |
| vco | 5 a corner | 60 |
| quad | 2.5 a sample | 45 |
| logic | 2 | 10 |

The loop's bound cannot be both twice its budget (120) and under 100, so it
is 99. Its chain is planned within 65 minutes of wall time, and signoff
submits it first, because the locked limits name `model_agreement` before any
other row.

Runs waiting for a core are served in order of priority and then arrival
(`pasquad/spice.py`). The loop bench runs at priority 0
(`PASQUAD_PRIORITY=0` in its command) and every other bench at 1, so the
loop's chain, which sets CI's wall time, takes the next free core. Before the
queue, a bench with many runs in flight took every core that came free, and a
lone run of the vco bench waited up to 17 minutes.

## Measured

The clean-clone run of 680a0fd (`.ci/run`, the lock beside it, 8 cores) took
6469 s and 606 CPU minutes, with the CPU below a corner (quad a sample).

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 74.0 | 68.2 | 73.9 |
| model | 16.3 | 16.1 | 21.3 |
| ringdiv | 44.8 | 33.6 | 43.1 |
| ringdiv, drawn alone | 14.0 | 12.9 | 17.2 |
| quad | 4.7 to 6.1 | | |
| vco | not printed | | |

The clean-clone run of b6a65ce (`.ci/run`, the lock beside it, an empty
HOME, 8 cores) took 5053 s and 522.7 CPU minutes of benches, with SIGNOFF
OPEN for `signoff/pasquad.toml` (every failure pending, both faults caught)
and SIGNOFF PASS for `signoff/ringdiv.toml`.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| loop | 86.9 | 84.7 | 85.1 | 60 |
| model | 12.7 | 13.4 | 15.3 | 12 |
| ringdiv | 24.8 | 19.9 | 20.9 | 12 |
| ringdiv, drawn alone | 5.5 | 5.3 | 6.7 | 8 |
| vco | 14.6 | 13.3 | 13.9 | 5 |
| quad | 4.3 to 6.1 a sample, 98.1 for 20 | | | 2.5 a sample |
| logic | 1.5 | | | 2 |

The loop's chain now starts at once and runs ahead of the rest: its step runs
began 22 to 27 minutes into the run, and the bench ended about 80 minutes in.
The step run took 52.5 to 54.8 CPU minutes a corner against 40 to 43 in the
run of 680a0fd, where it ran alone on 3 of 8 cores for its last 38 minutes.
The deck's CPU a simulated ns rose from about 1.0 to 1.38 to 1.44 with the
machine loaded, so a bench's CPU is not independent of the load it runs
beside, and the loop's cut warm-ups are lost in the slower step. The other
benches read 10 to 20 % more CPU in CI than in their own runs on the same
commits, for the same reason.

## Merged fingers of the extracted ring

The extracted ring divider comes from Magic one finger a device: 340
transistors where the schematic has 134, most of them fingers of the trim
banks and the main pairs that share every node and every size. Where a corner
has no device mismatch (`MC_MM_SWITCH=0`), `spice.Corner` writes the netlist
that the decks include with each set of such identical lines once, with `m`
set to their count (`pasquad.spice.merge_parallel`, `cells.merged.spice` in
the run folder), which leaves 237. ngspice evaluates the model once and
multiplies its currents and charges, so the solution is the same. Lines that
differ in any node or size stay apart, and the quad bench's samples, which
draw each finger's mismatch on its own, use signoff's netlist as it stands.

A scratch run of the tt step deck of the CI run of b6a65ce, cut to 60 ns and
run four decks at once on an otherwise idle machine, took 124.6 CPU seconds
as extracted and 105.2 with the fingers merged, with the same 9058 time
points and 33954 Newton iterations. Every saved node voltage was equal to the
last printed digit. The supply current differed by 5.8 uA (0.06 %) at its
worst point, in the first nanosecond, inside the solver's current tolerance,
and its mean over the run by 3 parts in 10^7.

The clean-clone run of 151fa87 (`.ci/run` with nothing beside the clone, an
empty HOME, 8 cores), the first with the merged fingers, took 3756 s and
395.3 CPU minutes of benches, with SIGNOFF OPEN for `signoff/pasquad.toml`
(27 of 38 rows met, every failure pending, both faults caught; the lock N/A,
since nothing was beside it) and SIGNOFF PASS for `signoff/ringdiv.toml`.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| loop | 64.5 | 63.3 | 66.4 | 60 |
| model | 9.0 | 9.0 | 11.9 | 12 |
| ringdiv | 16.7 | 13.8 | 14.5 | 12 |
| ringdiv, drawn alone | 3.8 | 3.7 | 4.3 | 8 |
| vco | 10.2 | 9.5 | 9.7 | 5 |
| quad | 3.8 to 4.8 a sample, 83.7 for 20 | | | 2.5 a sample |
| logic | 1.4 | | | 2 |

The loop's step run took 39.4 to 41.6 CPU minutes, against 52.5 to 54.8 in
the run of b6a65ce and 55.9 for the same run at tt alone on the machine an
hour before (`doc/notes/loop-bench-time.md`), so most of the loop's change
between the two CI runs is the machine's speed, not the merge.

Every row figure at tt and ss was the same as in the run of b6a65ce to its
last printed digit. At ff the ring's runs differed in the fourth or fifth
digit (code 64 at 755.188 MHz against 755.013, `ring_lock_low` 2.64328 GHz
against 2.64267, the ring's power 1.42486 mW against 1.42463): the merged
deck's solution agrees with the unmerged one only within the solver's
tolerances, and at ff one run took another Newton path. The fit's lock edge,
bisected to 120 MHz, then fell in the next bracket (2.70 GHz against 2.58),
so the injection lock's corner in the model moved from 615 to 520 MHz. With
it `lock_time` moved from 33.24 to 34.13 us, `lock_settle` from 6.5 to 8.8 ps,
`phase_margin` from 59.54 to 59.50 deg and `model_agreement` from 14.963 to
14.971 %, each still met.

The clean-clone run of 41e2790 with `../shared` beside it (an empty HOME)
took 4163 s and 426.6 CPU minutes of benches. `make test` passed with
SIGNOFF OPEN for `signoff/pasquad.toml`, SIGNOFF PASS for
`signoff/ringdiv.toml` and LOCK PASS for both, but `.ci/run` exited 1: the
model bench read 12.4 at ff, over its 12, after its row had been taken out of
`signoff/pending` (`doc/notes/model-bench-cpu-row.md`). The loop read 69.8,
65.7 and 72.1 and the model 10.0, 9.4 and 12.4 at tt, ss and ff.

The cuts of each bench are in its own document (`doc/model.md`,
`doc/ringdiv.md`, `doc/quad.md`, `doc/vco.md`, `doc/loop.md`).
