# Ring trim short of 750 MHz at the slow and cold crossing

`make crossings` ran the ring divider's bench (`pasquad.ringdiv.RingBench`, with
the bias cell, phase buffers, lanes' loads and the feedback divider) on the
schematic at ss, 1.71 V, -40 C with resistors and capacitors high.

The fastest trim code (0) runs free at 652.3 MHz and the slowest (127) at
214.0 MHz. The design review asks for at least 866 MHz at code 0 at this
crossing (787.5 MHz, 750 MHz with 5 % to spare, plus 10 % for wiring). The
logic's search therefore ends at code 0 with a residual of -13.0 % against
750 MHz, where the calibration rule expects at most about ±1.1 %. The ring
still divides by 4 at both 2.93 and 3.07 GHz at code 0, because its lock
range with the 0.8 V injection is wide, but a trim that ends at an end of its
range this far from the target is what the logic reports as cal_fail, and the
band search's sign argument assumes a residual under 1.5 %.

Cause: the stages are starved from ib_ring, which the bias bench reads at
13.7 uA at this crossing against 20.0 uA at tt, and the supply is at its low
end. At ss the code-0 frequency is 886 MHz at 85 C and 1.71 V and about
813 MHz at -40 C and 1.89 V (design review, DR-19). At -40 C and 1.71 V it
is 652 MHz, so the low supply costs another 20 % when cold, more than the
trim's fast end keeps in reserve.

Fix: not made here. The ring's stage and its bank must be made faster at this
crossing (code 0 at least 866 MHz with the wire estimates on), keeping the
trim's step, span and overlap rows at the three corners. The case stands in
`signoff/pending` as `crossings-ringdiv-slow-cold` until `make crossings`
shows it met.
