# Ring hold at the same supply

The hold rows first held the trimmed code only at the far extreme, which pairs
-40 C with 1.89 V and 85 C with 1.71 V. On this ring the supply moves the
frequency the same way as temperature does at a fixed supply, so the two partly
cancel there. The ringdiv bench now also holds the code at the other
temperature extreme with the corner's own supply (both extremes at typical),
and the hold rows read the worse of all of them.

Ringdiv bench, schematic, current sizing (code found at the corner):

| corner | code | hold condition | free-running at the code (MHz) | lock (GHz) |
|---|---|---|---|---|
| tt | 32 | -40 C, 1.89 V | 711.7 | 2.6025 to 3.3900 |
| tt | 32 | 85 C, 1.71 V | 760.1 | 2.7825 to 3.2775 |
| tt | 32 | -40 C, 1.80 V | 652.0 | 2.3363 to 3.1350 |
| tt | 32 | 85 C, 1.80 V | 813.8 | 3.0112 to 3.5118 |
| ss | 15 | -40 C, 1.89 V | 690.8 | 2.4975 to 3.4013 |
| ss | 15 | -40 C, 1.71 V | 559.8 | 1.9228 to 2.8072 |
| ff | 49 | 85 C, 1.71 V | 786.2 | 2.9025 to 3.3487 |
| ff | 49 | 85 C, 1.89 V | 884.1 | 3.3199 to 3.7708 |

At a fixed supply the held code runs 26 % slower at -40 C than at 85 C (ss),
and raising the supply from 1.71 V to 1.89 V makes it about 24 % faster. The
far extreme hides most of the temperature drift, and the same-supply holds miss
ring_hold_high at ss and ring_hold_low at tt and ff.

Cause: the header's current follows ib_ring, which rises with temperature, and
the fully-on pull-ups that counter it are too small to cancel it at a fixed
supply. They follow the supply instead. Making them larger (attempt 1 in
`ringdiv-wire-estimates.md`) cut the same-supply drift at ss to -8.6 % but
raised the far drift to +15 %. With a supply sensitivity near 24 %, no split of
the current between header and fully-on path keeps both holds inside a lock
range of about 9 % either side of the centre. A fix needs a stage current that
follows neither temperature nor supply, or a wider lock range. Not found yet.

## Attempt 1: the stage current's temperature law

The free-running frequency was swept at the code each corner finds with the
cell as drawn (32 at tt, 15 at ss, 49 at ff), at -40, 27 and 85 C and at
1.71, 1.80 and 1.89 V, on scratch copies of the ringdiv bench's free-running
deck (schematic, one 28 ns run a point, about 7 s each). Only ib_ring and the
fully-on path were changed. The variants were:

| variant | ib_ring and fully-on path |
|---|---|
| as drawn | 2x unit of the constant-gm core, fully-on path as drawn |
| A | ideal 20 uA sink, flat over temperature and supply (diagnostic) |
| B | ideal sink, 20 uA at 27 C falling 0.08 %/K |
| C | ideal sink, 20 uA at 27 C falling 0.12 %/K |
| D | ideal sink, 20 uA at 27 C falling 0.20 %/K |
| E | 20 uA mirrored from the V/R diode (nd) by a new 12.8/2 branch |
| F | half from the constant-gm core (1x unit), half from nd (6.4/2) |
| G | as A, with the fully-on path turned off |
| H1, H2, H3 | fully-on path off, headers 16.8/0.3 (3x), ideal sink of 20 uA at 27 C falling 0.20, 0.10 and 0.05 %/K |

Drift of the free-running frequency at the held code from the frequency at the
corner's own condition, in %. Same supply is the other temperature at the
corner's supply, far is the other end of temperature and supply.

