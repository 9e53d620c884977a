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

The cuts of each bench are in its own document (`doc/model.md`,
`doc/ringdiv.md`, `doc/quad.md`, `doc/vco.md`, `doc/loop.md`).
