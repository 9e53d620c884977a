# Held lock's high edge at tt once the trim reads the ring settled

With the free-running window moved to 28-44 ns (`ringdiv-trim-step-ff-window.md`),
`signoff sim signoff/pasquad.toml ringdiv --corner tt` (schematic, 27.5 CPU
minutes) read the held code's worst high edge at 3.0263 GHz (ring_hold_high,
at least 3.03), at 85 C and 1.71 V. The other ring rows at tt were met: trim
code 33 (residual -0.28 %), step 1.36 %, span 2.82, overlap 13.2 %, lock
2.4562 to 3.2175 GHz, held low edge 2.5443 GHz, code 0 at the far condition
1009.3 MHz.

The trim search now keeps code 33 where it had kept 31. Read from one 44 ns
run each (scratch, tt), the codes run at:

| code | 10-28 ns (earlier window) | 28-44 ns (settled) |
|---|---|---|
| 31 | 753.72 MHz | 764.01 MHz |
| 32 | 742.77 MHz | 754.64 MHz |
| 33 | 736.36 MHz | 747.90 MHz |

The earlier window read every code about 1.5 % slow, so the search kept a
faster code, and the held range sat about 1.5 % higher. The logic counts the
ring over 128 reference cycles, long after the reset has settled, so the
settled reading is the one the logic sees and code 33 is its choice. At
85 C and 1.71 V the ring at code 33 runs free at 715.6 MHz, and divide by 4
holds only up to 3.0263 GHz.

Cause: the lock range of the held code has about 4 MHz too little room above
3.0 GHz at the hot, low-supply end once the trim is made on the settled
frequency. The earlier pass came from the trim's reading, not from the ring.

Fix, not made here: more lock range above the trimmed centre, or less drift
of the held code towards the hot, low-supply end, in the cell. The cell was not
changed on this branch.
