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

## Cause

A scratch copy of the settling deck at ff (trim 49, band 10, vctrl preset at
the fit's 0.933 V, schematic) slipped in the same way (800, 2873, 5442, -2931,
-442, 1354 ps every tenth cycle, 88 ps over the last 200 cycles). With the
PFD's outputs saved, its first 100 ns showed the cause:

| edge | times (ns) |
|---|---|
| fb rising | 0.99, 11.67, 22.34, 33.09 |
| ref at the PFD, rising | 10.87, 21.53, 32.19, 42.86 |
| dn rising | 1.20, 11.88, 22.56, 33.32 |
| up and dn reset | 11.25, 21.91, 32.58, 43.25 |

The behavioural divider gives its first feedback edge 1 ns into the run, a
whole reference cycle before the first reference edge. The PFD came out of the
operating point with neither flip-flop set, so that first feedback edge set dn
and every reference edge then reset the one before it: the PFD paired each
reference edge with the previous feedback edge and read the 1 ns lag as a
9.7 ns lead. When the pump was enabled at 2.5 reference cycles it sank current
for 9.4 ns of every cycle, vcp fell from 0.933 V to 0.016 V within 10 ns and
vctrl to 0.01 V, the VCO slowed instead of speeding up, and the loop only came
back after slipping cycles. At tt and ss the runs moved vctrl the intended
way, so there the operating point must have left the up flip-flop set, which
absorbs the early feedback edge (their PFD outputs were not saved). Neither the VCO's fit, the pump at -40 C, nor the
loop's damping is involved: the tuning curve measured at ff on band 10 rises
monotonically from 0.1 V to 1.8 V (2.945 to 3.063 GHz) and the fitted cubic's
slope stays positive everywhere.

## Fix

The behavioural divider (`benches/behavioural/divider_model.spice`) now holds
its output low until `start`, which the bench sets a quarter cycle before its
first edge after the second reference edge. Two reference edges then reach the
PFD first, which leaves the up flip-flop set from any of its three possible
states, and the first feedback edge resets it. The step stays 1 ns and the
window the last 200 cycles. The same 100 ns at ff with the fix gave 1.0 ns up
pulses from the first enabled cycle (32.41 to 33.38 ns) and vcp rising to
1.30 V, as a 1 ns lag needs.

`signoff sim signoff/pasquad.toml loop --corner ff` with the fix (schematic,
trim 49, band 10, vctrl 1.046 V after three pump-off runs) settled without a
slip: 127, -161, -149, -96, -58, -27, -17, -6 ps every tenth cycle from the
first enabled one, then -3.3 ps static, and 4.2 ps over the last 200 cycles
(read from the run's settling waveform while its whole-deck step run was still
going). The tt run of the same landing started before the fix, with the
divider free from t = 0, and settled as before: 16.6 ps over the last 200
cycles, -0.8 ps static.

The run's length was not changed to hide the slip. The row
`pasquad:spec:lock_settle` was taken out of `signoff/pending` with the fix; the
ss corner with the fix is judged in the whole `signoff run` alone.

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
settling run's growth therefore came from outside the loop's linear dynamics,
which agrees with the cause found above: the PFD paired the edges the wrong
way at the start, and the pump drove vctrl to the rail.
