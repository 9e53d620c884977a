# Memory of the whole-deck step run

A CI run of b972b36 ended in SIGNOFF FAIL for pasquad. Its printed tail
showed no failed item, but the goal check listed every figure the run had
measured, and `lock_count`, `lock_settle`, `lock_sign` and
`model_agreement` were missing from it, while `lock_typical_*` were there.
The loop bench had failed at ss or ff, and the run's CPU total was 28 minutes
below the CI run of 278bae1, about one whole-deck step run.

## Cause

The whole deck's `.control` block wrote eight vectors, but with no `.save`
ngspice kept every node and branch of the deck, 2843 vectors with the ring
divider extracted. A 50 ns copy of the ff step deck grew from 667 MB to
836 MB of resident memory, 22.4 kB a stored time point, so the 2.29 us step
run (345500 points) needs about 7.7 GB. The three corners reach their step
runs within minutes of each other, about 23 GB together, on a machine with
23 GB and no swap. The CI run of 278bae1 passed with the same runs, so the
failed run was most likely one of them killed for memory. Its log was not
at hand to confirm this.

## Fix

The whole deck has a `.save` line with exactly the vectors that it writes,
and a 0.2 ns copy of the deck lists nine vectors (time and those eight).
`.ci/run` now prints the failed items and the last lines of any bench log
with an error after the run, where a short tail of its output still shows
them.
