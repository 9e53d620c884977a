# Model bench over its time

The plan allows the model bench 5 minutes of CPU a corner. The first
`signoff sim signoff/pasquad.toml model --corner ff` reached the 20 minutes
then set in `signoff/pasquad.toml` during its lock-edge runs, and the ss run
took about 22 minutes, on a machine shared with six other benches.

## Where the time goes

The bench prints `cpu_min` (its own CPU and that of every process it started)
and the ngspice CPU of each part. At tt (schematic with wire estimates) the
bench as it was took 11.3 CPU minutes and 5.7 minutes of wall time (commit
d12dd8e, whole process under `/usr/bin/time`). The same bench with the changes
below took 8.2 CPU minutes. Its wall time, 8.2 minutes, was taken on a machine
with a load of about 8 on its 8 cores and is not comparable.

| part | runs | CPU (min), after |
|---|---|---|
| ring trim and trim table | free-running ring, about 15 codes | 1.55 |
| band table | 16 bands at vmid, 16 ns each, in 4 runs | 1.89 |
| band search | the kept band from 60 to 76 ns | 0.53 |
| tuning points | 9 points on the band, 16 ns each, in 4 runs | 1.08 |
| ring at the trim | free-running run, lock edges (7 runs) | 2.42 |
| pump, PFD, filter | 3 transients, 1 transient, 1 AC | 0.65 |
| logic in Icarus | lock time | under 0.1 |

## What was cut

- The band search counted each trial band from its own 76 ns run (four or
  five runs a corner). It now searches on the band table, which the logic's
  plant needs anyway, moved by the settled offset of the band it keeps, and
  runs only that band settled (`doc/model.md`).
- The fit measured the settled-minus-short offset again with two more VCO
  runs (`loop-fit-double-offset.md`).
- The lock edges step out by 8 % and are bisected to 120 MHz rather than by 6 %
  to 60 MHz, and the 3.0 GHz run is left out when both first steps lock: seven
  injection runs at tt instead of ten. With the injection lock's corner near
  400 MHz (`model-ring-corner.md`) the coarser edges move the phase margin by
  less than 0.1 deg. The ring's free-running run goes beside them.
- The trim table takes the codes that the trim search has already run from the
  same bench.
- The ring's lock and trim table run beside the band search, and the pump, PFD
  and filter beside each other.

The remaining time is the ring and VCO transients themselves, and the bench
stays over its 5 minutes.

## Against 12 minutes

The plan now allows the model bench 12 CPU minutes a corner. The clean-clone
CI run of 680a0fd took 16.3, 16.1 and 21.3. Three cuts were recorded at ff,
each a `signoff sim signoff/pasquad.toml model` run on a machine loaded at
about 8 on its 8 cores (`doc/model.md`):

| commit | what changed | cpu_min at ff |
|---|---|---|
| 8d107bd | before | 23.0 |
| f0ed25e | trim search on the trim table, lock edges from a bracket, KLU | 16.4 |
| 09f37c2 | band table from its bit basis, trim table on four bits (taken back) | 12.4 |
| 7466fcb | band table from its bit basis | 12.7 |

On 7466fcb the bench took 10.6 and 11.6 minutes at tt and ss, and ff stays
0.7 minutes over its budget. What is left is the ring's free-running and
injected runs (7.0 minutes at ff) and the VCO's short runs (4.8), each run once
for a figure or a decision that needs it.

The extracted ring's identical parallel fingers are now written once with
their count where the corner has no mismatch (`doc/bench-time.md`). `signoff
sim signoff/pasquad.toml model --corner tt` on 812c068, beside the vco,
ringdiv and loop benches at tt and nothing else, took 11.3
CPU minutes against 12.7 in the CI run of b6a65ce, with every printed figure
the same to its last digit. Whether ss and ff come within 12 is read from the
next CI run.
