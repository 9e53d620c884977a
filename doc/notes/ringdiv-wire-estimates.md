# Ring divider with wire estimates: first sizing not kept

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
