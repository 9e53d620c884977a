# vco_dead ended on the end-band check

After the corner table was regenerated from the model bench's run at tt, the
vco_dead case failed its own check that the band two steps away had been
counted. With no injection the ring ran at its trimmed frequency, a little
below 750 MHz, so every band trial read below 128 and the search kept band 0.
Band 0 then counted more than one away from 256 and failed as out of the
pump's reach before the far band was counted.

The logic was right: a dead VCO ends in cal_fail either way, and which check
catches it depends on the trim's residual. The case was meant to reach the
dead-VCO count, so its ring is now scaled to run 0.1 % fast at the trimmed
code. Every trial then reads 128 or 129, the search ends at band 14 or 15
inside the end check, and only the count of the band two steps away can fail
it.
