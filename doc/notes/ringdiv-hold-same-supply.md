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

## Attempt 2: a header-only stage on the new ib_ring

Variant H3 of attempt 1 was built as a circuit. The fully-on pull-ups and
their gate were removed, and each stage's header went to 16.8/0.3 (3x), so
the header carries the whole stage current and all of it is injected through
the 34 fF coupling capacitor. The wire estimates of
`ringdiv-wire-estimates.md` were added as capacitors on every node (phase
nodes, header tops, injection gates, trim lines, enable). Trim6 still doubles
the bias diode. ib_ring came from the bias cell's new gate-source over R
branch (`bias-ring-branch.md`), whose diode W/L of 0.5 gives about
-0.05 %/K. Before that branch was available, the ring was sized with an ideal
20 uA sink falling 0.05 %/K written into a scratch copy of the bias cell.

Sizing runs used scratch copies of the ringdiv bench's free-running deck at
tt, ss and ff (schematic, with the wire estimates, about 6 s a run, four runs
at once, 2 to 5 minutes a variant). Each found its code by the logic's search
at the corner and then ran the trim's ends and the held code at the hold
conditions. The top bit's ratio (code 0 over code 64) and the halves' overlap
were what limited every variant:

| variant (scratch, schematic) | ib_ring | code 0 over code 64, tt / ss / ff | span, tt / ss / ff | overlap (%), tt / ss / ff | largest step (%) |
|---|---|---|---|---|---|
| H3, header 16.8, diode top bit | ideal | 1.75 / 1.46 / 2.22 | 2.96 / 2.45 / 3.60 | -4.8 / 7.9 / -19.5 | 1.16 |
| H3 | bias cell | 1.75 / 1.55 / 2.05 | 2.96 / 2.59 / 3.43 | -4.8 / 3.7 / -16.9 | 1.21 |
| header 19.6, bank 1.2x, slow diode 0.8 | ideal | 1.51 / 1.31 / 1.82 | 2.69 / 2.27 / 3.25 | 11.9 / 22.0 / -2.0 | 1.41 |
| header 19.6, bank 1.2x, slow diode 0.6 | bias cell | 1.37 / 1.28 / 1.49 | 2.43 / 2.23 / 2.67 | 21.2 / 23.0 / 16.8 | 1.27 |
| header 19.6, bank 1.25x, slow diode 0.7 | bias cell | 1.44 / 1.33 / 1.59 | 2.60 / 2.35 / 2.89 | 17.4 / 20.6 / 10.7 | 1.41 |
| header split 6.5 + 13.1 switched off by trim6, bank 1.25x | ideal | 1.68 / 1.39 / 2.07 | 3.07 / 2.51 / 3.58 | 3.7 / 16.0 / -8.4 | 1.41 |
| header 16.8, top bit a 56-unit gate capacitor, bank 1.2x | ideal | 1.50 / 1.48 / 1.51 | 2.05 / 2.02 / 2.09 | 2.5 / 2.3 / 3.1 | 0.89 |

A current step in a header-only stage moves the frequency by a ratio that
depends on the corner, about 1.5x at ss and 2.0 to 2.2x at ff for the same
halving of ib_ring. The likely reason is the inversion level. At ss (85 C,
1.71 V) the diode and the header run in strong inversion and the header acts
nearly as a resistor, whose conductance falls by about the square root of two.
At ff (-40 C, 1.89 V) they run nearer moderate inversion and the stage follows
the current itself. Meanwhile the
capacitive bank's half spans only 1.62 to 1.69x. A top bit large enough for a
span of 2.5 at ss leaves the halves apart at ff, and one small enough for the
halves to overlap at ff leaves the span short at ss. Splitting the header and
switching one part off gave the same spread, and a capacitive top bit, which
moves every corner alike, lost code 0's speed to its own off-state load and
reached a span of only 2.0. The as-drawn ring's top bit also turned off half of
the fully-on path, whose current does not follow ib_ring, and its halves
overlapped at every corner.

The held code followed the ideal law's prediction. With the bias cell's
ib_ring, the H3 sizing moved at most -3.3 % at tt (-40 C, 1.80 V), -4.7 % and
+3.3 % at ss and +0.9 % and +4.8 % at ff (scratch, free-running). The lock
range is not centred on four times the free-running frequency. At ss it
reached -14.7 % and +6.7 % of it (scratch, ideal ib_ring), so a held code that
runs fast keeps more margin than one that runs slow.

