# Trim step at ff read while the ring still settles

In the clean-clone CI run of 73b6926 (schematic) the ringdiv bench at ff read
a largest trim step of 1.83 % (at most 1.5), between codes 66 and 67 of the
slow half at the corner's own condition (-40 C, 1.89 V). The same pair is one
unit of bit 0, which steps 1.2 to 1.4 % everywhere else in that run. The CI
run of 86bafcd had met the row at ff.

The free-running frequency was averaged from 10 to 28 ns. Read from the same
run's waveforms over later windows, the slow half is still speeding up there
(code 67: 647.1 MHz from 10 ns, 655.7 MHz from 15 ns, 657.5 MHz from 20 ns,
code 68: 638.8, 647.0 and 648.7 MHz). The bench's reset pulse lifts the
ring's bias diode to vdd, and the gate node, with the second diode of the slow
half on it, returns through the bias cell's 20 uA over several nanoseconds,
so each code is read partly before it settles and the error differs from run
to run of neighbouring codes by more than a step's tolerance allows.

Cause: the free-running window started before the ring's bias had recovered
from the bench's reset.

## Settling measured

Runs of 60 ns of the bench's free-running deck (schematic, scratch, one
thread each) give the frequency averaged from each start time to 60 ns:

| corner, code | from 20 ns | from 25 ns | from 30 ns | from 40 ns |
|---|---|---|---|---|
| ff, 67 | 658.42 | 658.58 | 658.62 | 658.63 |
| ff, 0 | 1205.46 | 1206.01 | 1206.21 | 1206.31 |
| ss, 0 | 890.61 | 891.11 | 891.47 | 891.8 (from 45 ns) |
| ss, 64 | 647.42 | 647.94 | 648.21 | 648.4 (from 45 ns) |
| tt, 0 | 1056.95 | 1057.71 | 1058.00 | 1058.2 (from 45 ns) |

The fast codes settle last, and ss is the slowest corner, with a time
constant near 9 ns. A window from 20 ns would still read code 0 at ss 0.4 %
low, and its two halves would differ by about 0.4 %.

## Fix

The free-running window is now 28 to 44 ns (the run is 16 ns longer). The
reader splits the window's edges into two halves and refuses a run whose
halves differ by more than 0.15 %, which bounds the window's own error near
0.1 %, a fifteenth of the step limit. A refused run is run once more, 16 ns
longer with its window moved as far, and a second refusal fails the bench.
The bench prints how many runs were extended. The same reader serves every
user of `RingBench.free_running`, the model bench's ring table and the
crossings among them.

## Result

`signoff sim signoff/pasquad.toml ringdiv --corner ff` (schematic, with the
new window and no other change) met every ring row at ff, with no run
extended and none restarted from reset:

| figure | value | row |
|---|---|---|
| trim code, residual | 47, +0.12 % |  |
| largest step (codes 64 and 65) | 1.38 % | ring_trim_step, at most 1.5 |
| codes 66 and 67 | 667.4 and 658.6 MHz, 1.34 % |  |
| span | 3.26 | ring_trim_span, at least 2.5 |
| overlap | 2.43 % | ring_trim_overlap, at least 1 |
| lock | 2.3813 to 3.3825 GHz | ring_lock_low, ring_lock_high |
| held code, worst edges | 2.6738 and 3.0600 GHz | ring_hold_low, ring_hold_high |
| code 0 at the far condition | 1154.7 MHz | ring_fast_far, at least 866 |

The bench took 29.8 CPU minutes at ff with three ngspice runs at a time.
