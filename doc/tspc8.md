# Feedback divider

The feedback divider divides the I phase's tap by 8 in three true
single-phase clock (TSPC) stages, and drives the PFD and the logic from two
separate output inverters. Each stage is a nine-transistor TSPC flop whose
output is fed back as its data, so it toggles on every rising edge of its
clock. The second and third stages are clocked by the stage before them.

The divider must count correctly wherever the ring can run: 750 MHz in lock,
and 0.3 to 2.0 GHz while the ring's trim search runs with injection off.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | tap of the I phase buffer, 750 MHz in lock |
| fb_pfd | output | clk / 8 to the PFD's fb input |
| fb_clk | output | clk / 8 to the logic's frequency counter |
| vdd, vss | supply | 1.8 V |

## Circuit

| part | pMOS / nMOS | reason |
|---|---|---|
| first stage | 1.5 / 1.5 um (0.75 um on the data nMOS) | counts to 3.5 GHz at ss; 6 um of gate on the tap |
| second stage | 1 / 1 um | half the first stage's rate |
| third stage | 0.84 / 0.84 um | a quarter of it |
| fb_pfd inverter | 2 / 1 um | the PFD's input and 10 fF of wire |
| fb_clk inverter | 4 / 2 um | 20 fF of clock load, kept off the PFD edge |

Every device is at L = 0.15 um. Both output inverters hang on the last
stage's output, so fb_pfd and fb_clk are inverted copies of it and rise on the
same input edge.

## Results

Schematic, benches/tspc8.sp: clk comes from a stand-in for the phase buffer's
tap inverter (2 / 1 um), driven through 100 Ohm by a 0 to vdd trapezoid with
80 ps edges, the phase buffer's output edge. fb_pfd is loaded by the PFD cell
and a 10 fF wire estimate, fb_clk by 20 fF as an estimate of the logic's clock
tree. The ratio is each of six output periods of fb_pfd and fb_clk, after two
settling periods, over the input period; the bench prints the least and the
greatest of the twelve. Power is the cell's own supply pin at 750 MHz, over
six output periods.

| corner | ratio at 0.3, 0.75, 2.0 GHz (least to greatest) | power at 0.75 GHz, uW | fb_pfd duty % |
|---|---|---|---|
| tt, 1.80 V, 27 C | 8 to 8 at each | 57 | 50.8 |
| ss, 1.71 V, 85 C | 8 to 8 at each | 53 | 51.1 |
| ff, 1.89 V, -40 C | 8 to 8 at each | 62 | 50.7 |
| ss, 1.71 V, -40 C | 8 to 8 at each | 51 | 51.2 |
| ff, 1.71 V, 85 C | 8 to 8 at each | 53 | 50.7 |

The last two rows are crossings, run once outside CI. The cell has no
resistors or capacitors, so the passive crossings repeat the ss and ff rows
(run, same figures). Power is within the 0.3 mW budget at every corner.

The same deck with its input list changed, run once at ss and at ss cold,
counted by 8 at 0.05, 0.1, 0.2, 2.5, 3.0 and 3.5 GHz, so the divider keeps
at least 1.5 GHz of margin above the ring's fastest trim code.
