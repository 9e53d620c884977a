# Trim span at ss once the ring is read settled

With the free-running window moved to 28-44 ns (`ringdiv-trim-step-ff-window.md`),
`signoff sim signoff/pasquad.toml ringdiv --corner ss` (schematic) read a trim
span of 2.49995 (at least 2.5), code 0 at 890.86 MHz and code 127 at
356.35 MHz. The same bench had read 881 and 348 MHz, a span of 2.53, from its
earlier window of 10-28 ns. Every other ring row at ss was met in the same run
(step 1.36 %, overlap 19.2 %, lock 2.5725 to 3.1688 GHz, held code 2.4638 to
3.0750 GHz, code 0 at the far condition 968.3 MHz).

Runs of 60 ns at ss (scratch, the bench's deck) settle at 891.9 MHz for
code 0 and 356.8 MHz for code 127, a span of 2.4997, so the miss is not the
window. The slow end had been read about 2.5 % low while the bias still
recovered from the reset, and the fast end only 1.2 % low, which made the
span look 1.2 % wider than the ring's.

Cause: the schematic ring's span at ss is 2.500 within the bench's accuracy
(about 0.05 %, from the step size), with no margin. The earlier pass came from
the unsettled reading.

Fix, not made here: the span needs margin in the cell (a wider trim bank or a
slower code 127 at ss), which belongs to the cell's resizing. The cell was not
changed on this branch.
