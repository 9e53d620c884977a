# Loop bench

The loop bench (`benches/loop.py`, `signoff sim signoff/pasquad.toml loop
--corner ff`) closes the Pasquad loop at one corner. It finds the ring's trim
code and the VCO band by the logic's rules, brings the whole transistor deck to
3 GHz with the pump off, finds the deck's own lock point and then runs ten
reference cycles, and beside them a 200 ps reference step, on every block's transistors. A
settling run with the behavioural VCO and dividers runs beside it, and the
model is fitted at the deck's operating point for the step's comparison
(`doc/model.md`). The whole deck's speed is described in
`doc/notes/loop-whole-deck-speed.md`.

## Order of the runs

| step | runs | waits on |
|---|---|---|
| trim search | free-running ring, one code a binary step; the codes of the corner's last trim start side by side | nothing |
| band search | the bands that the logic's search asks for, one short run each, then the kept band settled; the runs of the corner's last band start side by side | trim |
| tuning curve | nine short runs on the band, started with the last band's runs | band |
| ring's lock edges and free-running run at the trim | injected and free-running ring | band search |
| PFD reset width | reference buffers, PFD, pump and filter | band search |
| warm-ups | whole deck, pump off, 163 ns each, until the VCO is within 0.15 MHz of 3 GHz; the first from the fit's vctrl moved by the deck's offset in the corner's last runs (`WARM_OFFSET`), the second one going on with the lock point's sweep | band, tuning curve |
| deck's own lock point | whole deck, pump on, the reference swept by ±40 ps; only when the second warm-up could not give it | warm-ups |
| settling run | behavioural VCO and dividers, 3.2 µs | warm-ups |
| pump currents and filter | at the deck's own vctrl | warm-ups |
| ten cycles | whole deck, 242 ns, started from the corner's last lock point (`LOCK_POINT`) | nothing; kept when the lock point gives the same deck |
| step and 2 µs | whole deck, 2.18 µs, started likewise | nothing; kept likewise |

The searches and the block fits are shared with the model bench through
`pasquad/fit.py`, and their ring, VCO, pump and PFD transients are solved with
KLU (`doc/model.md`). The loop bench has no use for the band table beyond its
search, so it runs only the bands that the search counts (four to six of 16).

Each search starts, side by side, the runs that it would make if it ended
where the corner's last runs ended (`TRIMS` and `BANDS` in `pasquad/fit.py`),
the codes of both paths into the last answer and the code below it. The
search then finds them done or waits for them, so its answer and its runs are
those of the search alone, and a wrong table costs only the runs it leaves
unused. On a loaded machine the trim, band and tuning runs took 20 to 35
minutes one after another before the warm-ups could start. The ring's lock
edges and the PFD start after the band search, so that the band runs take the
cores first, because only the fit after the warm-ups reads them.

## Whole-deck runs from the last lock point

The ten cycles and the step are two runs, each from the warm-up's start. The
ten cycles place fb 10 ps behind the deck's own lock point when the pump turns
on. The step run places it on the lock point, reads the static error over the
four cycles after the pump's first, and then moves every reference edge 200 ps
later for 2 µs.

Both depend only on the codes, the warm-up's vctrl and way of starting, the
warm-up's first fb edge after 120 ns, the reference buffer's delay and the
deck's static phase error. The bench starts both at once from those values in
the corner's last runs (`LOCK_POINT` in `benches/loop.py`), ahead of the trim
search's runs in the queue for cores. When the chain has found its own lock
point, each run is kept if its deck is the same text as the one the chain
writes, and is otherwise stopped and run again from the chain's values, which
the bench prints as `lock point:`. The figures are therefore those of the
chain's own decks in either case, and a stale table costs the time of the
runs it stops. The 2.18 µs step run then sets the bench's time instead of the
chain and the step one after the other.

## Lock point on the second warm-up

The warm-ups correct vctrl from the first run's frequency, so the second run is
aimed at 3 GHz. Its fb edges are predicted from the first run's, carried past
that run's end at its own frequency and brought forward by the phase that
3 GHz gains over it (`swept_deck`). The second run then goes on after its
frequency window with the pump enabled and the reference swept exactly as the
separate lock run sweeps it. The frequency is read over the same window as
before, which ends before the pump is enabled.

