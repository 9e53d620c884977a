# Ring divider and phase buffers

The ring divider is an injection-locked ring of four pseudo-differential stages
that divides the VCO's 3.0 GHz by 4 and gives the four 750 MHz phases directly.
Each stage is a pair of inverters (a and b) with a cross-coupled pair of 0.3 of
their strength between them. Stage 0 drives stage 1 a to a and b to b, and so on,
and stage 3 drives stage 0 crossed over, so each stage delays by 45 degrees of
the ring's period. The a and b inverters of a stage draw their pull-up current
from a shared node fed by a header pfet mirrored from ib_ring, into whose gate
the VCO's swing is coupled, and by a fully-on path of two small pfets that is
not injected.

The tank nodes lp and lm reach every stage through a 34 fF MIM capacitor onto
the header's gate, injp into stages 0 and 2 and injn into stages 1 and 3. Each
rising edge of a stage falls a half VCO period after the one before it, so the
two alternating phases of the injection line up with the stages they drive.
The header gates are biased from the ring's own 1/0.3 pfet diode on ib_ring
through 19 kohm, so the VCO's common mode does not matter.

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
| trim0, trim1 | nfet gate 0.42/0.22, one and two fingers | 1 and 2 units of about 0.34 fF |
| trim2..trim5 | nfet gate 0.42/0.73, 1 to 8 fingers | 4 to 32 units |
| trim6 | doubles the bias diode and turns off one of the two fully-on pfets | about 1.6x slower |

The six capacitive bits switch gate capacitance: the gate is the ring node and
the source and drain are the inverted trim bit, so a cleared bit keeps the
channel from forming. The top bit roughly halves the stage current. Its two
halves (codes 0 to 63 and 64 to 127) overlap, so a binary search whose first
trial is code 64 stays inside one monotonic half.

## Drift over temperature and supply

The header's current follows ib_ring, which rises with temperature, and the
fully-on path's current falls with mobility. With the two sized about 4 to 1
in current at typical, the frequency at a held code moves by less than 9 %
between -40 C at 1.89 V and 85 C at 1.71 V, inside the lock range. At a fixed
supply it moves much further (26 % between the temperature extremes at ss),
because the supply's own effect no longer cancels part of the temperature's.
A code held over temperature at the same supply leaves the lock range at every
corner (`doc/notes/ringdiv-hold-same-supply.md`).

| corner, trimmed at | code | free-running there (MHz) | hold condition | free-running there (MHz) | lock there (GHz) |
|---|---|---|---|---|---|
| tt, 27 C, 1.80 V | 32 | 753.1 | -40 C, 1.89 V | 711.7 | 2.6025 to 3.3900 |
| tt, 27 C, 1.80 V | 32 | 753.1 | 85 C, 1.71 V | 760.1 | 2.7825 to 3.2775 |
| tt, 27 C, 1.80 V | 32 | 753.1 | -40 C, 1.80 V | 652.0 | 2.3363 to 3.1350 |
| tt, 27 C, 1.80 V | 32 | 753.1 | 85 C, 1.80 V | 813.8 | 3.0112 to 3.5118 |
| ss, 85 C, 1.71 V | 15 | 753.4 | -40 C, 1.89 V | 690.8 | 2.4975 to 3.4013 |
| ss, 85 C, 1.71 V | 15 | 753.4 | -40 C, 1.71 V | 559.8 | 1.9228 to 2.8072 |
| ff, -40 C, 1.89 V | 49 | 747.2 | 85 C, 1.71 V | 786.2 | 2.9025 to 3.3487 |
| ff, -40 C, 1.89 V | 49 | 747.2 | 85 C, 1.89 V | 884.1 | 3.3199 to 3.7708 |

The far conditions are also the crossings of the specification's ranges (slow
and cold, fast and hot at 1.71 V); the trim's ends there are in the table below.

## Performance

