# acquisition_never_locks failed the dead-VCO check

After the dead-VCO count was added, acquisition_never_locks ended in cal_fail
during the band search. Its plant kept band 7 80 MHz low by spacing the bands
172 MHz apart, so that band 7 was the nearest. The band two steps away then
lay at 2.576 GHz, below the corner table's lower lock edge at tt (2.749 GHz),
and the ring, pulled to about 736 MHz, counted within 2 of band 7's locked
730 MHz at W = 256.

The logic behaved as the rule says: the check relies on both bands lying
inside the ring's lock, which real band steps (23 to 33 MHz) give. The plant
was not a possible VCO. The case now keeps band 7 28 MHz low on the usual
residual plant and moves the VCO 52 MHz lower once acquisition starts, which
needs the same 1.85 V of vctrl.
