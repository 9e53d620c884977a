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

## The model's step response at ff

The phase-domain model fitted at ff (Kvco 76.1 MHz/V, Icp 0.730 mA, the
filter as measured, 427 ps of divider delay, an 85.5 MHz injection lock
corner) has a unity-gain frequency of 2.49 MHz and 56.4° of phase margin. Its
response to the same 1 ns step, with the PFD as a tri-state machine and the
pump driving the real pulse widths, is -1000, 30, 193, 117, 65, 37, 21 and
12 ps every ten reference cycles (fb − ref, a reference step, so the sign is
the opposite of the settling run's). It overshoots by 200 ps, stays within
50 ps from 0.48 µs on, and never slips, because its largest error is the step
itself, 0.094 of a reference period.

The linear loop cannot slip after this step. To reach the settling run's
3.1 ns within ten cycles it would need the VCO off by about 165 MHz at the
start (the model gives 566 ps of peak error for 30 MHz, 0.4 V of vctrl). The
settling run's growth therefore comes from outside the loop's linear
dynamics: the behavioural VCO's frequency at the preset vctrl, or the pump's
large one-sided pulses at -40 °C, remain the suspects. Printing the settling
run's vctrl and VCO frequency over its first 30 cycles beside the model's
response would separate the two.
