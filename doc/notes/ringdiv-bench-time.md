# Ringdiv bench over its CPU budget

The plan allows the ringdiv bench 5 minutes a corner. With the ring, four
buffers, their loads and the bias cell (about 300 devices) a 45 ns injection run
at 6 ps steps takes about 20 s on one thread, and a free-running run about 7 s,
almost all of it in device evaluation. A corner needs about 40 free-running runs
(search and trim figures) and 25 to 45 injection runs (lock edges at the corner
and at one or two far conditions, each edge bisected to 5 MHz), so a corner took
11 to 15 minutes on two threads.

The runs were shortened as far as the measures allow (15 ps steps without
injection, 45 ns with a 23 ns judging window with it), and the two edges of each
lock range are searched side by side. The budget is still missed; the
configuration allows the bench 15 minutes. A shorter edge search (a swept
injection, or starting the bisection from the last corner's edges) would be the
next step.

In CI the bench then ran past its 60 minutes at tt while the other benches
shared the machine, because only the two edges of a lock range went side by
side and every other run waited for the one before it. Only the trim search
is sequential now (each trial needs the count of the last). Every other run
goes through one pool of four: the free-running codes, the two edges at the
corner, the budget run, and at each hold condition its two edges and its
fast, slow and held codes. The two edges of a range share their first lock
check. The longest chains, the edge searches, are queued first. The bench
prints its own and its ngspice runs' CPU as `cpu_min`.

The other half of that time-out was the machine itself: signoff ran eight
bench runs at once, and the ringdiv and model benches each started two ngspice
processes, so about a dozen runs shared eight cores. Every ngspice run of the
benches now holds one core from a set of lock files in the temporary folder,
one a core (`pasquad.spice.core`), so benches side by side and the faults'
copies never start more runs than there are cores, and each bench can run its
independent runs in a pool without slowing the others.

With the same-supply holds added (one more condition at ss and ff, two more
at tt), the ringdiv bench took 6.4 minutes wall and 21.4 CPU minutes at ss,
6.5 and 19.9 at ff, and 9.5 and 31.4 at tt (schematic, no other bench on the
machine). The 5-minute budget is still missed.

## Runs cut after the settled window

The free-running window moved to 28-44 ns (`ringdiv-trim-step-ff-window.md`),
which makes each free-running run 16 ns longer. With that window and nothing
else changed, the bench at ff took 29.8 CPU minutes for 92 ngspice runs (55
injected, 37 free-running). Three repeated sets of runs were then cut, while
every row, corner and code that the rows read stays:

- The held code's rows take the innermost edge over all hold conditions, so
  only one condition a side is searched in full, the one whose ring runs
  fastest at the held code for the low edge and slowest for the high edge.
  Every other condition is run once at that edge and searched only when it
  does not lock there and its range lies inward. The result equals the worst
  of the separate searches within the 5 MHz resolution (tests/test_ringdiv.py).
  The per-condition lines of the bench now give an edge only where one was
  searched.
- The budget's run (3.0 GHz at the corner's own condition) is also the first
  lock check of the corner's edges, so it is run once with both sets of
  vectors.
- Codes 0 and 127 are run at the far conditions only, the only ones that a row
  reads, and the trim's 26 codes run beside the search, which takes any code
  it shares with them from the same run.

| corner | before (CPU min, runs) | after (CPU min, runs) | figures |
|---|---|---|---|
| ff | 29.8, 92 (55 injected) | 23.0, 74 (39 injected) | every figure the same |
| ss |  | 21.6, 71 (about 38 injected) |  |
| tt |  | 27.5 |  |

The ss and tt runs were made before the budget's run was shared, so each has
one injected run more than it needs now. Every run was `signoff sim
signoff/pasquad.toml ringdiv --corner C` on the schematic, three ngspice runs
at a time beside other benches.

