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

## On the header-only stage

`make crossings` ran again after the ring became a header-only stage with wire
estimates on the bias cell's falling ib_ring (`ringdiv-hold-same-supply.md`,
attempt 4). Schematic, 9.3 minutes wall, 17.8 CPU minutes on two processes.

| crossing | code 0 (MHz) | trim code, residual | divides by 4 at 2.93 and 3.07 GHz | toggles after a 0 V ramp (100 to 140 ns) |
|---|---|---|---|---|
| ss, 1.71 V, -40 C, R and C high | 825 | 9, -0.04 % | yes | no |
| ff, 1.71 V, 85 C, R and C low | 1136 | 67, +0.53 % | yes | no |
| ss, 1.71 V, 85 C, R and C low | not measured | not measured | not measured | not measured |
| ff, 1.89 V, -40 C, R and C high | 832 | 9, -0.63 % | yes | no |

The trim now ends inside its range at the slow and cold crossing (652 MHz at
code 0 and a -13.0 % residual before), but code 0 is still short of 866 MHz
there and at ff, 1.89 V, -40 C with R and C high.

Two new misses came with the stage. After a 0 V ramp the ring leaves its start
state at about 95 ns at the slow and cold crossing and then toggles with half
periods near 20 ns, because the bias cell's new ib_ring branch is still coming
up (it settles in about 0.4 us after en at ss, -40 C, `bias-ring-branch.md`).
The old stage's fully-on pull-ups gave it current at once. The ring does not
latch in these runs, but it does not reach the eight toggles in 40 ns that
the check counts. At ss, 1.71 V, 85 C with R and C low, the slowest code (127)
did not oscillate at all in the free-running run: every phase node sat near
77 mV after the start pulse, while code 0 ran at about 950 MHz in the same
deck. The likely cause, not yet confirmed by a run, is that the top bit's
second diode takes part of ib_ring and leaves the header too little current
to pull the stage up against its nMOS. A stalled ring counts no edges, which
the logic's search would read as a ring too slow, so it would move to faster
codes.

Fix: not made here. The slowest codes need a floor on the header current (or
the top bit's diode sized against it at that crossing), and the ramp check
needs the ring's current up within its window or a window that waits for the
bias cell. The cases stand in `signoff/pending` as `crossings-ringdiv-ramp`
and `crossings-ringdiv-stall`.

A later run of that crossing alone (`python -m benches.crossings --crossing
slow_passives_low --task ringdiv`, schematic, after the ringdiv bench's
restart from reset) stopped at code 0, not 127, and its operating point
explains the stall. The deck's DC solution converged directly with every
stage's two outputs equal: stages 0 and 2 at 85 mV, stages 1 and 3 at
1.40 V, the headers fully on. That is the common-mode state of four
inverting stages (`ringdiv-common-mode-latch.md`), and the 0.35 ns reset of
stage 0 alone does not pull the ring out of it. The earlier guess about the
top bit's diode is withdrawn. Which code lands in the state depends on where
the operating point converges, so the fix is the one the ring needs anyway:
no common-mode state by construction.
