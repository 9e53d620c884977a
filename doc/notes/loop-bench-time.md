# Loop bench over its CPU budget

The plan allows the loop bench 60 CPU minutes a corner. The clean-clone CI run
of 680a0fd took 74.0, 68.2 and 73.9 minutes at tt, ss and ff.

Cause: the whole transistor deck runs at 0.6 to 1.1 s of CPU a simulated ns,
quiet to loaded, and the bench needs about 2.75 µs of it at every corner: the
2.29 µs of the ten cycles, step and response, 163 ns a pump-off warm-up (two
or three of them) and the lock point's sweep. On a loaded machine that is
50 to 55 minutes before any search, fit or settling run.

Cuts made (`doc/loop.md`): the lock edges from the corner's own bracket, KLU
for the ring, VCO, pump and PFD transients, only the searched bands run, and
the lock sweep carried on the second warm-up instead of a separate run.

At ff, `signoff sim signoff/pasquad.toml loop --corner ff` on 2ed3287 ran two
warm-ups and no separate lock run, and its step run had not ended when this
was written. From its parts the bench is estimated at 62 to 66 CPU minutes at
ff (`doc/loop.md`), still over 60 on a loaded machine. Its chain
took 41 minutes of wall time to reach the step run, which then needs 23 to 42
more, over the 65 minutes that the plan allows. What remains is the whole
deck's own speed: the step run alone is 40 to 43 minutes in CI.

That run was stopped with its step run 43 CPU minutes in, when the process
that started it ended, so it printed no figures and no `cpu_min`. Two
`make ten` runs at tt and ss on c27a0a8 then checked the cut warm-ups and the
lock sweep on the second warm-up through the ten cycles (`doc/loop.md`).

In the clean-clone CI run of b6a65ce the bench took 86.9, 84.7 and 85.1 CPU
minutes at tt, ss and ff, more than the 74.0, 68.2 and 73.9 of the run of
680a0fd, although the warm-ups and the lock sweep took 13.9 to 18.1 against
12.3 to 15.4 and the fit's runs less. The step run took 52.5 to 54.8 CPU
minutes at 1.38 to 1.44 s of CPU a simulated ns, against 40 to 43. With the
loop at the head of the core queue, the step runs started 22 to 27 minutes in
and ran beside every other bench, where before they ran alone at the end of
the run. The budget of 60 is therefore out of reach with this deck on a
loaded machine: the step run alone takes 52 to 55 there. This is the first
recorded attempt; the lever left is the deck's own speed.

## Second attempt: the extracted ring's fingers merged

The extracted ring divider holds 340 transistors, most of them fingers that
share every node and every size. Every deck of a corner without mismatch now
includes the netlist with each set of identical lines written once with its
count (`doc/bench-time.md`), 237 transistors, for the same solution. The tt
step deck of the CI run of b6a65ce, cut to 60 ns and run as extracted and
merged side by side, took 124.6 and 105.2 CPU seconds in one sitting and
139.1 and 107.0 in another, with the same time points and Newton iterations.

`signoff sim signoff/pasquad.toml loop --corner tt` on 812c068 (ring
extracted and merged, the rest schematic; the vco, model and ringdiv benches
at tt beside it for its first 12 minutes, then nothing) printed every row
figure of the CI run of b6a65ce to its last digit (`settle_err_ps` 31.441,
`tran_ratio` 32.002, `power_mw` 16.383, `step_err_pct` 8.83022) and took
83.4 CPU minutes against 86.9:

| part | CI run of b6a65ce (min) | 812c068, merged (min) |
|---|---|---|
| ring trim search | 3.09 | 1.87 |
| ring's lock edges | 3.87 | 2.59 |
| band search and kept band | 2.40 | 1.69 |
| tuning points | 2.62 | 2.14 |
| warm-ups (three) | 18.08 | 14.49 |
| step run (2.29 us) | 52.53 | 55.93 |
| settling run (behavioural) | 3.31 | 3.61 |

The step run read 1.47 s of CPU a simulated ns alone on the machine, against
1.38 beside every other bench in CI, although the 60 ns decks of one sitting
show the merged deck 16 to 23 % faster. A run's CPU on this machine moves by
10 to 20 % from one sitting to the next (the same unmerged 60 ns deck read
124.6 and 139.1 s an hour apart), so only decks of one sitting compare. The
budget of 60 is missed.

## Third attempt: fingers merged by their sums

Fingers that share their nodes and their w and l but differ in their source
and drain areas (the end fingers of a row) were also merged, with the mean
of each area and perimeter and m set to their count: 160 transistors, about
the schematic's device count. The same 60 ns deck took 85.8 CPU seconds
beside the 124.6 as extracted, 31 % less. It is not the same circuit: fb's
edges moved by 0.2 to 37 fs over the 60 ns, growing run on run, and vctrl by
up to 0.27 mV, so the step response would differ from the extracted ring's.
It was not kept.

## Where the budget stands

