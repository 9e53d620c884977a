# Ring divider: the held code's low edge at ff on the extraction

On the extracted ring (49 um headers) the ringdiv bench at ff trimmed the
ring at -40 C, 1.89 V to code 68, in the slow half, at 749.7 MHz. Held at
the other temperature, that code ran free at 795.8 MHz (85 C, 1.71 V) and
813.0 MHz (85 C, 1.89 V), 6.1 % and 8.4 % faster. The lowest injection still
divided by 4 there was 3.0285 GHz, so `ring_hold_low` (at most 2.97) is
missed at ff (`signoff sim signoff/pasquad.toml ringdiv --corner ff`, run
before the CI run on the redrawn ring). The other ring rows at ff were met
there (lock 2.6175 to 3.8288 GHz, span 2.74, step 1.17 %, overlap 6.9 %).

On the schematic with the wire targets the same search at ff ended at code 53,
in the fast half, whose drift to 85 C was -0.6 % and +2.3 %
(`doc/ringdiv.md`, drift table). The extraction moves the trim into the
slow half at ff, where the top bit's diode carries part of ib_ring and the
headers run at about half their current. That is where the drift grows, but
the share of the headers' bias point and of the slow diode's own temperature
slope was not separated.

## Cause

Free-running scratch runs of the bench's deck on the extraction of the cell
with 48.5 um headers (ff, R and C low), with the header fingers' sources and
the two bias diodes' sources moved onto supplies of their own so that each
current could be read. Currents are averages over the bench's window.

| condition | code | free-running (MHz) | headers (mA) | xdiode (uA) | top0 (V) | ph0 high (V) |
|---|---|---|---|---|---|---|
| -40 C, 1.89 V | 0 | 1235.1 | 0.951 | 23.36 | 1.692 | 1.902 |
| 85 C, 1.71 V | 0 | 1179.2 | 0.836 | 22.21 | 1.560 | 1.721 |
| 85 C, 1.89 V | 0 | 1257.8 | 0.996 | 22.29 | 1.665 | 1.879 |
| -40 C, 1.89 V | 64 | 781.0 | 0.614 | 12.23 | 1.536 | 1.847 |
| 85 C, 1.71 V | 64 | 827.5 | 0.591 | 11.45 | 1.423 | 1.674 |
| 85 C, 1.89 V | 64 | 847.2 | 0.660 | 11.42 | 1.472 | 1.778 |

In the fast half the top node sits within 0.2 V of the supply, so the headers
are in triode and carry only 10.2 times the diode's current against 17.3 by
width. Their current falls 12 % from -40 C, 1.89 V to 85 C, 1.71 V, and that
cancels the smaller swing, so the frequency falls 4.5 %. In the slow half the
headers carry half the current and stay in saturation. Their current falls
only 3.7 % there while the swing (ph0's high level) falls 9 %, so the
frequency rises 6 %. At 85 C, 1.89 V the headers' current even rises 7.5 %,
because the mirror ratio grows 15 % hot (the diode's drain falls with its
threshold while the header's rises as the top node falls), against a diode
current 6.6 % lower. With xdiodeslow the same device as xdiode, the diode's
share of ib_ring hardly moves (0.523 at -40 C, 0.511 at 85 C, 1.89 V), so
nothing in the slow half takes the current down hot. The headers acting as a
current source in the slow half set its slope, and the split between the two
diodes is the one element that can set the slow half's current on its own.

## Fix

The split follows the threshold difference between the two diodes. In the
kit's pfet model the threshold and its corner shift depend on length near
0.3 um, so a slow diode longer than xdiode takes a larger share of ib_ring at
ss and at 85 C than at ff, -40 C. Operating-point runs of the two diodes and the switch
on 20 uA (18.5 uA at ss), each slow diode's width set for a share of 0.515
to xdiode at ff, -40 C, 1.89 V. The first column is xdiode's share there, the
others its share elsewhere relative to it:

| slow diode | ff, -40 C, 1.89 V | ss, 85 C, 1.71 V | ff, 85 C, 1.71 V | ff, 85 C, 1.89 V |
|---|---|---|---|---|
| 2.716/0.3 (as drawn, share 0.523) | 0.523 | 0.993 | 0.984 | 0.977 |
| 3.39/0.31 | 0.515 | 0.950 | 0.953 | 0.946 |
| 4.57/0.33 | 0.515 | 0.890 | 0.910 | 0.903 |
| 5.56/0.35 | 0.515 | 0.869 | 0.904 | 0.898 |
| 7.04/0.38 | 0.515 | 0.854 | 0.906 | 0.901 |

Lengths of 0.4 to 0.6 um do about as well as 0.35 um at a share of 0.5, but
need 8.7 to 20 um of width. A 2.7/1 slow diode and a 2.7/0.3 hvt pfet left
the share flat or rising hot (1.005 to 1.008 at 85 C). With the slow half's
current falling about 10 % hot at ff, the slow half's drift comes closer to
the fast half's, and the smaller share at ss raises the
top bit's ratio there, which gives the span at ss
(`ringdiv-layout-targets.md`, On the extraction).

Free-running scratch runs with only the slow diode's line changed in the
extracted netlist (ff):

| slow diode | code | -40 C, 1.89 V (MHz) | 85 C, 1.71 V | 85 C, 1.89 V |
|---|---|---|---|---|
| 2.716/0.3 | 64 | 781.0 | 827.5 (+6.0 %) | 847.2 (+8.5 %) |
| 4.57/0.33 | 64 | 763.1 | 775.0 (+1.6 %) | 790.2 (+3.6 %) |
| 4.57/0.33 | 72 | 697.6 | 708.8 (+1.6 %) | 720.0 (+3.2 %) |
| 5.56/0.35 | 64 | 760.5 | 770.2 (+1.3 %) | 785.4 (+3.3 %) |

The cell now has a 5.56/0.35 slow diode (the fast half is unchanged). It
draws (DRC and LVS pass), and the block grows to 73.09 x 53.17 um, because the
control strip's p row is as tall as its widest device.

## Bench runs on the extraction

`signoff sim signoff/pasquad.toml ringdiv --corner ff` on the drawn cell with
the 5.56/0.35 slow diode trimmed to code 65 (751.4 MHz at -40 C, 1.89 V),
again in the slow half. Held at 85 C it ran free at 761.1 MHz (1.71 V,
+1.3 %) and 775.7 MHz (1.89 V, +3.2 %), against +6.1 % and +8.4 % before.
The held code's lowest edge is 2.9100 GHz, at 85 C, 1.89 V, so
`ring_hold_low` is met at ff (at most 2.97). The other ring rows at ff: lock
2.6250 to 3.8738 GHz, held high edge 3.6263 GHz, code 0 at the far condition
1179.0 MHz, step 1.18 %, span 2.81, overlap 4.1 %, ring power 1.43 mW
(41.9 CPU minutes). The same bench at ss meets it at 2.7375 GHz; tt is in
`ringdiv-layout-targets.md` (On the extraction).

With stage 2's longer dead-end runs added as well (the drawing of 5b2c8c6),
the ringdiv bench at ff (`signoff sim signoff/pasquad.toml ringdiv --corner
ff`, extraction, 46.6 CPU minutes) reads the held code's low edge at
2.951 GHz (at most 2.97), trim code 64, lock 2.640 to 3.889 GHz, code 0 at
the far condition 1172 MHz, span 2.81, step 1.17 %, overlap 3.8 %.
