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
| ringdiv | 12 a corner | 99 |
| ringdiv, drawn ring alone (`signoff/ringdiv.toml`) | 8 a corner | 50 |
| vco | 5 a corner | 60 |
| quad | 2.5 a sample | 45 |
| logic | 2 | 10 |

The loop's bound cannot be both twice its budget (120) and under 100, so it
is 99. Its 2.18 µs step run starts at once from the corner's last lock point
(`doc/loop.md`) and sets the bench's wall time, and signoff submits the bench
first, because the locked limits name `model_agreement` before any other row.

The ringdiv bench has the same bound of 99 minutes, because its lock runs
wait for cores behind the loop's long runs. In the clean-clone run of 1bfaacc,
stopped there, its ss run was stopped at 60 minutes before its held-code
edges, and its tt run ended about two minutes inside that bound at 46.9 CPU
minutes.

Runs waiting for a core are served in order of priority and then arrival
(`pasquad/spice.py`). The loop bench runs at priority 0
(`PASQUAD_PRIORITY=0` in its command) and every other bench at 1, so the
loop's runs, which set CI's wall time, take the next free core. The drawn
ring's own bench in `signoff/ringdiv.toml` also runs at priority 0: in the
clean-clone run of 4885c88 its eleven runs a corner waited behind the other
benches' queue and it was stopped at its 50-minute bound with only its trim
found, although it needs about 9 CPU minutes a corner. Before the
queue, a bench with many runs in flight took every core that came free, and a
lone run of the vco bench waited up to 17 minutes.

## Runs bound to CPUs

Each ngspice run is bound by taskset to the CPU of the core slot it holds
before ngspice starts (`spice.processor`). On the 8-CPU virtual machine that
CI and development share, the kernel's scheduler alone gives eight
single-threaded runs far less than eight CPUs' work. A scratch deck (an
eleven-stage inverter ring on the kit's typical models, 60 ns at 1 ps steps)
took 13 s alone and, with eight copies at once, the following wall time each.

