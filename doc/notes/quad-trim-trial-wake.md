# Trim trials read while the ring's bias still wakes

Since every run starts the ring from its reset (`quad-start-from-reset.md`),
a trim trial no longer reads a settled ring. The ring starts to oscillate at
about 15 ns and its frequency then rises for some 60 ns, the last part with a
time constant of about 8 ns. A trial is read over 48 to 58 ns, which
`quad-trim-trial-settling.md` had placed within 0.1 % of the settled frequency
when the ring started from a preset.

Sample 1's trial at code 27 (the code its search chooses), run again for
150 ns as a scratch run at the bench's 20 ps steps, reads:

| window (ns) | 28 to 38 | 38 to 48 | 48 to 58 (the trial) | 58 to 68 | 78 to 88 | 138 to 148 |
|---|---|---|---|---|---|---|
| frequency (MHz) | 634.50 | 722.12 | 748.95 | 756.73 | 759.91 | 760.49 |

The trial reads 1.5 % below the settled ring, about two trim steps, so the
search chooses a code about two steps faster than the logic would choose from
its counts of 1.37 us a trial, and `ring_free_mhz` is not the settled
frequency. The locked run is read over 44 to 56.7 ns, at the same point of the
ring's wake, where the ring at that code runs near 750 MHz, so the spacing is
read with the ring near its own frequency, as the logic's trim would leave it.
With the VCO steady, sample 1's worst spacing moves from 3.931 deg read from
36 ns to 3.905 deg from 44 ns and 3.898 deg from 50 ns, so the ring is close to
settled for that reading.

The fix is to read the trim trials and the locked run once the ring has woken,
from about 80 ns, with each run some 30 ns longer. This has not been made: it
costs about half as much CPU again, against a budget that the bench already
misses (`quad-cpu-budget.md`), and it moves every sample's trim code.
