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
