# Reference buffer

The reference buffer receives the 93.75 MHz reference from a 50 Ohm source
and a pad, and drives the PFD and the logic from two separate output
inverters. Both outputs hang on one input inverter, so the logic's clock load
changes the PFD's edge only through the input inverter's output node. Both
outputs are in phase with ref_in.

## Ports

| port | direction | function |
|---|---|---|
| ref_in | input | reference from the pad |
| ref_pfd | output | to the PFD's ref input |
| ref_clk | output | to the logic's clock tree |
| vdd, vss | supply | 1.8 V |

## Circuit

| stage | pMOS / nMOS | load |
|---|---|---|
| input inverter | 3 / 1.5 um, L 0.15 um | about 7 fF on the pad |
| PFD output | 4 / 2 um | the PFD and 10 fF of wire |
| logic output | 6 / 3 um | 20 fF of clock load |

## Results

The bench runs at a named corner with `build/venv/bin/python -m benches.blocks refbuf --corner tt ss ff`
(crossings: ss_cold, ff_hot, ss_passive_low, ff_passive_high), in build/work/blocks/.

Schematic, benches/refbuf.sp: a 0 to vdd trapezoid with 200 ps from 10 % to
90 %, through 50 Ohm onto 0.5 pF of pad; ref_pfd loaded by the PFD cell (its
fb input clocked at the same rate) and a 10 fF wire estimate; ref_clk loaded by
20 fF as an estimate of the logic's clock tree. Edges are 10 to 90 %, the delay
is from the pad's 50 % crossing to ref_pfd's, skew is ref_clk after ref_pfd,
and power is the cell's own supply pin.

| corner | ref_pfd rise / fall ps | ref_clk rise / fall ps | ref_pfd duty % | delay ps | skew ps | power mW |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 58 / 44 | 59 / 47 | 50.18 | 121 | 1.2 | 0.021 |
| ss, 1.71 V, 85 C | 69 / 55 | 70 / 58 | 50.14 | 147 | 1.6 | 0.020 |
| ff, 1.89 V, -40 C | 50 / 37 | 50 / 39 | 50.23 | 97 | 0.7 | 0.023 |
| ss, 1.71 V, -40 C | 68 / 46 | 70 / 49 | 50.31 | 146 | 1.7 | 0.019 |
| ff, 1.71 V, 85 C | 59 / 47 | 60 / 49 | 50.11 | 117 | 1.3 | 0.020 |

Every edge is within the specification's 100 ps and the power within the
0.3 mW budget. The last two rows are crossings, run once outside CI. The cell
has no resistors or capacitors, so the passive crossings give the ss and ff
rows again.
