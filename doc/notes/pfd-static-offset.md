# PFD and pump: static phase offset from the output pairs' skew

The loop's settling run showed a static phase error of 26.4 ps at ss (3.8 ps
at tt, 3.3 ps at ff) against a budget of 15 ps. The PFD bench gained a figure
for it: vcp is held at vdd/2, the pump's net charge is integrated over each of
the 17 cycles of the phase sweep, and the static offset is the phase error at
the pins at which the line through those charges crosses zero. Before the
change it gave -4.7 ps at tt, -9.4 ps at ss and +2.8 ps at ff (schematic,
benches/pfd.sp; negative means fb leads ref in lock).

The causes at ss were taken in turn:

| cause | run at ss | share of the offset |
|---|---|---|
| up and down current mismatch | pump bench: 0.1 to 1.1 % pulsed over 0.5 to 1.3 V, pulses of 207 ps | at most 2.3 ps |
| pump alone, buffer offset and switch charge included | pump bench: net charge of two 250 ps pulses | 1.9 to 3.2 ps over 0.5 to 1.3 V |
| leakage | pump bench: 0.015 nA with en low | below 0.001 ps |
| input edges | PFD bench with fb from a 32 ps edge (as the settling run's divider) instead of the reference buffer | moves the offset by 2.3 ps, to -7.1 ps |
| skew of up against upb and dn against dnb | PFD bench: upb falls 6.5 ps after up rises and rises 2.1 ps after it falls | the rest, about 5 ps |

The pump steers its up source to vcp with upb and to the dump node with up,
and its down source to vcp with dn and to the dump node with dnb. When the
complements lag, the up source is briefly connected to neither node and the
charge on its drain reaches vcp when the switch closes, while the down source
is briefly connected to both and loses part of its current to the dump node.
Both add up charge, so the loop settles with fb early. The skew comes from the
nor path (pass gates and a series pMOS pair) against the nand path, which move
differently over the corners: the complement lags by 6.5 ps at ss and leads
by 10.9 ps at ff. Over the three corners the offset follows about
-4.3 ps - 0.6 (on skew + off skew).

The fix is a weak cross-coupled inverter pair across each output pair
(1.26 / 0.63 um against the 4 / 2 um output inverters), which holds the two
outputs closer to complementary. The same bench then gives -4.8 ps at tt,
-8.1 ps at ss and -1.5 ps at ff: the spread over the corners falls from
12.2 ps to 6.6 ps and the largest magnitude from 9.4 ps to 8.1 ps. The keeper
does not reduce the skew at tt (on -4.0 ps, off +5.1 ps there), and about
4 ps of the offset at every corner is the pump's own.

The PFD and pump at ss give 9.4 ps before the change, not the 26.4 ps of the
settling run, and the difference has not been traced. The settling run was
not repeated here. Its operating point, the behavioural divider's edge and its
50 ps largest time step (a quarter of the PFD's pulse) are the parts of it
that these benches do not share.