With the merge the bench's parts that are not the whole deck take about 13
CPU minutes at tt. The whole deck needs the 2.29 us step run and at least two
163 ns pump-off warm-ups, one of them carrying the lock sweep (about 480 ns),
and at 1.0 to 1.5 s of CPU a simulated ns on this machine that is 46 to 69
minutes, 59 to 82 with the rest. The bench therefore stays over 60 after three recorded attempts
(`cpu-loop` in `signoff/pending`). What would bring it within its budget is a
deck that needs fewer model evaluations a time point for the same circuit:
fewer Newton iterations (3.75 a point) or fewer devices outside the ring.

In the clean-clone CI run of 151fa87, with the merged fingers and nothing
beside the clone, the bench took 64.5, 63.3 and 66.4 CPU minutes at tt, ss
and ff, its step run 39.4 to 41.6 and its warm-ups 10.1 to 13.3
(`doc/bench-time.md`). The same step run at tt had taken 55.9 alone on the
machine an hour earlier, so the figure follows the machine's speed by up to
40 % and the budget of 60 is missed in both.

## Stopped at its bound on a slower machine

In the clean-clone run of 4885c88 the bench was stopped at its 99-minute bound
at every corner, 66 minutes into its step runs, and printed no figures. The
chain reached the step runs 32 to 33 minutes into the sign-off: the trim and
band searches with their likely runs started side by side, one warm-up a
corner from the deck's vctrl of the last runs, and the separate lock run, whose
265 ns took 15 minutes. At that rate, about 3.4 s of wall time a simulated ns
with the machine full, the 2.3 us step run needs about 130 minutes. The
machine gave less than half the work a CPU minute that the CI runs of 151fa87
and b6a65ce did (the logic bench's unchanged runs took 3.28 CPU minutes
against 1.4 and 1.5, and `--ten` runs of this bench read 2.71 and 2.76 s of CPU
a simulated ns against 1.0 to 1.44), and a VCO deck alone took 11.9 and
20.8 CPU seconds two hours apart on the same machine.

Cause: the step run is one ngspice process that cannot be split, and its
length is set by the specification's 2 us response and the deck's 50 steps a
VCO cycle. A faster deck is bounded below by the line at which the
specification asks for the settling run on transistors (0.54 s of CPU a
simulated ns, `doc/notes/loop-whole-deck-speed.md`), which a quiet machine
already nears at 0.60 to 0.66. No fix is made here: on a machine this slow the
bench cannot end within its bound, and CI cannot end within its 120 minutes.

## Whole-deck runs started from the last lock point

Cause of the stops above: the step run waited for the chain. The trim and
band searches, the warm-up and the separate lock run came first, 32 to 33
minutes on the slow machine, and the step run then needed more than the rest
of the 99 minutes.

Fix: the ten cycles and the step are now two runs, and both start at once
from the corner's last lock point (`LOCK_POINT`, `doc/loop.md`). The chain
still finds its own lock point, and a run is kept only when the chain writes
the same deck, so every figure comes from the chain's own decks. The step run
no longer carries the ten cycles: it starts on the lock point and steps four
cycles after the pump's first, 2.18 us of whole deck against 2.29. The ten
cycles add a 242 ns run beside it.

`signoff sim signoff/pasquad.toml loop` at tt, ss and ff side by side on
f82bafc (ring extracted, the rest schematic), with LOCK_POINT taken from the
warm-up and lock runs of the clean-clone run of 4885c88, printed each corner's
lock point equal to the table's and kept both runs at every corner. The
step runs started within the first minute instead of 33 minutes in.

The three runs then ended, with the machine carrying only the loop bench's
runs after the first 40 minutes. On the ring as changed in 95200da, the ten
cycles read `tran_ratio` 32.002, 31.9971 and 32.0044 and `power_mw` 16.3886,
13.1911 and 20.639 at tt, ss and ff, and the settling run `settle_err_ps`
31.4453, 29.0192 and 8.396. The step response moved with the step run's new
start (the figures before are from the CI run of 151fa87, on the ring before
95200da):

| corner | `step_err_pct` | step run (CPU min) | ten cycles | whole bench `cpu_min` |
|---|---|---|---|---|
| tt | 4.90 (11.1 before) | 82.5 | 11.9 | 135.5 |
| ss | 12.20 (8.5 before) | 79.7 | 10.7 | 129.4 |
| ff | 14.45 (16.3 before) | 80.7 | 11.5 | 135.2 |

The step run read 2.18 to 2.26 s of CPU a simulated ns, and each bench ended
about 83 minutes after it started, inside its bound of 99 but more than twice
its CPU budget of 60 (`cpu-loop`).

In the clean-clone CI run of ea7141b every corner kept both runs started
ahead, printed the same figures to their last digit, and ended 93 to 95
minutes after it started, at 140.2 to 147.0 CPU minutes (the step run 90.9 to 94.0), on a machine as slow
as that of the run of 4885c88 (`doc/bench-time.md`). The bench now ends
inside its bound there, with 4 to 6 minutes to spare.

In the clean-clone CI run of 7b30e98, with every ngspice run bound to its
CPU (`doc/bench-time.md`), every corner again kept both runs started ahead
and printed the same figures, at 93.4 to 95.6 CPU minutes, the step run 61.2
to 62.4 at 1.67 to 1.71 s of CPU a simulated ns. Each bench ended 63 to 66
minutes after CI started, and CI passed in 4223 s. The bench is still over
its CPU budget of 60 (`cpu-loop`), since its step run alone takes about as
much.