The H3 sizing, being the one that best held the code, was run on the ringdiv
bench at ss, then ff, then tt (schematic with wire estimates, bias cell's
ib_ring):

| figure | ss | ff | tt | row |
|---|---|---|---|---|
| trim code, residual | 18, -0.36 % | 50, +0.58 % | 36, +0.23 % |  |
| code 0, code 127 (MHz) | 880.9, 339.8 | 1153.6, 336.3 | 1031.3, 348.8 |  |
| largest step (%) | 1.16 | 1.43 | 1.22 | ring_trim_step, at most 1.5 |
| span | 2.59 | 3.43 | 2.96 | ring_trim_span, at least 2.5 |
| overlap (%) | 3.68 | -16.95 | -4.80 | ring_trim_overlap, at least 1 |
| lock (GHz) | 2.4900 to 3.2513 | 2.3550 to 3.6338 | 2.4300 to 3.3937 | ring_lock_low/high, 2.93 / 3.07 |
| held code, worst low edge (GHz) | 2.2912 | 2.7412 | 2.5463 | ring_hold_low, at most 2.97 |
| held code, worst high edge (GHz) | 3.1463 | 3.3150 | 3.2025 | ring_hold_high, at least 3.03 |
| code 0 at the far condition (MHz) | 910.3 | 1152.8 | 1000.2 | ring_fast_far, at least 866 |
| ring power at lock (mW) | 0.96 | 1.50 | 1.21 | 1.5 at tt |
| wall time, CPU time (min) | 6.9, 23.1 | 7.9, 23.2 | 10.9, 36.7 |  |

Held code in detail (free-running at the code, lock there):

| corner | hold condition | free-running (MHz) | lock (GHz) |
|---|---|---|---|
| ss, code 18 | -40 C, 1.89 V | 771.9 | 2.2912 to 3.6862 |
| ss, code 18 | -40 C, 1.71 V | 712.4 | 2.0700 to 3.1463 |
| ff, code 50 | 85 C, 1.71 V | 761.5 | 2.6025 to 3.3150 |
| ff, code 50 | 85 C, 1.89 V | 790.7 | 2.7412 to 3.5850 |
| tt, code 36 | -40 C, 1.89 V | 739.0 | 2.2275 to 3.5737 |
| tt, code 36 | 85 C, 1.71 V | 731.7 | 2.4600 to 3.2025 |
| tt, code 36 | -40 C, 1.80 V | 727.2 | 2.1525 to 3.3788 |
| tt, code 36 | 85 C, 1.80 V | 754.1 | 2.5463 to 3.3788 |

The held code now stays inside the lock range at the same supply as well as at
the far extreme at all three corners, and the hold rows are met at tt, ss and
ff (against 3.011 GHz at tt, 3.320 GHz at ff and 2.807 GHz at ss before).
Code 0 at ss reaches 910 MHz at -40 C and 1.89 V (ring_fast_far met at every
corner) but 830 MHz at -40 C and 1.71 V, short of 866 MHz. The halves of the
top bit miss overlapping at tt (-4.80 %) and ff (-16.95 %), where they
overlapped before, as the scratch runs predicted. Ring power at lock is
1.21 mW at tt, within 1.5 mW.

Cause: the top bit halves ib_ring, and the header turns that into a frequency
ratio of 1.55 at ss and 2.05 at ff, while a half of the capacitive bank spans
only 1.63 to 1.67.

The sizing was not kept, because ring_trim_overlap, met before, is missed at
tt and ff. The ring stays at its first-loop sizing without wire estimates, now
on the new ib_ring, with which the ringdiv bench was not run.

## Attempt 3: a top bit that moves every corner alike

Attempt 2 shows that the holds are met and the top bit is not. Its slow diode
is the same short 1/0.3 device as the main diode, so two equal diodes split
ib_ring evenly at every corner, and the header turns that into a ratio that
depends on the corner. A slow diode with a long channel shares the current
with the short main diode differently at each inversion level, and in the runs
below it took a smaller share at ff than at ss, against the header's spread.

Scratch runs of the attempt 2 sizing with only the slow diode changed
(free-running decks, schematic with wire estimates, bias cell's ib_ring, 2 to 7
minutes a variant):