Figures are from `signoff sim signoff/pasquad.toml ringdiv --corner C` on the
schematic, one run a corner, with the bias cell and the feedback divider's cell
on I's tap. The other three taps drive a 2/1 um inverter each, and the
quadrature monitor's inputs are two 2/1 um inverters per phase (stand-ins in
`benches/ringdiv_standins.spice`; the loop bench uses the monitor's cell). The injection is a
differential sine of 0.8 V peak (the least swing that the VCO is held to) around
1.15 V, through 150 ohm a side. The trim code is found by the logic's search on
counts made from the ring's free-running period with the injection held at its
common mode.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| trim code found | 32 | 15 | 49 |  |
| residual against 750 MHz (%) | +0.42 | +0.45 | -0.33 |  |
| code 0, free-running (MHz) | 1047 | 886 | 1203 | at least 787.5 |
| code 127, free-running (MHz) | 368 | 330 | 402 | at most 714 |
| largest step inside a half (%) | 1.26 | 1.23 | 1.27 | at most 1.5 |
| span, fastest over slowest code | 2.85 | 2.69 | 2.99 | at least 2.5 |
| overlap of the halves (% of 750 MHz) | 8.4 | 10.1 | 4.3 | above 0 |
| lock, low edge (GHz) | 2.7487 | 2.7300 | 2.7487 | at most 2.93 |
| lock, high edge (GHz) | 3.3675 | 3.2812 | 3.4613 | at least 3.07 |
| low edge about the trimmed centre (%) | -8.8 | -9.4 | -8.0 | at most -7 |
| high edge about the trimmed centre (%) | +11.8 | +8.9 | +15.8 | at least +7 |
| lock centre against 4x free-running (%) | +1.52 | -0.27 | +3.85 |  |
| held code, worst low edge (GHz) | 3.0112 | 2.4975 | 3.3199 | at most 2.97 |
| held code, worst high edge (GHz) | 3.1350 | 2.8072 | 3.3487 | at least 3.03 |
| far condition, code 0 (MHz) | 990 | 813 | 1254 | at least 787.5 |
| far condition, code 127 (MHz) | 396 | 264 | 477 | at most 714 |
| ring power at lock (mW) | 1.05 | 0.82 | 1.34 | at most 1.5 at tt |
| phase buffer power, each (mW) | 0.591 | 0.535 | 0.646 | at most 0.6 at tt |
| 10-90 % rise at the samplers (ps) | 74.2 | 86.1 | 63.7 | at most 80 |
| 90-10 % fall at the samplers (ps) | 63.5 | 77.3 | 50.5 | at most 80 |

Lock is judged on ph0 and ph180 over the last 23 ns of a 45 ns run, each edge
bisected to 5 MHz. The code found at the corner is held at the far condition,
the other end of temperature and supply (-40 C and 1.89 V for the slow corner,
85 C and 1.71 V for the fast corner, both for typical), and at the other
temperature extreme with the corner's own supply (both extremes for typical).
The held code's edges are the worst over all of these. The trim's ends are
given at the far condition only.
Power is at lock at 3.0 GHz. The rise and fall times are 10 to 90 % at the far
end of I's clock wire, at the samplers.

At the slow corner the ring runs at 0.85 of its typical speed (code 0 at 886 MHz
against 1047 MHz); the search there kept code 15 with a residual of +0.45 %.

## Unmet and not run

The figures on this page were made with ib_ring from the bias cell's
constant-gm core, which rose about 0.27 %/K. ib_ring now comes from the bias
cell's gate-source over R branch, which falls about 0.05 %/K, and the ringdiv
bench has not been run on the ring as drawn with it. A header-only stage sized
for that current, with wire estimates, held the code at ss and ff but was not
kept (`doc/notes/ringdiv-hold-same-supply.md`, attempt 2).

The samplers' rise time at the slow corner is 86 ps, over the buffers' budget of
80 ps, and each buffer draws 0.646 mW at the fast corner
(0.591 mW at typical). The buffer's power is CV^2f of about 243 fF with no
crowbar to speak of, so it follows the supply, and no sizing of its last two
stages meets 80 ps at the slow corner within 0.6 mW at typical
(`doc/notes/phbuf-edge-and-power.md`, phase buffer deck
`python -m benches.blocks phbuf`). The held code leaves the lock range at the other
temperature with the same supply at every corner (ring_hold_low at tt and ff,
ring_hold_high at ss). The bench takes 6.4 to 9.5 minutes a corner with four
runs at once (19.9 to 31.4 CPU minutes) against a budget of 5 minutes. The
ring has not been drawn, and an extracted ring will run slower than these schematic figures: at the slow corner's far
condition code 0 reaches 813 MHz, 3 % above the 787.5 MHz that is needed.
