# Trim step at ff read while the ring still settles

In the clean-clone CI run of 73b6926 (schematic) the ringdiv bench at ff read
a largest trim step of 1.83 % (at most 1.5), between codes 66 and 67 of the
slow half at the corner's own condition (-40 C, 1.89 V). The same pair is one
unit of bit 0, which steps 1.2 to 1.4 % everywhere else in that run. The CI
run of 86bafcd had met the row at ff.

The free-running frequency is averaged from 10 to 28 ns. Read from the same
run's waveforms over later windows, the slow half is still speeding up there
(code 67: 647.1 MHz from 10 ns, 655.7 MHz from 15 ns, 657.5 MHz from 20 ns,
code 68: 638.8, 647.0 and 648.7 MHz). The bench's reset pulse lifts the
ring's bias diode to vdd, and the gate node, with the second diode of the slow
half on it, returns through the bias cell's 20 uA over several nanoseconds,
so each code is read partly before it settles and the error differs from run
to run of neighbouring codes by more than a step's tolerance allows.

Fix, not made yet: read the free-running frequency in a window that starts
after the bias node has settled (from 20 ns, with the run 8 ns longer) and
check the settling on the slowest code at each corner. The row stands in
`signoff/pending` at ff until the bench is run again with that window.