| variant | at the corner (MHz, tt / ss / ff) | tt -40 C 1.80 V | tt 85 C 1.80 V | tt -40 C 1.89 V | tt 85 C 1.71 V | ss -40 C 1.71 V | ss -40 C 1.89 V | ff 85 C 1.89 V | ff 85 C 1.71 V |
|---|---|---|---|---|---|---|---|---|---|
| as drawn | 753 / 753 / 748 | -13.4 | +8.1 | -5.5 | +0.9 | -25.7 | -8.3 | +18.3 | +5.2 |
| A | 756 / 762 / 749 | -7.7 | +4.6 | -0.5 | -2.0 | -14.4 | +1.5 | +10.5 | -1.8 |
| B | 756 / 753 / 759 | -6.1 | +3.4 | +1.1 | -3.1 | -11.6 | +4.6 | +8.2 | -4.0 |
| C | 756 / 748 / 763 | -5.3 | +2.9 | +1.8 | -3.7 | -10.2 | +6.2 | +7.0 | -5.1 |
| D | 756 / 738 / 773 | -3.8 | +1.7 | +3.3 | -4.8 | -7.4 | +9.4 | +4.8 | -7.2 |
| E | 745 / 713 / 782 | -7.7 | +4.3 | +1.3 | -3.6 | -16.5 | +4.3 | +8.6 | -5.4 |
| F | 749 / 734 / 766 | -10.6 | +6.2 | -2.0 | -1.2 | -21.4 | -2.3 | +13.3 | -0.1 |
| G | 373 / 481 / 278 | -14.0 | +11.2 | -14.9 | +10.8 | -21.3 | -21.6 | +30.1 | +30.0 |
| H1 | 888 / 900 / 832 | +4.3 | -5.4 | +7.0 | -7.3 | +4.1 | +18.9 | -9.6 | -10.4 |
| H2 | 888 / 923 / 788 | +0.1 | -1.5 | +1.8 | -4.0 | -0.7 | +11.9 | +0.3 | -1.1 |
| H3 | 888 / 933 / 764 | -2.1 | +0.5 | -0.8 | -2.4 | -3.0 | +8.3 | +5.8 | +4.4 |

About half of the drift at a fixed supply comes from ib_ring. With a flat
current (A) the drift at ss falls from -25.7 % to -14.4 % and at ff from
+18.3 % to +10.5 %. The rest is the ring's own devices: at a fixed stage
current the ring still runs faster hot, and most at ss.

The frequency follows ib_ring weakly. A current falling 0.12 %/K (C), about
15 % over the range, moves the same-supply drift at ss by only 4 points. A
current that falls with temperature also moves the far drift by the same amount, and the supply alone makes the held
code 16 to 19 % faster from 1.71 V to 1.89 V (A). The two holds at ss are
therefore about 16 to 19 % apart whatever the current's law, against a lock
range of about 18 % in all. The steepest ideal law tried (D) places ss at
-7.4 % (same supply) and +9.4 % (far), one at each edge of a range of about
9 % either side, so no law of ib_ring alone holds the code at ss with margin.

The V/R current (E) does not help. At a fixed supply it leaves the ring
drifting more than a flat current does at ss (-16.5 % against -14.4 %), and it
follows vdd. The mix (F) lies between the two. Without the fully-on path (G)
the ring hardly follows the supply, but it runs at about half speed and drifts
more with temperature at a flat current.

A header-only stage with its current restored by a header three times as
wide (H1 to H3) follows the stage current closely, so a small slope in ib_ring
sets its temperature drift. Its supply sensitivity at ss comes back (12 to
14 % from 1.71 V to 1.89 V cold), but at 0.05 %/K (H3) every condition stays
within -3.0 % and +8.3 % of the trimmed frequency, the far hold at ss being
the closest to the lock range's edge. These runs kept the codes found with the
cell as drawn, at which H1 to H3 run 2 to 24 % fast, and the wider headers'
lock range, trim, power and code 0 at the far condition were not measured.

No circuit was changed and the ringdiv bench was not run for this attempt. The
next step is a stage as in H3 with an ib_ring branch in the bias cell falling
about 0.05 %/K (the constant-gm core's 2x unit rises with temperature, and the
V/R current did no better), resized for 750 MHz near the middle of the trim,
then checked with the ringdiv bench at tt, ss and ff.