| slow diode | code 0 over code 64, tt / ss / ff | span, tt / ss / ff | overlap (%), tt / ss / ff |
|---|---|---|---|
| 1/0.3 (attempt 2) | 1.75 / 1.55 / 2.05 | 2.96 / 2.59 / 3.43 | -4.8 / 3.7 / -16.9 |
| 8.7/2 | 1.31 / 1.25 / 1.36 | 2.19 / 2.08 / 2.31 | 21.7 / 21.2 / 21.4 |
| 24/2 | 1.71 / 1.62 / 1.83 | 2.91 / 2.72 / 3.07 | -3.3 / 0.2 / -8.1 |
| 14/2, bank 1.1x | 1.46 / 1.40 / 1.53 | 2.54 / 2.38 / 2.67 | 12.5 / 13.4 / 10.4 |
| 16/2, bank 1.15x | 1.51 / 1.44 / 1.59 | 2.67 / 2.51 / 2.80 | 10.2 / 11.4 / 7.8 |

The long slow diode cut the spread of the top bit's ratio (ff over ss) from
1.32 to about 1.1. With a 16/2 slow diode and the bank 1.15x as wide, the
scratch runs met the trim rows at all three corners (largest step 1.36 % at
tt, span 2.51 at ss, overlap at least 7.8 %), and the held code moved
-3.8 % to +0.4 % at tt, -5.0 % and +1.9 % at ss and +2.0 % and +5.6 % at ff,
as in attempt 2. The larger bank costs code 0 about 4 %: 863 MHz at ss, -40 C
and 1.89 V, 3 MHz short of ring_fast_far, and 793 MHz at -40 C and 1.71 V. A
header about 5 % wider should restore it. That sizing was not run, no cell was
changed, and the ringdiv bench was not run for this attempt.

## Attempt 4: header-only stage sized with its top bit

Attempts 2 and 3 left the top bit's halves apart. This attempt built H3 again
with the header, top bit and bank sized together. The fully-on pfets and their
gate were removed, so the header is each stage's only pull-up and all of the
stage current is injected through the coupling capacitor. The wire estimates
of `ringdiv-wire-estimates.md` were placed on every node (phase nodes, header
tops, injection gates, trim lines and enable). ib_ring comes from the bias
cell's gate-source over R branch (20 uA at tt falling 0.05 %/K, 17.5 uA at ss
and 23.4 uA at ff), used as committed. Header, top bit and trim bank were then
sized together on scratch copies of the ringdiv bench's free-running deck
(schematic, one 28 ns run a point, four runs at once).

The top bit switches a second diode beside the ring's own (trim6), which
divides the header current. Its frequency ratio is not the same at every
corner, because the header carries the stage's whole current at ff but is
partly in triode at ss. For a current ratio r the frequency moves about as
r^0.52 at ss, r^0.69 at tt and r^0.88 at ff. The ratio must stay inside each
half's span at ff for the overlap and still reach a span of 2.5 at ss, and the
bank that gives each half its span also sets the largest step. Variants
(free-running at the corner's own condition, step the largest of codes 0 to 1,
31 to 32, 62 to 63 and 64 to 65):

| variant | header / diode (um) | top bit's current ratio | bank | tt step, span, overlap | ss step, span, overlap | ff step, span, overlap |
|---|---|---|---|---|---|---|
| k0 | 16.8 / 1 | 2.0 | 1x | 1.21, 2.96, -4.8 | 0.99, 2.59, 3.7 | 1.07, 3.43, -16.9 |
| k1 | 28 / 2 | 2.0 | 1x | 1.12, 3.05, -3.5 | 1.06, 2.71, 3.2 | 1.10, 3.49, -15.1 |
| k2 | k1, 64 fF coupling | 2.0 | 1x | 1.12, 3.10, -3.4 | 1.07, 2.77, 3.0 | 1.47, 3.53, -14.9 |
| v1 | 18.5 / 1 | 1.7 | 1.2x | 1.19, 2.61, 14.3 | 1.12, 2.37, 17.8 | 1.53, 2.90, 8.0 |
| v2 | 18.5 / 1 | 1.8 | 1.2x | 1.19, 2.74, 10.0 | 1.31, 2.45, 15.0 | 1.53, 3.11, 0.7 |
| v4 | 20 / 1 | 1.75 | 1.35x | 1.29, 2.70, 16.4 | 1.25, 2.44, 20.8 | 1.43, 3.02, 9.0 |
| w1 | 20 / 1 | 1.85 | 1.35x | 1.29, 2.83, 12.3 | 1.43, 2.53, 17.8 | 1.30, 3.24, 2.0 |
| w2 | 20.5 / 1 | 1.8 | 1.4x | 1.29, 2.77, 15.7 | 1.68, 2.49, 20.5 | 1.32, 3.14, 7.1 |
| w3 | 20 / 1 | 1.9 | 1.35x | 1.29, 2.91, 10.3 | 1.25, 2.57, 16.3 | 1.31, 3.34, -0.9 |

