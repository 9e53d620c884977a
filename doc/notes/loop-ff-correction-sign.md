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

## Attempt 1

Cause: not found. The preset is taken from the behavioural settling run's
static offset (-6.1 ps at ff), so a whole deck whose own lock sits more than
10 ps away from it starts on the other side of its lock
(`loop-ten-cycle-preset.md`); the PFD's skew keeper moved the offsets of the
pump and PFD by several ps at each corner (`pfd-static-offset.md`). The whole
deck's own offset at ff was not measured.

## Attempt 2

The suspect was measured first. A whole-deck run at ff from the warm-up's
state (`lock`, described below) put the deck's own lock point at -15.4 ps,
9.3 ps earlier than the settling run's -6.1 ps. The ten cycles of attempt 1
therefore started about 19 ps behind the deck's own lock, on the right side
of it with twice the intended error, and the preset could not turn the sign.

Cause: the reading. The VCO's varactors put a 6 GHz ripple of 180 mV peak to
peak on vctrl at ff, and the net charge was read from the filter's voltages
sampled at two instants, the first and the eleventh reference edges. On the
VCO's input (0.96 pF) the ripple alone is worth up to 170 fC, against about
40 fC of net charge. Read that way, the ten cycles of the run below give
-14.0 fC, and the same waves give anything from -14 to +92 fC when both
instants are moved together by up to half a ripple period.

Fix, in `benches/loop.py`:

- Each of the filter's voltages is read as its mean over 3 ns (nine VCO
  cycles) about either end of the window, and both ends lie between pump
  pulses. The ten cycles are read from before the pump turns on to the
  middle of the cycle after the tenth edge.
- The preset is taken from the whole deck's own lock point instead of the
  settling run's offset. A 13-cycle whole-deck run from the warm-up's state
  (`lock`, run beside the settling run) places the reference so that fb lags
  it by 40 ps, then -40 ps, then 40 ps, for four cycles each. The line
  through each block's mean phase error and net charge a cycle crosses zero
  at the lock point, and a slope that is not positive fails the bench.

Single alternating cycles were tried first and gave no usable line (a
negative slope at ff). The charge of one pulse takes about two cycles to
spread from C2 and the VCO's input into C1, and at ff the filter's R1 C1 is
267 ns against the nominal 360 ns that the reading assumes, so a cycle's
charge is not held in place by the nominal capacitances. Whole blocks of
four cycles keep that error to their edges.

`signoff sim signoff/pasquad.toml loop --corner ff` (schematic, 15 min wall,
16.5 CPU min) then gave:

| figure | ff |
|---|---|
| tran_sign | 1 |
| tran_ratio | 32.004 |
| settle_err_ps (settling run, behavioural VCO and dividers) | 9.39 |
| static phase error of the settling run | -6.14 ps |
| deck's own lock point (`lock`) | -15.40 ps |
| pump's net charge a cycle against phase error | 0.655 fC/ps |
| preset from the deck's own lock point | 9.86 ps |
| net charge over the ten cycles | +33.8 fC |
| warm-up's frequency error | -0.12 MHz |
| cpu_min | 16.5 |

The three blocks of the `lock` run at ff were 33.1 ps (32.2 fC a cycle),
-61.7 ps (-30.3 fC) and 19.3 ps (22.3 fC). The line through the first two
meets the third within 0.4 fC. Over the ten cycles the phase error at the
pins went from -5.5 ps to -18.5 ps, through the deck's own lock point.

Both changes act at every corner, so tt and ss were run again with the same
bench (schematic, 16 min wall each, run side by side on two processes):

| figure | tt | ss | ff |
|---|---|---|---|
| tran_sign | 1 | 1 | 1 |
| tran_ratio | 32.0004 | 31.9982 | 32.004 |
| settle_err_ps | 10.44 | 33.21 | 9.39 |
| static phase error of the settling run (ps) | -3.45 | -27.63 | -6.14 |
| deck's own lock point (ps) | -17.48 | -32.58 | -15.40 |
| pump's gain (fC/ps) | 0.529 | 0.551 | 0.655 |
| preset (ps) | 9.99 | 9.99 | 9.86 |
| net charge over the ten cycles (fC) | +44.4 | +55.0 | +33.8 |
| cpu_min | 15.4 | 15.0 | 16.5 |

The whole deck locks 5 to 14 ps earlier than the settling run at every
corner. At tt and ss the ripple on vctrl is about 100 mV peak to peak, and
the old reading of the same waves lies within 7 fC (tt) and 14 fC (ss) of the
new one, which is why only ff turned.

Status: `pasquad:spec:lock_sign` is met at every corner.
