# Ring divider with wire estimates: sizings not kept

Wire estimates from a floorplan of the four stages (a 2 x 2 block of stages of
about 14 x 24 um, 0.15 fF a um of minimum metal 1 and 2) were added to the ring
as capacitors on every node:

| nodes | route | estimate |
|---|---|---|
| ph0 to ph315 (eight phase nodes) | 40 um | 6 fF each, about 17 % of the node |
| header tops | 20 um | 3 fF |
| injection gates | 13 um | 2 fF |
| trim lines 0 to 5 | 65 um | 10 fF |
| trim line 6 | 13 um | 2 fF |
| enable and fully-on gate | 60 um | 9 fF |

With them, code 0 of the ring as it stands fell from 886 MHz to 737 MHz at ss
(85 C, 1.71 V) and to 539 MHz at ss, -40 C, 1.71 V, against the 866 MHz that
DR-16 and DR-19 ask (787.5 MHz and 10 % for drawn wiring). At the low supply
and cold the pull-up current came mostly from the header, whose mirrored
current falls with temperature, while the two 0.65 um fully-on pfets were too
small to make up for it.

## Attempt 1

The fully-on path was made 1.5 um always on plus 3 um switched off by trim6,
the main pfets 5 um (4 before), the header 4.2/0.3 (5.6 before), and the trim
units 1.2 times wider. Because the stronger fully-on path collapsed the lock
range to about 2.93-3.04 GHz, each fully-on gate was also injected through its
own 34 fF MIM capacitor. The phase buffers' output pfet went to 31 um for the
80 ps edge at the samplers.

Runs (ringdiv bench, schematic with wire estimates): at ss the trim found code
30 (residual -0.32 %), code 0 ran at 983 MHz at 85 C and 891 MHz at -40 C
(both at 1.71 V), step 1.10 %, span 2.57, overlap 7.3 %, lock 2.786 to
3.084 GHz, buffer edges 79.5 ps. But the held code moved -8.6 % cold at the
same supply and about +15 % cold at 1.89 V against only +2.5 % of lock range
above the centre, so both hold rows failed at ss (lock 2.381 to 2.907 GHz at
-40 C and 1.71 V; 3.0 GHz not locked at -40 C and 1.89 V), and at ff the top
bit's halves no longer overlapped (-1.58 %). The ss bench took 35 minutes and
ran into its time-out; tt was not run. The six injection capacitors on each
tank node would also add about 17 fF a side to the VCO's tank.

Cause: the fully-on path that carries most of the stage's current follows the
supply, and the lock range above the centre is too narrow for the drift.

The sizing was not kept: it trades met rows (ring_hold_low, ring_hold_high,
ring_trim_overlap) for the speed margin. The ring stays at its first-loop
sizing without wire estimates. The next attempt needs a pull-up whose current
does not follow the supply, or a wider lock range above the centre, sized
together with the common-mode latch margin (`ringdiv-common-mode-latch.md`).

## Attempt 2

Why attempt 1 failed was checked first on the first-loop sizing with the same
wire estimates (single free-running runs on the ringdiv bench's deck, ss,
schematic): code 0 ran at 737 MHz at 85 C and 1.71 V, 539 MHz at -40 C and
1.71 V and 673 MHz at -40 C and 1.89 V. Most of the missing speed is cold at
the low supply, where the header's mirrored current is least. Only the
fully-on path, which is faster cold, closes that gap without also speeding up
the hot end, and the same path follows the supply. Two effects then broke the
rows. First, the fully-on path is not injected, so the lock range narrows as
its share of the stage current grows, while the held code's drift at the far
extreme grows with it. Second, trim6 halves the header and turns off part of
the fully-on path, and its frequency ratio grows from ss to ff, while the wire
load shrinks each half's span. At ff the ratio passed the half's span, and the
halves no longer overlapped.

The second attempt scaled the stage rather than only the fully-on path. The
inverters and cross-coupled pairs went to 1.4x, the header to 12.88/0.3 (2.3x),
and the trim bank to 1.9x, against the fixed wire and buffer load. The
fully-on path was split into 1.7 um always on and 3.6 um switched by trim6, so
the top bit's ratio stays inside each half's span at ff. The wire estimates
were those of attempt 1. Nine splits of header, fully-on path and bank were
tried on single free-running runs at ss and ff, and the one kept for the bench
gave:

