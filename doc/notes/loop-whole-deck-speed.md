# Whole transistor deck too slow to settle on

The loop bench times its first pump-off run of the whole transistor deck
(every block through `cells/pasquad.spice`, one ngspice thread, trap, 50 steps
a VCO cycle). In `signoff sim signoff/pasquad.toml loop --corner tt` (schematic,
with the monitor), the first 248 ns run took 377 s, about 1.5 s per simulated
nanosecond; an earlier scratch run without the monitor took 1.1 s/ns. The
settling run needs about 3.3 us (the 1 ns phase step, about 0.6 us to settle,
200 reference cycles held, and the warm-up), so the bench's estimate was
84 minutes a corner against the 25 minutes allowed.

The settling run therefore uses the behavioural VCO and dividers of
`benches/behavioural/`, fitted at the corner, with the reference buffer, PFD,
pump, filter and bias on transistors; it takes about 3.5 minutes. The ten
reference cycles then run on the whole transistor deck. The bench prints
`whole_deck_settle_min` (its estimate from the timed run) and
`settle_on_transistors = 0` each time, so the choice is re-made at every corner
and every landing; an estimate at or under 25 minutes stops the bench with an
error until the settling run is moved onto transistors.

Where the tt run's 32 minutes went: ring trim 1.2, band search 2.4, tuning
points 1.3, three pump-off runs of the whole deck 17.6, settling run 3.5, ten
cycles 6.3.
