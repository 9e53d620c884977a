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
| en | input | high runs the ring; low holds it still with ph0 and ph315 low and ph180 high |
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

## Start

While en is low, three holds keep the ring still: 2/0.15 nfets pull ph0 and
ph315 low and a 4/0.15 pfet pulls ph180 high. The bias diode and the headers
are not touched, so they keep their current through the reset. The other
nodes follow their inverters, which leaves stages 0 to 2 differential and
stage 3 with both outputs low. Each nfet hold fights only the header of its
stage, a current source, and ph180's hold agrees with its own inverter. When
en rises, ph0 and ph315 rise on headers that already carry their current,
which is an edge of the ring's own mode, so the ring runs from its first
period. In reset the headers of stages 0 and 3 drain through the holds.

Four inverting stages are an even loop for the common mode, so the ring also
has a static solution with both outputs of each stage equal, stages 0 and 2
low and 1 and 3 high. The reset keeps it out of that state. The logic starts
the ring once, by raising en with its first trial code on the pins
(`doc/calibration.md`), and `ring_start` starts it that way at codes 0, 64
and 127 at the corner and its far conditions, with the top cell's wires.
On a scratch grid of 14 conditions of tt, ss and ff across the temperature,
supply and passive extremes, the four crossings among them, the extracted ring
started that way ran in all 70 runs at codes 0, 1, 2, 64 and 127 (`doc/notes/ringdiv-logic-start-latch.md`).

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
  folded hold); stage 0 fills both slots and stage 3 its a slot;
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
Stage 2's runs carry about 1.1 fF a node more than its wiring asks for,
because the holds of stages 0 and 3 load ph0, ph180 and ph315 with their
drains and gate overlap, which the wiring figures leave out. Without it,
stages 0 and 3 are the slower ones, and Q and Qb lead I and Ib
(`doc/notes/quad-extracted-ring-spacing.md`). With them the worst spacing at
tt with no mismatch is 0.18 deg (code 22, a scratch lock run on the extraction of
95200da's drawing, `doc/notes/ringdiv-logic-start-latch.md`).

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
bisected to 5 MHz (Bench time gives where each search starts). The code found at the corner is held at the far condition,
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

## Bench time

The bench runs every trim code of the step, span and overlap rows, the search's
trial codes and the held code at each hold condition as free-running runs of
their own (44 ns from reset, read from 28 ns), and prints codes 63 and 64
(`trim_code63_mhz`, `trim_code64_mhz`) beside codes 0 and 127. Every lock edge
search starts from the edge that the last runs at the corner gave, kept in
`benches/ringdiv.py` as a share of four times the free-running frequency at the
trimmed code (`LOCK_HALF`, and `DRAWN_LOCK_HALF` for the block alone). From
there the trials step 5 MHz, doubling up to 160 MHz, outward while the ring
locks and inward while it does not, and the last pair is bisected to 5 MHz, so
an unchanged edge costs two runs. Every deck runs with KLU. The held code's
edges start at the hold condition that gave the innermost edge in the last runs
(`HOLD_EDGE`), and every other hold condition is run once at that edge. A
condition that does not lock there is searched in turn. A corner missing from
these tables falls back to a share of -12 % and +10 %, and the held code's
edges to the corner's own share. The tables hold the edges of the clean-clone
run of 5b37823, the first on the ring with its present reset.

CPU minutes a corner (`cpu_min`), every run ring extracted and the rest
schematic, on the loaded machine:

| bench, run | tt | ss | ff | budget |
|---|---|---|---|---|
| ringdiv, CI run of 680a0fd | 44.8 | 33.6 | 43.1 | 12 |
| ringdiv, 8d107bd (`signoff sim`, 89 runs at tt) | 51.2 | | | |
| ringdiv, b7d8953, edges from a share | 43.3 | 32.6 | 42.6 | 12 |
| ringdiv, 0686b24, edges from the last runs, KLU | 21.5 | 16.6 | 18.9 | 12 |
| ringdiv, clean-clone run of 5b37823, starts from the logic's reset, edges of the ring before 95200da, a slower machine | 49.6 | 45.7 | 81.0 | 12 |
| ringdiv, 9ecc2f3 (`signoff sim`), edges of 5b37823 | | | 55.4 | 12 |
| drawn ring alone, CI run of 680a0fd | 14.0 | 12.9 | 17.2 | 8 |
| drawn ring alone, b7d8953 | 7.2 | 8.8 | 8.3 | 8 |
| drawn ring alone, ee9d3c9, edges from the last runs | 6.3 | 6.3 | 7.5 | 8 |
| drawn ring alone, 0686b24, and KLU | 4.4 | 4.2 | 5.2 | 8 |

The rows' figures before and after the first cut, from the same corner. At tt
both runs are `signoff sim signoff/pasquad.toml ringdiv --corner tt`, on
8d107bd and on b7d8953. At ss and ff the figures before are the results table
of the README (the CI run of c426a3b at ss, and its `signoff sim` run at ff,
on the same cell and drawing), and after are the b7d8953 runs:

| row | tt before | tt after | ss before | ss after | ff before | ff after | resolution |
|---|---|---|---|---|---|---|---|
| ring_lock_low (GHz) | 2.6288 | 2.6289 | 2.655 | 2.6548 | 2.640 | 2.6427 | 0.005 |
| ring_lock_high (GHz) | 3.3113 | 3.3101 | 3.221 | 3.2217 | 3.889 | 3.8890 | 0.005 |
| ring_hold_low (GHz) | 2.6739 | 2.6744 | 2.719 | 2.7234 | 2.951 | 2.9530 | 0.005 |
| ring_hold_high (GHz) | 3.1275 | 3.1273 | 3.199 | 3.1956 | 3.656 | 3.6572 | 0.005 |
| ring_trim_step (%) | 1.20 | 1.20 | 1.17 | 1.17 | 1.17 | 1.17 | 0.01 |
| ring_trim_span | 2.76 | 2.76 | 2.62 | 2.62 | 2.81 | 2.81 | 0.01 |
| ring_trim_overlap (%) | 4.08 | 4.08 | 5.7 | 5.67 | 3.8 | 3.76 | 0.1 |
| ring_fast_far (MHz) | 983.7 | 983.7 | 896 | 896.3 | 1172 | 1172.3 | 1 |

The free-running runs are the same decks as before, so every trim figure and
the power and sampler figures of the budget run come out the same where the
same code is found (tt). Each lock edge is still the last locked trial of a
5 MHz bracket, so it moves by less than the resolution. The README's tt column
came from an earlier run of the ring cell, whose held-code edges (2.665 and
3.116 GHz) and code 0 at the far condition (989 MHz) differ from the 8d107bd
run on this drawing. The trimmed codes on this drawing are 33, 10 and 64, and
codes 63 and 64 run at 607.2 and 637.7 MHz (tt), 499.6 and 542.2 MHz (ss) and
726.8 and 755.0 MHz (ff).

The runs of 0686b24 (the same command at each corner) read every lock edge
within 0.03 MHz of the b7d8953 runs, the same trim figures at tt and ss, and at
ff code 0 at 1226.35 against 1226.34 MHz and an overlap of 3.756 %, which is
KLU's round-off.

The drawn ring alone (`signoff sim signoff/ringdiv.toml ringdiv --corner C`,
extracted) trims to 30, 7 and 55 and gives `ring_lock_drawn` of 320.2, 214.6
and 375.2 MHz at tt, ss and ff in the runs of b7d8953, ee9d3c9 and 0686b24
alike, against 318.8, 213.8 and 375.0 MHz in the README (CI run of c426a3b).

The bench is still over its 12 minutes. Its 30 to 39 free-running runs a
corner now take more than half of its CPU, each read from 28 ns after its
en pulse (`doc/notes/ringdiv-bench-time.md`).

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
common-mode state is excluded by the reset that en gives, not by
construction. With en high from power-up and no reset, the operating point is
still that state at some conditions (ff, -40 C, 1.89 V and ss, -40 C, 1.71 V
on the scratch grid), and an en-low pulse of 0.35 or 5 ns starts the ring from
it (ss, -40 C, 1.71 V, code 64).

The bench is over its 12 CPU minutes a corner at every corner (Bench time).