| free-running, code 0 unless given (MHz) | first sizing with wire estimates | attempt 2 |
|---|---|---|
| ss, 85 C, 1.71 V | 737 | 1016 |
| ss, -40 C, 1.71 V | 539 | 899 |
| ss, -40 C, 1.89 V | 673 | 1125 |
| ss, 85 C, 1.71 V, code 64 | 486 | 698 |
| ff, -40 C, 1.89 V, codes 0, 63, 64, 127 |  | 1494, 819, 858, 461 |

These give a span of 3.24 and an overlap of 5.2 % at ff. The ringdiv bench at
ss (schematic with wire estimates, 8.2 minutes wall, 18.0 CPU minutes) then
gave:

| figure | first sizing, no wire estimates | attempt 2 | row |
|---|---|---|---|
| trim code, residual | 15, +0.45 % | 28, -0.08 % |  |
| code 0 at the far extreme (MHz) | 813 | 1125 | ring_fast_far, at least 866 |
| code 0 at -40 C, 1.71 V (MHz) | 652 | 899 | at least 866 |
| largest step (%) | 1.23 | 1.42 | ring_trim_step, at most 1.5 |
| span | 2.69 | 2.67 | ring_trim_span, at least 2.5 |
| overlap (%) | 10.1 | 17.8 | ring_trim_overlap, at least 1 |
| lock (GHz) | 2.7300 to 3.2812 | 2.9025 to 3.0713 | ring_lock_low/high, 2.93 / 3.07 |
| held code at -40 C, 1.89 V (MHz, lock in GHz) | 690.8, 2.4975 to 3.4013 | 829.2, 3.1923 to 3.4783 | ring_hold_low, at most 2.97 |
| held code at -40 C, 1.71 V (MHz, lock in GHz) | 559.8, 1.9228 to 2.8072 | 673.4, 2.5454 to 2.8350 | ring_hold_high, at least 3.03 |
| ring power at lock (mW) | 0.82 | 1.49 |  |

Code 0 now met 866 MHz at both ss conditions, and the trim rows held. The lock
range, however, shrank to -3.3 % and +2.4 % about 3.0 GHz. The larger header
has more gate capacitance behind the same 34 fF coupling capacitor, and the
fully-on path that is not injected carries a larger share. The held code moved
+10.6 % at the far extreme and -10.1 % at the same supply, so ring_hold_low,
met at ss on the first sizing, was missed (3.19 GHz), and ring_lock_high was
met by only 1 MHz. Ring power at lock rose to 1.49 mW at ss, close to the
1.5 mW budget that applies at tt. The ff and tt benches were not run.

The sizing was not kept, and the ring stays at its first-loop sizing without
wire estimates. Speed alone is reachable by scaling the stage. What the next
attempt needs is the lock range, either with more of the injection on the
header gate (a larger coupling capacitor, at a cost to the VCO's tank) or with
the fully-on path injected as well, together with a stage current that follows
the supply less (`ringdiv-hold-same-supply.md`).

## Attempt 3

The third sizing with wire estimates is attempt 2 of
`ringdiv-hold-same-supply.md`: a header-only stage (headers 16.8/0.3, no
fully-on path) on the bias cell's gate-source over R ib_ring. Code 0 reached
910 MHz at ss, -40 C and 1.89 V, and 1153 MHz at ff, 85 C and 1.71 V (ringdiv
bench, schematic), and 830 MHz at ss, -40 C and 1.71 V. The lock and hold rows
were met at tt, ss and ff. The top bit's ratio grows from 1.55 at ss to 2.05
at ff, so the halves missed overlapping at tt (-4.8 %) and ff (-16.9 %), and
the sizing was not kept.

## Attempt 4

The wire estimates above were placed on every node of a header-only stage,
sized together with its trim bank and top bit (attempt 4 of
`ringdiv-hold-same-supply.md`, which gives the runs and figures). The
enable's 9 fF now loads only the start-up pull-down, since the fully-on gate
is gone. With the header carrying all of the stage current, code 0 reaches
935 MHz at ss at the far extreme (-40 C, 1.89 V) and 825 MHz at -40 C and
1.71 V (ringdiv bench at ss, schematic), the trim rows are met with the
estimates, and the lock range at ss is 2.59 to 3.18 GHz.