The lock point is a property of the pump's charge against the phase error at
the pins, both measured, so the placement only has to keep the sweep in the
PFD's linear range. A residual of 0.5 MHz after the first correction moves the
prediction by about 28 ps at 170 ns. The sweep is read only when its first
cycle lands within 30 ps of fb on ref (`LOCK_PLACED`); otherwise the separate
lock run is made from the final warm-up, as before. `lock_in_warm_up` tells
which way the lock point came.

## CPU

The bench must stay within 60 CPU minutes a corner on a loaded machine, and
its chain within 65 minutes of wall time. In the clean-clone CI run of 680a0fd
it took 74.0, 68.2 and 73.9 CPU minutes at tt, ss and ff, of which the
whole-deck step run took 42.8, 40.3 and 41.8, the fit's runs 12.9 to 16.3, the
warm-ups 7.5 to 9.8, the separate lock run 4.8 to 5.6 and the settling run 2.6
to 3.2.

| cut | what it saves |
|---|---|
| lock edges from the corner's bracket (`pasquad/fit.py`) | 4 of 8 injected ring runs at ff |
| KLU for the ring, VCO, pump and PFD transients | 21 to 27 % of each run |
| only the searched bands | 12 of 16 short VCO runs at ff (bands 8, 12, 10 and 9 were run) |
| lock sweep on the second warm-up | the separate lock run, about 265 ns of whole deck, for about 155 ns more on the warm-up |
| PFD beside the warm-ups | wall time only |

`signoff sim signoff/pasquad.toml loop --corner ff` on 2ed3287 (ring
extracted, the rest schematic, on a machine loaded at about 8 on its 8 cores)
ran 7 trim codes, 4 injected ring runs, 4 bands and two warm-ups. The first
warm-up read the VCO 6.54 MHz low at 0.8347 V, and the second, at 0.9207 V,
read it 0.05 MHz low. The second warm-up's sweep landed its first cycle 6.1 ps
from fb on ref and gave the lock point at -12.5 ps (fb - ref), so no
separate lock run was made (`lock_in_warm_up = 1`). That warm-up took 7.1
minutes of wall time for 318 ns of whole deck.

Its step run (2.29 µs) started 41 minutes after the bench, behind the model
bench at three corners and other benches on the same cores, and had not ended
when this was written, so the bench's `cpu_min` and the rows' figures after
these cuts are not recorded here. From the parts above, the searches and fit
should take about 10 CPU minutes at ff instead of 13 to 16, and the whole deck
runs 481 ns before its step run where three warm-ups and the lock run took
about 754 ns, about 3 to 5 minutes less at 0.6 to 1.1 s a simulated ns. That
would bring ff from 73.9 to about 62 to 66 (an estimate, not a run).

## Merged fingers

Every deck of the bench includes the extracted ring with its identical
parallel fingers written once with their count (`doc/bench-time.md`).
`signoff sim signoff/pasquad.toml loop --corner tt` on 812c068 printed every
row figure of the CI run of b6a65ce to its last digit and took 83.4 CPU
minutes against 86.9. The ring, band and tuning runs took 8.3 minutes
against 12.0 and the three warm-ups 14.5 against 18.1, but the step run read
55.9 against 52.5 in a sitting where the same unmerged deck ran 12 % slower
than an hour before. The record is in `doc/notes/loop-bench-time.md`.

## The cut warm-ups through the ten cycles

`make ten CORNER=tt` and `make ten CORNER=ss` on c27a0a8 (the whole deck
stops after the ten cycles, so neither runs the step or the fit; ring
extracted, the rest schematic) ran side by side on a machine with two other
runs. Both took the lock point from a warm-up's sweep (`lock_in_warm_up = 1`),
tt after three warm-ups and ss after two. Against the CI run of 278bae1:

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| lock_settle (ps) | 31.4 | 31.44 | 29.1 | 29.05 |
| lock_count | 32.0020 | 32.002 | 31.9972 | 31.9989 |
| lock_sign | 1 | 1 | 1 | 1 |
| power (mW) | 16.4 | 16.383 | 13.2 | 13.194 |
| deck's own lock point, fb - ref (ps) | | -26.86 | | -24.45 |
| cpu_min, without the step and the fit | | 28.7 | | 25.1 |

The count at ss moves by 0.0017, well inside its 31.99 to 32.01, because
the ten cycles now start from the sweep's lock point instead of the separate
lock run's, and the count over ten cycles follows the preset's correction. The deck ran at 1.43
and 1.50 s of CPU a simulated ns in these runs, so the whole bench at these
rates would take about 70 CPU minutes a corner, over its 60 (`cpu-loop` in
`signoff/pending`).
