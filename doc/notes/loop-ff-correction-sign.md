# Ten-cycle correction reads the wrong sign at ff

`signoff sim signoff/pasquad.toml loop --corner tt,ss,ff` on the current design
(the pump re-centred with the PFD's skew keeper, the filter with C2 0.7 pF and
no C3 MIM, the VCO with its varactor reference; schematic) printed
`tran_sign = 0` at ff: over the ten transistor cycles started 9.98 ps behind
the settled place, the pump's net charge into the filter was -15.6 fC, which
slows the VCO instead of speeding it up. tt and ss gave 1 (72.8 and 66.3 fC),
and the first loop's design gave 1 at every corner. The count stayed right
(32.0065 at ff) and so did the settling run (9.4 ps over its last 200 cycles,
-6.1 ps static).

Cause: not found yet. The preset is taken from the behavioural settling run's
static offset (-6.1 ps at ff), so a whole deck whose own lock sits more than
10 ps away from it starts on the other side of its lock
(`loop-ten-cycle-preset.md`); the PFD's skew keeper moved the offsets of the
pump and PFD by several ps at each corner (`pfd-static-offset.md`). The whole
deck's own offset at ff was not measured.

Status: `pasquad:spec:lock_sign` stands in `signoff/pending` with the figure.
