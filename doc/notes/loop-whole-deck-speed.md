# Speed of the whole transistor deck

The loop bench runs every block on transistors through `cells/pasquad.spice`
(one ngspice thread, trap, 50 steps a VCO cycle) for the ten reference cycles
and the 2 us phase-step response that the model is compared with. That run is
about 2.3 us long, so its rate sets the bench's time.

## What a time point costs

Short decks at the typical corner (schematic, 45 to 60 ns, pump enabled at
20 ns, ngspice's `rusage all` split at 20 or 25 ns) showed 6.7 ps steps and
3.7 Newton iterations a point. The device models' evaluation (matrix load)
takes about three quarters of the transient time, the sparse solver's
factor and solve most of the rest.

| deck | CPU a simulated ns | factor and solve a point | fb edges, vctrl against the KLU deck |
|---|---|---|---|
| SPARSE 1.3 (as before), 60 ns | 3.96 s (with the operating point) | 7.4 ms | fb within 0.001 fs, vctrl within 1 nV |
| `.options klu`, 45 ns | 3.11 s (with the operating point) | 2.8 ms | reference |
| KLU, lanes' loads lumped, monitor clock held | 2.92 s | 2.8 ms | fb within 3 fs, vctrl within 5 uV, power 15.70 mW in both |

The rates above were measured while the machine carried about ten other
ngspice runs; the same deck read 1.5 s a ns in an earlier, quieter run of the
bench. Only ratios between runs of one sitting are meaningful.

KLU takes about 4.6 ms off each time point (15 % of the transient) and changes
no reading, so the whole deck now runs with `.options klu`. It is a transient
option only and is never used with `.noise`.

The lanes' loads (four wire segments and twelve sampler devices a lane) and
the monitor's comparator clock lie outside the loop. Lumping the wire into one
pi and the sampler gates into 52 fF, and holding the monitor's clock low,
moved no fb edge or vctrl reading and saved nothing measurable (the matrix
load time was the same within 0.2 %). The comparator clock's first edge comes
only at 341 ns, so over a whole run it adds seven edges. Both were therefore
kept as they are.

## Warm-ups

Every pump-off warm-up now runs 120 ns, for the varactor coupling to settle
within about 0.25 MHz (time constant 36 ns, `doc/notes/vco-coupling-settling.md`),
and four reference cycles over which the frequency is read, where it ran twelve
before: 163 ns instead of 248 ns. From the second run on, vctrl is corrected
with the slope between the last two runs, so the 0.15 MHz that the ten-cycle
count needs (0.0016 of the 0.01 allowed on the ratio) is usually reached in
two runs.

The first pump-off run of `signoff sim signoff/pasquad.toml loop --corner tt`
with this bench (schematic, vctrl 0.742 V) showed the coupling settling more
slowly in the whole deck than on the VCO's own bench: against 3 GHz the VCO
read -0.2, -2.7, -4.6 and -5.7 MHz over 20 ns windows from 40 to 120 ns, and
-6.6 MHz from 120 to 163 ns. The four-cycle window can therefore read up to
about 0.5 MHz high against the ten cycles that follow it, which would move the
ten-cycle ratio by up to 0.005 if the pump did not correct it. The ratio and
the frequency error before the pump turns on come from the same run and are
compared there.

## Budget

The bench prints `cpu_min` (its own and every ngspice run's CPU) and
`whole_deck_s_per_ns` (the step run's wall time a simulated ns). The first
runs of this bench, `signoff sim signoff/pasquad.toml loop --corner tt` and
`--corner ff` side by side (schematic) on the shared machine, spent their wall
time as follows.

| part | tt (min) | ff (min) |
|---|---|---|
| ring trim, band search, tuning points | 11.0 | 12.5 |
| pump-off warm-ups (three at each corner, 163 ns each) | 21.8 | 23.7 |
| settling run (behavioural VCO and dividers) | 6.6 | 6.9 |
| whole deck: warm-up, ten cycles, step and 2 us (2.29 us) | running | running |

Each warm-up took about 7 minutes, 2.6 s a simulated ns with its operating
point, so the 2.29 us step run is expected to take about 95 minutes and the
bench about 135 minutes a corner on this machine. That is over the 75 minutes
of CPU a corner that the bench is allowed, and the bench's `minutes` is set to
240 so that the runs under way are not cut off. An earlier run of the previous
bench, on a quieter machine, read 1.5 s a ns, which would bring this bench to
about 80 minutes. The remaining cost is the device evaluation of the
whole deck at 50 steps a VCO cycle; the figure to record is the `cpu_min` that
the finished runs print.

## Step runs

On a quieter machine the whole deck ran at 0.60 to 0.66 s of CPU a simulated
ns, and two pump-off warm-ups were enough at every corner, so the bench with
the 2 us phase step fits its budget and runs in CI. `signoff sim
signoff/pasquad.toml loop --corner C` with the step (schematic, the model
fitted at the corner, the three corners side by side with other benches)
printed:

| corner | step_err_pct | cpu_min | wall (min) | s a simulated ns |
|---|---|---|---|---|
| tt | 11.1 | 40.4 | 37 | 0.61 |
| ss | 8.5 | 39.1 | 34 | 0.60 |
| ff | 16.3 | 43.7 | 38 | 0.66 |

The bench therefore runs the step by default, and `make ten` (`--ten`) stops
the whole deck after the ten cycles while designing.

## Choice of the settling deck

The specification puts the settling run on the whole transistor deck where
that deck would settle within 30 minutes a corner. The bench first decided
from the first warm-up's wall time against 25 minutes. That time held the
operating point and the wait for a core, and it read 2.6 s a ns in one run
where the step run read 0.61 s a ns in another, so the choice followed the
machine's load and lay near the line.

ngspice-45's own report cannot serve: its analysis and transient times are
wall-clock times. A 600 ns RC deck that shared its core with a busy loop
reported 2.27 s of transient time for 1.14 s of CPU (scratch run). The bench
therefore reads the CPU that the kernel counted for the whole deck's ngspice
process as it is reaped (`pasquad/spice.py`), divides it by the step run's
simulated span (`deck_cpu_s_per_ns`) and multiplies that by the settling run's
span with the warm-up, 3.32 us (`whole_deck_settle_min`). Over 30 minutes the
behavioural settling run stands (`settle_deck_choice`,
`settle_on_transistors = 0`). At 30 minutes or less the bench fails, because no
settling run on transistors is built (`signoff/pending`). The line lies at
0.54 s of CPU a simulated ns.

CPU time does not count the waits of a loaded machine, but it still rises
somewhat with the load, through the shared caches and memory. The same deck
read 0.60 to 0.66 s a ns in the quieter step runs above and 0.754 s a ns at tt
with a load of about 8 on the 8 cores.

## Runs side by side

The bench now takes its searches and the fit from `pasquad/fit.py`, as the
model bench does. The behavioural settling run and every block measurement of
the fit (ring lock edges, pump, PFD, filter) run beside the whole deck's lock
and step runs, the ring's lock edges from the end of the trim search on. The
first warm-up alone probes the way of starting. The fit's two extra VCO runs
are gone (`loop-fit-double-offset.md`).

`signoff sim signoff/pasquad.toml loop --corner tt` on commit 04cce41
(schematic, the machine loaded by other benches at about 8 on its 8 cores)
printed every row met, and spent its ngspice CPU as follows.

| part | CPU (min) |
|---|---|
| ring trim search | 0.77 |
| band search (four settled trials) | 2.07 |
| tuning points | 1.08 |
| pump-off warm-ups (two, and one probe) | 4.36 |
| the deck's own lock point (`lock`, about 265 ns) | 3.55 |
| ten cycles, step and 2 us (`step`, 2.29 us) | 28.78 |
| behavioural settling run | 2.64 |
| the fit: ring lock edges, pump, PFD, filter | 3.72 |
| bench (`cpu_min`) | 47.1 |

Its wall time was 50 minutes. The figures were `settle_err_ps` 25.3,
`tran_ratio` 32.0016, `tran_sign` 1, `power_mw` 16.15, `step_err_pct` 9.99
with the fit at the deck's own 0.938 V and 86.35 MHz/V, and
`deck_cpu_s_per_ns` 0.754 (41.7 minutes over the settling span).

The same command on commit 5304587 (the band search on the band table, the
lock edges bisected to 120 MHz) found the same trim, band and operating point
and printed the same rows to the last digit but `step_err_pct`, 9.99 with the
fit's corner at 402 MHz. Its step run read 0.841 s of CPU a ns (46.5 minutes
over the settling span), and the bench took 50.0 CPU minutes and 54 minutes of
wall time, of which the step run took 32.1. The band table and the one
settled trial took 2.42 CPU minutes against 2.07 for the four settled trials,
the ring's lock edges 2.47 against 3.03.
