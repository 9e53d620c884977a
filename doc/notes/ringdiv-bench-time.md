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
