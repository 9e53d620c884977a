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
| trim6 | adds a 2.72/0.3 diode beside the ring's 2.8/0.3 diode, so the headers carry 1/1.97 of the current | 1.4x (ss) to 1.7x (ff) slower |

The six capacitive bits switch gate capacitance: the gate is the ring node and
the source and drain are the inverted trim bit, so a cleared bit keeps the
channel from forming. The top bit divides the stage current by 1.97. Its
frequency ratio grows from ss to ff, because the header is partly in triode at
ss and carries the whole stage current at ff, and the bank is sized so that the
ratio stays inside each half's span at ff while the span still reaches 2.5 at
ss. The two halves (codes 0 to 63 and 64 to 127) overlap, so a binary search
whose first trial is code 64 stays inside one monotonic half.

## Wire estimates

The schematic carries wire estimates on every node until the ring is drawn.
The phase nodes, header tops and header gates carry the targets of the
current layout, which replaces a drawing with 21 to 23 fF on each phase node
and about 20 fF on each top. The trim lines and the enable keep the
floorplan's figures. Every figure below includes them.

| nodes | estimate |
|---|---|
| ph0 to ph315 (eight phase nodes) | 11 fF each |
| header tops | 10 fF |
| injection gates | 12 fF |
| trim lines 0 to 5 | 10 fF |
| trim line 6 | 2 fF |
| enable | 9 fF |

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

## Unmet and not run

The samplers' rise time at the slow corner is 86.9 ps, over the buffers'
budget of 80 ps, and each buffer draws 0.655 mW at the fast corner. The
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
conditions) against a budget of 5 minutes. The ring has not been drawn, and
its wire estimates stand in for the extracted wiring until it is.