A larger injected time step was tried and not kept. At 10 ps instead of 6 ps
an injected run takes about 30 % less CPU (16.3 against 23.6 s at ff), and the
corner's own edges at ff and ss came out the same, but at ss the held code's
edges at -40 C moved inward by at least one bisection step (3.075 GHz locked
at 1.71 V and 2.46375 GHz locked at 1.89 V with 6 ps, neither with 10 ps),
while 5 ps agreed with 6 ps at both points.

The aim of 5 minutes a corner is still missed by about 4 to 5 times. What
remains is about 39 injected runs of 45 ns (about 24 s each) and 35
free-running runs of 44 ns (about 14 s each) at ff. A lock edge costs 7 to 10
runs, three to five outward steps of 4 % and five halvings to 5 MHz, so the
next cut would have to come from fewer halvings (a starting bracket from a
model of the edges) or from shorter injected runs, neither tried here.

## Lock edges from the last runs' shares

The plan now allows the bench 12 CPU minutes a corner and the drawn ring's
bench 8. In the clean-clone CI run of 680a0fd they used 44.8, 33.6 and 43.1
(tt, ss, ff) and 14.0, 12.9 and 17.2. The old bench at tt on commit 8d107bd
(`signoff sim signoff/pasquad.toml ringdiv --corner tt`, ring extracted, the
rest schematic) took 51.2 CPU minutes for 39 free-running and 50 injected runs
on the loaded machine. An injected run costs about twice a free-running one, so
the edge searches were about two thirds of the bench.

Each edge search stepped out from 3.0 GHz by 4 % at a time and then bisected
the last 4 % to 5 MHz, about eight runs an edge, whatever was known of the
edge beforehand. The corner's own edges lie at a nearly fixed share of four
times the free-running frequency at the trimmed code (-12.4 % and +10.3 % at
tt), so each search now starts at that share, as found in the last runs at the
corner. From the guess the trials step 10 MHz, doubling up to 160 MHz, outward
while the ring locks or inward while it does not, and the last pair is
bisected to the same 5 MHz. A guess within 10 MHz costs three runs.

The held code's edges were guessed in the same way, from the share that the
corner's own edge has just given, at each hold condition's free-running
frequency. That share does not carry over. At tt the low edge lies at -10.7 %
at 85 C and 1.80 V but -14.6 % at -40 C and 1.89 V, and the high edge at
+7.7 % at 85 C and 1.71 V, and the fastest ring (searched first) is not the
one with the innermost low edge. The second cut therefore keeps, for each
corner and side, the hold condition that gave the innermost edge in the last
runs and that edge's share, searches that condition first from that share and
checks every other condition at its edge as before. A condition that does not
lock there is searched from its own guess, moved inside the worst edge so far.
The second cut also takes every share from the first cut's runs to five
decimals and steps 5 MHz from the guess, so an edge that has not moved costs
two runs, a locked one and an unlocked one 5 MHz further out.

Each run below is `signoff sim signoff/pasquad.toml ringdiv --corner C` with
the ring extracted, three corners side by side beside the other benches:

| corner | before: CPU min, free + injected runs | first cut (b7d8953) | second and third cuts (0686b24) |
|---|---|---|---|
| tt | 51.2, 39 + 50 (8d107bd); 44.8 in the CI run of 680a0fd | 43.3, 39 + 37 | 21.5, 39 + 15 |
| ss | 33.6 (CI run of 680a0fd) | 32.6, 33 + 25 | 16.6, 33 + 11 |
| ff | 43.1 (CI run of 680a0fd) | 42.6, 30 + 35 | 18.9, 30 + 11 |

