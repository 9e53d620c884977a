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