| eight copies at once | wall time each (s) |
|---|---|
| started from a shell, unbound (two sittings, the first beside a pip install and the ring's extraction) | 65 to 95 |
| started from threads as `spice.run` started them, unbound | 27 to 38 |
| bound by taskset, from a shell (two sittings) or from threads | 11 to 16 |
| bound in the child before ngspice starts | 15.3 to 16.1 |
| bound by the parent after ngspice had started (two sittings) | 12 to 15, and one or two ran on for minutes |

A run bound after it had started stayed slow on its CPU until it was moved to
another, where it ended within seconds, so the binding is made ahead of
ngspice. The kernel counts the unbound runs' lost time as their CPU, which is
why the benches' `cpu_min` rose by two to four times on this machine between
CI runs of the same decks (below) while its other load did not change.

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

The clean-clone run of 5b37823 (`.ci/run`, the lock beside it, an empty HOME,
8 cores) ran on a machine that gave about half the work a CPU minute: the vco
bench's runs, whose figures came out the same to every digit, took 21.3, 18.3
and 20.2 CPU minutes at tt, ss and ff against 9.4, 8.9 and 9.1 in the CI run
of 77606be. `signoff/ringdiv.toml` ended in SIGNOFF PASS, with the drawn ring's
own bench at 8.9, 9.1 and 10.4 (budget 8), and the ringdiv bench took 49.6,
45.7 and 81.0 at tt, ss and ff, the model bench 21.6 and 20.9 at tt and ss, and the quad
bench 11.0 to 12.1 in its first three samples. The run was still going when
it was last read, 85 minutes in: the loop's step runs had begun 36 to 44
minutes in and had not ended, and neither its verdict for
`signoff/pasquad.toml` nor its CPU check was seen. The drawn ring's bench was
over its budget there with no pending row for it, and a `cpu-ringdiv-ringdiv`
row was then listed until the run of 7b30e98 below.

The CI run of 13260f6 did not finish within its 120 minutes. Its log was not
kept beyond the start of the sign-off, so which bench was still running is not
known. On this machine the same day the logic bench, whose logic, plant and
bench had not changed, took 3.28 CPU minutes (`signoff sim`, beside four other
benches' runs) against 1.4 and 1.5 in the CI runs of 151fa87 and b6a65ce, and
a pump-off warm-up of the whole deck took about 10 minutes for its 163 ns.
The loop bench with `--ten` read `deck_cpu_s_per_ns` 2.71 at tt on 8826960
and 2.76 at ff on b510921, against 0.60 to 0.66 on a quiet machine and 1.0 to 1.44 in earlier
CI runs, and a VCO deck that took 11.9 CPU seconds alone at the start of that
evening took 20.8 s alone two hours later. Four changes since then cut runs and
wall time: the lock searches start from the present ring's edges
(`doc/notes/ringdiv-bench-wall-bound.md`), the fit's trim and band searches
start the runs of the corner's last answers side by side, the loop's first
warm-up starts from the deck's vctrl of the corner's last runs (`doc/loop.md`),
and the quad bench starts its trim and VCO setting from the corner's last runs
(`doc/quad.md`). The first, second and fourth were run at one corner or sample
against the last CI run's figures, which they matched within the searches'
resolution. With the third, the tt warm-up landed 0.016 MHz from 3 GHz in one
run where the last CI run took three.

The clean-clone run of 4885c88 (`.ci/run`, the lock beside it, an empty
HOME, 8 cores), with all four changes, took 7330 s and 727.8 CPU minutes and
failed: the loop bench was stopped at its 99-minute bound 66 minutes into its
step runs (`doc/notes/loop-bench-time.md`), and the drawn ring's own bench at
its 50-minute bound with only its trim found, because its runs waited behind
the other benches' queue (it now runs at priority 0). Every other bench ended,
both faults were caught, and every row that those benches measure was met but
the two pending `vco_hold` rows.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| loop | stopped | stopped | stopped | 60 |
| model | 24.2 | 20.0 | 32.1 | 12 |
| ringdiv | 51.7 | 48.2 | 47.9 | 12 |
| ringdiv, drawn alone | stopped | stopped | stopped | 8 |
| vco | 24.3 | 19.7 | 22.7 | 5 |
| quad | 8.9 to 11.8 a sample, 211.1 for 20 | | | 2.5 a sample |
| logic | 3.4 | | | 2 |

The clean-clone run of ea7141b (`.ci/run`, the lock beside it, an empty
HOME, 8 cores), the first with the loop's ten cycles and step run started at
once from the corner's last lock point, passed in 7169 s and 920.8 CPU
minutes, with SIGNOFF OPEN for `signoff/pasquad.toml` (29 of 39 rows met,
every failure pending, both faults caught) and SIGNOFF PASS for
`signoff/ringdiv.toml`. The machine was as slow as in the run of 4885c88 (the
logic bench 2.8, the vco bench 17.3 to 20.1). Every loop bench kept both of
its runs started ahead and ended 93 to 95 minutes after it started, inside its
bound of 99, and CI ended 30 s inside its 120 minutes.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| loop | 142.0 | 140.2 | 147.0 | 60 |
| model | 20.9 | 20.3 | 27.7 | 12 |
| ringdiv | 44.3 | 42.3 | 39.2 | 12 |
| ringdiv, drawn alone | 7.9 | 7.6 | 9.2 | 8 |
| vco | 20.1 | 17.3 | 17.6 | 5 |
| quad | 8.0 to 10.2 a sample, 185.9 for 20 | | | 2.5 a sample |
| logic | 2.8 | | | 2 |

On a machine this slow the benches' CPU alone, 892 minutes, fills the eight
cores for 112 of CI's 120 minutes, so CI's wall time is set by the total
CPU as much as by the loop's step run.

The clean-clone run of 7b30e98 (`.ci/run`, the lock beside it, an empty
HOME, 8 cores), the first with every ngspice run bound to its CPU, passed in
4223 s and 519.0 CPU minutes of benches, with SIGNOFF OPEN for
`signoff/pasquad.toml` (29 of 39 rows met, every failure pending, both faults
caught) and SIGNOFF PASS for `signoff/ringdiv.toml`. Every figure of the
README's results table came out as printed there, and the loop's as in the
run of ea7141b to its last printed digit. Each
loop bench kept both of its runs started ahead and ended 63 to 66 minutes
after CI started, its step run at 1.67 to 1.71 s of CPU a simulated ns
against 2.2 or more in the run of ea7141b.

| bench | tt | ss | ff | budget |
|---|---|---|---|---|
| loop | 95.0 | 93.4 | 95.6 | 60 |
| model | 10.2 | 10.5 | 12.3 | 12 |
| ringdiv | 21.7 | 19.6 | 18.4 | 12 |
| ringdiv, drawn alone | 4.5 | 3.9 | 4.5 | 8 |
| vco | 9.7 | 9.1 | 9.3 | 5 |
| quad | 4.1 to 5.4 a sample, 99.7 for 20 | | | 2.5 a sample |
| logic | 1.4 | | | 2 |

The vco bench's unchanged runs are back at the CPU of the runs of 151fa87
and 77606be, so the slow machine of the runs of 5b37823, 4885c88 and ea7141b
was the unbound runs' loss. The loop's step run (61.2 to 62.4 CPU minutes)
now sets CI's wall time, with the rest of the benches done beside it.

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