Every row kept its figure within its resolution (the figures are in the Bench
time section of the ring divider's document). The first cut saved 13 injected
runs at tt but little at ss and ff, where the held code's searches started far
from their edges (the high edge at ff lies at +19.5 % at 85 C and 1.71 V
against +28.8 % at the corner's own conditions).

The drawn ring's bench (`signoff sim signoff/ringdiv.toml ringdiv --corner C`)
runs the search's seven or eight free-running codes and the two edges. With the
first cut it took 7.2, 8.8 and 8.3 CPU minutes (13, 15 and 13 runs) at tt, ss
and ff against 14.0, 12.9 and 17.2 in the CI run, 6.3, 6.3 and 7.5 (11 runs
each) with the second (ee9d3c9), and 4.4, 4.2 and 5.2 with the third
(0686b24), every figure the same.

Two cuts of the free-running runs were tried on the tt extraction and not
kept:

- Several codes in one run, the trim switched after each code's window
  (code 0 read at 28 to 44 ns, then codes 1, 2 and 3 each after 2 ns of
  settling). A switch kicks the ring's bias node through the trim lines'
  coupling, and the frequency then creeps by 0.15 to 0.2 % for 20 to 30 ns,
  as long as after the reset. Read 2 ns after their switch, codes 1 and 3 came
  out 0.13 % fast and code 2 0.03 % fast against their own runs, which moves the
  largest step by about 0.1 %. A chain pays off only with less than 28 ns of
  settling a code, so none is used.
- A longer free-running time step. At 30 ps (50 steps a cycle at 640 MHz)
  code 0 read 0.29 % and code 64 0.10 % slow, and the (64, 65) step, the
  largest at tt, went from 1.201 to 1.189 %; at 20 ps code 0 read 0.09 % slow.
  The step row's 0.01 resolution does not allow either.

## Third cut: KLU

The decks now run with `.options klu`, as the loop bench's whole deck does
(`doc/notes/loop-whole-deck-speed.md`). Side by side on the loaded machine at
tt (extraction), code 0 ran free in 22.1 CPU seconds against 32.0 with the
default solver and code 64 in 18.8 against 28.4, and both read the same to
within 0.003 Hz. An injected run at 2.62875 GHz judged the same lock and the
same frequency to 0.1 Hz in 40.4 against 41.1 s, so the solver helps the
free-running runs only. `RingBench` takes KLU only when asked (`klu=True`),
so the model and quadrature benches' ring decks are unchanged.

The second cut's runs at the three corners were stopped when the third was
ready, so the table above gives the two together.

With all three cuts every row keeps its figure: the lock edges move by at most
0.03 MHz from the first cut's runs and by at most 4.4 MHz (ss, held low edge)
from the results table of the README, and the trim figures are those of the
same decks. The drawn ring's bench is within its 8 minutes at every corner. The
ringdiv bench is not: 21.5, 16.6 and 18.9 CPU minutes at tt, ss and ff against
12, after three recorded cuts. Its 39, 33 and 30 free-running runs take more
than half of that (about 20 CPU seconds each with KLU against about 40 for an
injected run, in the probe above), and each edge now costs two injected runs,
with one more for every other hold condition. A further cut would have to
shorten the free-running runs themselves, whose 28 ns before the read window is
the bias's recovery from the reset, or read the trim's steps from fewer codes;
neither keeps the rows' figures as they are measured now.

The extracted ring's identical parallel fingers are now written once with
their count where the corner has no mismatch (`doc/bench-time.md`): 237
transistors instead of 340, with the same solution. `signoff sim
signoff/pasquad.toml ringdiv --corner tt` on 812c068, beside the model, vco
and loop benches at tt and nothing else, took 19.8 CPU
minutes against 24.8 in the CI run of b6a65ce, with every printed figure the
same to its last digit. The budget of 12 is still missed.
`signoff run signoff/ringdiv.toml` on the same commit, with the vco, model and
ringdiv runs above ended and the loop bench's chain beside it, gave SIGNOFF
PASS, with the drawn ring's own bench at 4.1, 3.8 and 4.5 CPU minutes at tt,
ss and ff (5.5, 5.3 and 6.7 in the CI run of b6a65ce) and `ring_lock_drawn`
at 320.248, 214.565 and 375.24 MHz (375.237 at ff before, inside the 5 MHz
to which its edges are searched).
