# Ring divider and phase buffers

The ring divider is an injection-locked ring of four pseudo-differential stages
that divides the VCO's 3.0 GHz by 4 and gives the four 750 MHz phases directly.
Each stage is a pair of inverters (a and b) with a weak cross-coupled pair
between them (0.8 um pfets and 0.42 um nfets against the inverters' 6 and 2 um). Stage 0 drives stage 1 a to a and b to b, and so on,
and stage 3 drives stage 0 crossed over, so each stage delays by 45 degrees of
the ring's period. The a and b inverters of a stage draw their pull-up current
from a shared node fed only by a 48.5/0.3 header pfet, which copies ib_ring 17.3
times and into whose gate the VCO's swing is coupled. All of the stage's
current is therefore injected, and it follows ib_ring rather than the supply.

The tank nodes lp and lm reach every stage through a 34 fF MIM capacitor onto
the header's gate, injp into stages 0 and 2 and injn into stages 1 and 3. Each
rising edge of a stage falls a half VCO period after the one before it, so the
two alternating phases of the injection line up with the stages they drive.
The header gates are biased from the ring's own 2.8/0.3 pfet diode on ib_ring
through 19 kohm, so the VCO's common mode does not matter. The diode's low
overdrive keeps the headers in saturation at 1.71 V and -40 C.

Four identical phase buffers, each of four tapered inverters, drive the samplers'
clock wire and the quadrature monitor. A tap inverter on each buffer's output
feeds the feedback divider (I) or is left as a matched dummy (Q, Ib, Qb).

## Ports

| port | direction | function |
|---|---|---|
| injp, injn | input | VCO tank nodes lp and lm, wired directly |
| trim0..trim6 | input | trim code, trim0 the LSB, vdd or vss; a higher code is slower |
| ib_ring | input | 20 uA at typical, sunk by the bias cell from the ring's pfet diode |
| en | input | high runs the ring; low lifts the bias diode to vdd and holds stage 0 |
| ph0, ph90, ph180, ph270 | output | I (stage 0 a), Q (stage 2 a), Ib (stage 0 b), Qb (stage 2 b) |
| vdd, vss | supply | 1.8 V |

The phase buffer (phbuf) has ports in, out, tap, vdd and vss. Stages 1 and 3
carry a copy of a buffer's first two inverters on each output, so every ring
node sees the same load.

## Trim

| bits | element per ring node | step |
|---|---|---|
| trim0, trim1 | nfet gate 0.567/0.22, one and two fingers | 1 and 2 units of about 0.46 fF |
| trim2..trim5 | nfet gate 0.567/0.73, 1 to 8 fingers (trim4's 2.5 % narrower) | 4 to 32 units |
| trim6 | adds a 5.56/0.35 diode beside the ring's 2.8/0.3 diode, which takes about half of ib_ring from the headers | 1.53x (ss) to 1.62x (ff) slower on the extraction |

The six capacitive bits switch gate capacitance: the gate is the ring node and
the source and drain are the inverted trim bit, so a cleared bit keeps the
channel from forming. The top bit roughly halves the stage current. In the
fast half the headers are partly in triode, more so at ss, so with a slow
diode equal to the ring's diode the top bit's ratio would grow from ss to ff
and its slow half would run faster hot, the headers staying in saturation
there while the swing falls. The slow diode is therefore longer than the
ring's diode. The longer device's threshold follows corner and temperature
differently from the diode's, and it takes a larger share of ib_ring at ss
and hot: about 10 % less header current at
85 C than at -40 C in the slow half at ff, and a larger ratio at ss than a
matched diode gives (`doc/notes/ringdiv-hold-low-ff-extracted.md`). The two
halves (codes 0 to 63 and 64 to 127) overlap, so a binary search whose first
trial is code 64 stays inside one monotonic half.

## Wire estimates

The stage was sized against wire estimates at the current layout's targets
before it was drawn, which replaced a drawing with 21 to 23 fF on each phase
node and about 20 fF on each top. The trim lines and the enable kept the
floorplan's figures. The cell file now carries no estimate: it is the LVS
source, and every bench of `signoff/pasquad.toml` simulates the extraction
(Layout). The estimates were:

| nodes | estimate |
|---|---|
| ph0 to ph315 (eight phase nodes) | 11 fF each |
| header tops | 10 fF |
| injection gates | 12 fF |
| trim lines 0 to 5 | 10 fF |
| trim line 6 | 2 fF |
| enable | 9 fF |

## Layout

`layout/ringdiv.py` draws the block with gdstk, and `make layout` writes
`build/gds/ringdiv.gds` and extracts it (`signoff extract signoff/ringdiv.toml
ringdiv`, capacitance only) to `build/extracted/ringdiv.spice`. Every device's
W, L and nf is read from `cells/ringdiv.spice` by instance name, so a resized
cell needs no edit of the drawing. The main pairs are split into an even number
of fingers of at most 2 um, and the header into as many fingers as fit over the
core, at most 5 um each. The trim loads keep the cell's fingers.

Each stage is one tile, and the four tiles are mirror images placed around the
block centre: stage 0 upper left, 1 upper right, 2 lower right and 3 lower
left, so that every hop of the ring crosses one of the two 2 um channels
between them. A tile holds, from the centre outwards:

- the core in the corner at the centre: the a and b inverters and the cross
  pair in one n row and one p row on shared poly, with the a side next to the
  vertical channel and a hold slot at each end (a hold is folded into fingers
  no taller than its row, and every tile's slots are as wide as the widest
  folded hold);
- the header above the p row, whose drains share the top node's li rail with
  the p sources;
- the injection capacitor over the header and the bias resistor above it, as
  two 10 um legs in series;
- the dummy loads (stages 1 and 3 only, their place left empty in stages 0 and
  2), then the a node's trim bank level with the a track and the b node's bank
  above it;
- a metal 3 bus at the outer edge for trimb0 to trimb5, vss, vdd and ib_ring.

The a and b nodes leave the core on metal 2 at two levels of the gap between
the rows, the b node from the a side's cross gate, and each b inverter takes
its input at its inner end. The a nodes of stages 0 and 2 cross the vertical
channel straight at their own level, the b nodes on metal 2 over the p rows,
and the hops from stage 1 to 2 and the crossed hop from stage 3 to 0 turn in
the horizontal channel, the crossed pair 1.5 um apart. The b hop across the
vertical channel is still about 6.7 um longer than the a hop, so stages 0 and
2 join their a node to the upper bank and their b node to the lower one, and
the longer climb of the a node makes up for the longer hop of the b node. What
remains is evened by dead-end metal 2 runs (`A_STUB` and `B_STUB` in the
script): on every a track, the a node being the lighter of its stage, and on
both nodes of stage 2, which has neither the holds of stage 0 nor the dummy
loads of stages 1 and 3. Their lengths were set on the resized cell below.
Stage 2's runs carry about 0.8 fF a node more than its wiring asks for,
because stage 0's holds load ph0 and ph180 with their drains and gate overlap,
which the wiring figures leave out. Without it, stage 0 was the slower stage,
and Q and Qb led I and Ib by about 0.6 deg at the samplers
(`doc/notes/quad-extracted-ring-spacing.md`).

The injection reaches the four capacitors on metal 4 (injp to stages 0 and 2,
injn to 1 and 3) along paths that are point-symmetric about the block centre,
so both capacitors of a net see the same length; injn crosses the centre on
metal 5. The hold devices sit in the slots next to the node they hold, and en
and enb run down the vertical channel to them. The control strip above the
upper tiles holds the bias diodes, the enable and trim inverters and the
metal 2 lines that join the left and right buses. Every port is labelled on
metal in the top cell.

The block measures 73.09 x 53.17 um (3886.2 um2), against 88 x 93.5 um for the
earlier drawing of the resized ring (`doc/notes/ringdiv-drawn-not-in-loop.md`).
The control strip's p row is as tall as its widest device, now the 5.56 um
slow diode. `signoff run signoff/ringdiv.toml --only lock,drc,lvs,pex,faults`
passes on this cell (commit 93f588e) as it did at commit 419b980: no DRC error
in the KLayout deck or Magic, LVS matches, and
the layout fault (`tests/faults/ringdiv-trim-via.patch`, one trim bit's via
left out in every bank) is caught by lvs. `make plot` draws
`doc/ringdiv-layout.png` from the GDS.

Extracted wiring from `make layout` with the drawing and the cell of commit
419b980, each node's figure being the sum of every capacitor on it in
`build/extracted/ringdiv.spice` (to vss, vdd and the other nets). The second
column is the same drawing on the resized cell of branch `ring` (commit
730653f, its wire estimates left out), drawn into a scratch copy, where DRC
and LVS also pass (`signoff run signoff/ringdiv.toml --only drc,lvs`).

| node | this cell (fF) | resized cell (fF) | former estimate (fF) |
|---|---|---|---|
| ph0 (stage 0 a) | 9.79 | 10.93 | 6 |
| ph180 (stage 0 b) | 9.88 | 11.15 | 6 |
| ph225 (stage 1 a) | 10.09 | 10.91 | 6 |
| ph45 (stage 1 b) | 10.51 | 10.99 | 6 |
| ph90 (stage 2 a) | 9.88 | 10.96 | 6 |
| ph270 (stage 2 b) | 10.09 | 10.98 | 6 |
| ph315 (stage 3 a) | 10.21 | 10.95 | 6 |
| ph135 (stage 3 b) | 10.56 | 11.18 | 6 |
| top0 to top3 | 3.71 to 3.87 | 6.48 to 6.76 | 3 |
| gate0 to gate3 | 6.62 to 6.80 | 9.13 to 9.34 | 2 |
| trimb0 to trimb5 | 29.1 to 54.7 | 30.9 to 57.3 | 10 |
| trimb6 | 1.02 | 1.47 | 2 |
| enb | 4.49 | 5.34 | 9 |
| en | 5.04 | 6.37 | |
| whole block | 385.1 | 444.9 | |

On the resized cell the eight phase nodes lie within 0.27 fF of each other
(10.91 to 11.18 fF), and the two nodes of a stage differ by 0.22, 0.08, 0.02
and 0.23 fF in stages 0 to 3. The tops stay within 10 fF, but ph180 and ph135
are 0.15 and 0.18 fF over 11 fF. Before the runs, stage 0's holds added about
0.5 fF to ph0 and 0.8 fF to ph180 against stage 2 through their folded fingers
and enable lines, and the stage 3 nodes cross to stage 0 next to each other,
so these two b nodes carry the most; no shorter route for them was found
(`doc/notes/ringdiv-layout-node-balance.md`). On this branch's cell, with its
1 and 2 um holds, every phase node is within 11 fF and every top within
10 fF, but the runs, set for the resized cell, leave the nodes 0.77 fF apart
(9.79 to 10.56 fF). The resized block measures 72.69 x 51.42 um, wider than
this cell's because its 2 um nfet hold and 4 um pfet hold fold into four
fingers each.

On the resized cell between 1.31 and 1.51 fF of each stage 0 and 2 node is to
the other node of its stage and 0.61 to 0.81 fF to its stage's top node. Each
gate carries about 1.6 fF to its injection net beside the 34 fF capacitor,
from the bottom plate's edge. The trim lines' figures are mostly the bus
lines' coupling to each other, which does no harm on static lines.

## Drift over temperature and supply

The header carries all of each stage's current and follows ib_ring, which
falls 0.05 %/K, so the held code's frequency changes little with temperature.
The supply still moves it, by about 8 % from 1.71 V to 1.89 V at ss and
-40 C, but the whole current is injected, so the lock range is wide enough to
hold the code at the far extreme and at the other temperature with the same
supply at every corner (`doc/notes/ringdiv-hold-same-supply.md`, attempt 4).

| corner, trimmed at | code | free-running there (MHz) | hold condition | free-running there (MHz) | drift (%) |
|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 37 | 748.8 | -40 C, 1.89 V | 745.6 | -0.4 |
| tt, 27 C, 1.80 V | 37 | 748.8 | 85 C, 1.71 V | 729.6 | -2.6 |
| tt, 27 C, 1.80 V | 37 | 748.8 | -40 C, 1.80 V | 729.4 | -2.6 |
| tt, 27 C, 1.80 V | 37 | 748.8 | 85 C, 1.80 V | 748.7 | 0.0 |
| ss, 85 C, 1.71 V | 21 | 747.6 | -40 C, 1.89 V | 784.1 | +4.9 |
| ss, 85 C, 1.71 V | 21 | 747.6 | -40 C, 1.71 V | 723.9 | -3.2 |
| ff, -40 C, 1.89 V | 53 | 747.6 | 85 C, 1.71 V | 743.5 | -0.6 |
| ff, -40 C, 1.89 V | 53 | 747.6 | 85 C, 1.89 V | 764.6 | +2.3 |

The far conditions are also the crossings of the specification's ranges (slow
and cold, fast and hot at 1.71 V); the trim's ends there are in the table below.

## Performance

Figures are from `signoff sim signoff/pasquad.toml ringdiv --corner C` on the
schematic with its wire estimates, one run a corner, with the bias cell and the feedback divider's cell
on I's tap. The other three taps drive a 2/1 um inverter each, and the
quadrature monitor's inputs are two 2/1 um inverters per phase (stand-ins in
`benches/ringdiv_standins.spice`; the loop bench uses the monitor's cell). The injection is a
differential sine of 0.8 V peak (the least swing that the VCO is held to) around
1.15 V, through 150 ohm a side. The trim code is found by the logic's search on
counts made from the ring's free-running period with the injection held at its
common mode.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| trim code found | 37 | 21 | 53 |  |
| residual against 750 MHz (%) | -0.16 | -0.31 | -0.31 |  |
| code 0, free-running (MHz) | 1074 | 920 | 1228 | at least 866 |
| code 127, free-running (MHz) | 386 | 365 | 385 | at most 714 |
| largest step inside a half (%) | 1.33 | 1.31 | 1.43 | at most 1.5 |
| span, fastest over slowest code | 2.79 | 2.52 | 3.19 | at least 2.5 |
| overlap of the halves (% of 750 MHz) | 11.1 | 14.9 | 1.6 | at least 1 |
| lock, low edge (GHz) | 2.6925 | 2.7113 | 2.6513 | at most 2.93 |
| lock, high edge (GHz) | 3.3788 | 3.2625 | 3.4725 | at least 3.07 |
| low edge about the trimmed centre (%) | -10.1 | -9.3 | -11.3 | at most -7 |
| high edge about the trimmed centre (%) | +12.8 | +9.1 | +16.1 | at least +7 |
| lock centre against 4x free-running (%) | +1.34 | -0.12 | +2.38 |  |
| held code, worst low edge (GHz) | 2.7563 | 2.6963 | 2.8763 | at most 2.97 |
| held code, worst high edge (GHz) | 3.2025 | 3.2513 | 3.2400 | at least 3.03 |
| far condition, code 0 (MHz) | 1039 | 973 | 1194 | at least 866 |
| far condition, code 127 (MHz) | 397 | 328 | 450 | at most 714 |
| ring power at lock (mW) | 1.498 | 1.179 | 1.868 | at most 1.5 at tt |
| phase buffer power, each (mW) | 0.595 | 0.537 | 0.655 | at most 0.6 at tt |
| 10-90 % rise at the samplers (ps) | 74.9 | 86.9 | 64.3 | at most 80 |
| 90-10 % fall at the samplers (ps) | 63.9 | 78.0 | 50.8 | at most 80 |

Lock is judged on ph0 and ph180 over the last 23 ns of a 45 ns run, each edge
bisected to 5 MHz. The code found at the corner is held at the far condition,
the other end of temperature and supply (-40 C and 1.89 V for the slow corner,
85 C and 1.71 V for the fast corner, both for typical), and at the other
temperature extreme with the corner's own supply (both extremes for typical).
The held code's edges are the worst over all of these. The trim's ends are
given at the far condition only.
Power is at lock at 3.0 GHz. The rise and fall times are 10 to 90 % at the far
end of I's clock wire, at the samplers.

At the slow corner the ring runs code 0 at 0.86 of its typical speed (920 MHz
against 1074 MHz), and the search there kept code 21 with a residual of
-0.31 %. The ring draws 1.498 mW at lock at tt, inside its 1.5 mW with almost
nothing to spare. From the same runs, code 0 at the other temperature with the
corner's own supply is 877.3 MHz at ss (-40 C, 1.71 V) and 1269.2 MHz at ff
(85 C, 1.89 V).

These three runs had 49 um headers and the phase buffer's earlier first stages
in the dummies of stages 1 and 3. The cell now has 48.5 um headers and dummies
that copy the buffer's new first stages, whose own current the ring's supply
carries. Scratch runs of the bench's decks on the cell as it stands
(schematic, not the bench) give code 0 at 871.1 MHz at ss, -40 C, 1.71 V, and
1.500 mW locked at tt at code 36, the code nearest 750 MHz there (1.493 mW at
code 35, 1.508 mW at code 37).

## Performance on the extraction

Every bench of `signoff/pasquad.toml` simulates the drawn ring's extraction.
Figures from `signoff sim signoff/pasquad.toml ringdiv --corner C` on the
extraction of the cell with the 5.56/0.35 slow diode (commit 93f588e), one
run a corner, with the same bench as above:

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| trim code found | 34 | 10 | 65 |  |
| residual against 750 MHz (%) | -0.34 | +0.51 | +0.19 |  |
| code 0, free-running (MHz) | 1025.6 | 835.0 | 1234.1 | |
| code 127, free-running (MHz) | 370.5 | 318.5 | 438.5 | |
| largest step inside a half (%) | 1.19 | 1.19 | 1.18 | at most 1.5 |
| span, fastest over slowest code | 2.77 | 2.62 | 2.81 | at least 2.5 |
| overlap of the halves (% of 750 MHz) | 4.4 | 5.9 | 4.1 | at least 1 |
| lock, low edge (GHz) | 2.6175 | 2.6700 | 2.6250 | at most 2.93 |
| lock, high edge (GHz) | 3.3075 | 3.2363 | 3.8738 | at least 3.07 |
| held code, worst low edge (GHz) | 2.6647 | 2.7375 | 2.9100 | at most 2.97 |
| held code, worst high edge (GHz) | 3.1163 | 3.2138 | 3.6263 | at least 3.03 |
| far condition, code 0 (MHz) | 989.4 | 901.9 | 1179.0 | at least 866 |
| far condition, code 127 (MHz) | 369.9 | 319.6 | 446.2 | at most 714 |
| ring power at lock (mW) | 1.543 | 1.155 | 1.430 | at most 1.5 at tt |
| phase buffer power, each (mW) | 0.595 | 0.537 | 0.664 | at most 0.6 at tt |
| 10-90 % rise at the samplers (ps) | 77.5 | 89.9 | 66.9 | at most 80 |
| 90-10 % fall at the samplers (ps) | 63.6 | 77.5 | 50.6 | at most 80 |

The extraction runs code 0 about 9 % slower than the schematic with the wire
estimates. The search at ff ends in the slow half, and the held code there
drifts +1.3 % (85 C, 1.71 V) and +3.2 % (85 C, 1.89 V). The ring draws
1.543 mW at tt, over its 1.5 mW.

The block alone (`signoff run signoff/ringdiv.toml --only spec`, the bench's
`--drawn` deck on the same extraction) trims to codes 31, 7 and 55 at tt, ss
and ff and locks from 2.6213 to 3.3075, 2.6625 to 3.2288 and 2.6325 to
3.3938 GHz, so `ring_lock_drawn` reads 307.5, 228.8 and 367.5 MHz (at least
70).

## Unmet and not run

The samplers' rise time at the slow corner is 86.9 ps (89.9 ps with the
extracted ring), over the buffers' budget of 80 ps, and each buffer draws 0.655 mW at the fast corner. The
buffer's power is CV^2f of about 243 fF with no crowbar to speak of, so it
follows the supply, and no sizing of its last two stages meets 80 ps at the
slow corner within 0.6 mW at typical (`doc/notes/phbuf-edge-and-power.md`,
phase buffer deck `python -m benches.blocks phbuf`).

The ring draws 1.87 mW at the fast corner. The stage was sized against the
layout's wire targets, 11 fF on each phase node, and the margins that this
leaves are thin: code 0 at ss, -40 C, 1.71 V runs at 877.3 MHz (at least
866), the span at ss is 2.52 (at least 2.5) and the largest step at ff is
1.43 % (at most 1.5) (`doc/notes/ringdiv-layout-targets.md`). The ring's
common-mode state is avoided by the reset that en gives, not excluded by
construction: with en high throughout and no reset, the operating point is in
the state at 7 of 24 conditions of a free-running grid
(`doc/notes/ringdiv-common-mode-latch.md`, attempt 3).

The bench takes 10 to 25 minutes a corner with at most three ngspice processes
(26.5 to 27.8 CPU minutes at ss and ff, 44.4 at tt with its four hold
conditions) against a budget of 5 minutes. Those figures are the
schematic's with the wire estimates. On the extraction it takes 31.1 (ss),
41.9 (ff) and 45.4 (tt) CPU minutes with at most four ngspice processes.
