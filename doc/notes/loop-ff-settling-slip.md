# Settling run slips cycles at ff

`signoff sim signoff/pasquad.toml loop --corner ff` (behavioural VCO and
dividers fitted to the schematic at ff, the rest schematic) printed
`settle_err_ps = 69.0` against the 50 ps of `lock_settle`. Its phase errors,
every tenth reference cycle from the 1 ns step: 800, 3119, -4978, -2142, 504,
1289, 839, 477, 249, 134, 65, 28, 11 ps, then -3.3 ps static. The error grew
and slipped cycles before it settled, about 130 cycles in, so the last 200 of
the run's 299 cycles still held the tail of the settling. At tt the same step
settles without a slip (782, 109, -123, -107, -61 ps, then -3.8 ps within
about 120 cycles), and at ss within about 70 cycles to -26.4 ps static.

Cause: not found yet. The ten transistor cycles at ff started in lock are
right in count (32.0053) and sign, so the slip belongs to the large-error
response: candidates are the PFD and pump at -40 C with errors of about a
nanosecond, and the loop's damping at ff (Kvco 76 MHz/V there against
86 MHz/V at tt). The phase-domain model, not built yet, gives the bandwidth
and phase margin at ff.

Status: `pasquad:spec:lock_settle` stands in `signoff/pending` with the figure.
The run's length was not changed to hide the slip.