The holds of k0 to k2 (drift of the held code's free-running frequency at the
hold conditions) stayed within -3.3 to +0.3 % (k0) and -6.8 to +1.8 % (k2) at
tt, -4.7 to +3.3 % and -6.6 to -4.2 % at ss, and +0.9 to +4.8 % and +6.5 to
+9.0 % at ff. At a ratio of 2 the halves did not overlap at tt and ff. A
capacitive top bit was also tried (bank doubled, top bit 112 to 128 units,
headers 34 to 44 um on a 2 um diode). Its ratio is the same at every corner
(overlap -0.5 to +2.7 % at all three), but the span reached only 2.26 to 2.43
and code 0 ran at 507 to 542 MHz at ss. The stage is then limited by its own
strength, and a stage strong enough would need close to twice the ring power.

The sizing taken to the bench is w1 with bit 4 of the bank 2.5 % narrow. The
bench at ss found a step of 1.55 % on w1 itself, at the carry into bit 4 in
the slow half (codes 79 to 80), while the same carry in the fast half was
0.98 %. Bit 4 at 0.95 brought both carries to about 0.2 % (scratch runs) but
would widen the carry into bit 5, so 0.975 was taken.

The ringdiv bench was run on the committed cell at ss, ff and tt, one corner
after the other with four runs at once (schematic with wire estimates). Its
first ss run, on w1 with bit 4 at full width, met every row but the step
(1.55 %, 6.3 minutes wall, 22.0 CPU minutes). The runs of the committed cell:

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim code, residual | 31, +0.02 % | 14, -0.37 % | 45, -0.35 % |  |
| largest step (%) | 1.47 | 1.44 | 1.48 | ring_trim_step, at most 1.5 |
| span | 2.83 | 2.52 | 3.23 | ring_trim_span, at least 2.5 |
| overlap (%) | 12.2 | 17.7 | 1.9 | ring_trim_overlap, at least 1 |
| lock (GHz) | 2.5013 to 3.2700 | 2.5875 to 3.1838 | 2.4112 to 3.4238 | ring_lock_low/high, 2.93 / 3.07 |
| held code, worst edges (GHz) | 2.5913, 3.0750 | 2.4788, 3.0788 | 2.7075, 3.0975 | ring_hold_low/high, 2.97 / 3.03 |
| held code, drift at the hold conditions (%) | -4.1 to -0.1 | -4.7, +6.8 | -2.5, +2.7 |  |
| code 0 at the far extreme (MHz) | 991 | 935 | 1136 | ring_fast_far, at least 866 |
| code 0 at -40 C, 1.71 V (MHz) |  | 825 | | at least 866 (DR-19) |
| ring power at lock (mW) | 1.32 | 1.03 | 1.66 | 1.5 at tt |
| wall time, CPU time (min) | 10.2, 35.3 | 6.8, 22.2 | 7.3, 22.0 |  |

Every ring row is met at the three corners, and the hold rows, missed before
at tt, ss and ff, are met with the wire estimates in, so the cell was kept.
Before this attempt the held code drifted 8 to 26 % at the same supply, and it
now stays within -4.7 and +6.8 %. The margins left are small: span 2.52 at ss,
overlap 1.9 % at ff, step 1.48 % at ff and the held high edge 3.075 GHz at tt
(85 C, 1.71 V) against 3.03 GHz. The lock range at ss is +6.5 % above the
trimmed centre, short of the +7 % budget, and code 0 at ss, -40 C and 1.71 V
still misses 866 MHz (825 MHz, 652 MHz before). Each header's 20/0.3 gate
behind the 34 fF coupling capacitor also loads the VCO's tank more than the
5.6/0.3 header did: two series pairs of 34 fF and about 55 fF of gate, about
40 fF a tank node in place of about 20 fF (hand estimate, not simulated). The loop bench was not run on the new ring.
