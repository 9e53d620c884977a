# Model bench over its time

The plan allows the model bench about 10 minutes a corner. The first
`signoff sim signoff/pasquad.toml model --corner ff` reached the 20 minutes
then set in `signoff/pasquad.toml` during its lock-edge runs, and the ss run
took about 22 minutes, on a machine shared with six other benches.

The loop bench's searches take half of it (ring trim, band search and the
tuning points), and each injection run of the ring's lock edges about 45 s at
that load. The edges are bisected only to 60 MHz at 3 GHz, which is enough for
the injection lock's corner within about 10 %, and the PFD's reset run was cut
to three reference periods.

The bench is allowed 45 minutes. Cutting it further needs a shorter lock-edge
search (a swept injection), which the ringdiv bench needs as well.
