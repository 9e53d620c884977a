# Quadrature monitor

The monitor reports the sign of the edge samplers' centring error. Four xor
gates compare the phases in two sums: XOR(I, Q) with XOR(Ib, Qb), and
XOR(I, Qb) with XOR(Ib, Q). Each pair drives one node (late and early)
through two 100 kOhm res_high_po onto 2 pF of cap_mim_m3_1 (tau 100 ns), so
each node sits at vdd times the mean duty of its two xors. A StrongARM
comparator, clocked by mon_clk, compares the two nodes on each rising edge,
and a set-reset latch holds its decision as qsign.

With I, Q, Ib, Qb spaced by 90 deg, all four xors run at 50 % duty and the
nodes are equal. When the Q pair (Q and Qb together) is moved epsilon later
than the midpoint of I and Ib, the first pair's duty rises and the second's
falls, by 20 mV a degree at 1.8 V. A duty error of a differential pair moves
its falling edge: with the I and Q falling edges late by a and b, the monitor
reads epsilon + (b - a) / 2, which is the centring error of the edge samplers
(the samplers' mean position less the midpoint of the data samples around
them), averaged over rising and falling edges. An edge that moves on one wire
alone reads at half weight: Q alone 5 deg late reads 2.5 deg. The reader
`pasquad.monitor.centring_error` gives the expected reading from the four
phases' edge times.

I and Ib always reach an xor's a pin and Q and Qb its b pin, so each phase
drives two xor inputs and all four see the same load. Each xor is symmetric
in a and b (every series pair is doubled in swapped order): a delay between
the pins would otherwise enter the two sums with opposite signs.

## Ports

| port | direction | function |
|---|---|---|
| i, ib, q, qb | input | the four phases, at the phase buffers' outputs |
| mon_clk | input | reference / 64 from the logic; the comparator decides on its rising edge |
| ib_cmp | input | 10 uA sunk by the bias cell into the monitor's pMOS diode |
| qsign | output | 1 when the Q pair lags the midpoint of I and Ib |
| vdd, vss | supply | 1.8 V |

The clocked comparator draws no static current, so ib_cmp only terminates in
its diode (4 / 0.5 um).

## Circuit

| part | devices | reason |
|---|---|---|
| xor | 12 transistors plus 4 for symmetry, 0.84 / 0.42 um | least power at 1.5 GHz |
| averaging | res_high_po 0.35 x 107 um (100 kOhm), mim 31.6 x 31.6 um (2 pF) | tau 100 ns; 20x the xor's output resistance |
| input pair | nfet_01v8 4 / 0.5 um | 2 um2 of gate: 6 mV sigma of offset |
| latch and precharge | 1 um | decides within a few ns at 1.46 MHz |
| set-reset latch | nand, 0.84 um | holds the decision through the precharge |
| output inverter | 1 / 0.5 um | the logic's input |

## Results

Schematic, benches/quadmon.sp, with the cells quadmon and bias. The four
phases are 0 to vdd trapezoids at 750 MHz with 80 ps edges (the phase
buffers' output edge), each through 100 Ohm and 10 fF of wire; the Q pair is
moved +5 deg, -5 deg and 0 deg. mon_clk comes through 200 Ohm with 100 ps
edges and rises first at 600 ns, six time constants after the start; the
latch starts holding the opposite of the expected sign, so a right sign can
only come from the decision. Margin is the difference of the two nodes at the
decision, in the direction of the expected sign. Gain is the difference
between the +5 and -5 deg cases over 10 deg. Power is the cell's own supply
pin, with the xors running, before the decision.

| corner | +5 deg: qsign, margin mV | -5 deg: qsign, margin mV | 0 deg mV | gain mV/deg | power uW |
|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 1, 99.4 | 0, 101.3 | -0.9 | 20.1 | 205 |
| ss, 1.71 V, 85 C | 1, 99.0 | 0, 100.8 | -0.9 | 20.0 | 188 |
| ff, 1.89 V, -40 C | 1, 105.9 | 0, 107.7 | -0.9 | 21.4 | 217 |
| ss, 1.71 V, -40 C | 1, 100.6 | 0, 102.4 | -0.9 | 20.3 | 169 |
| ff, 1.71 V, 85 C | 1, 93.2 | 0, 94.9 | -0.9 | 18.8 | 193 |
| ss, 1.71 V, 85 C, passives low | 1, 100.4 | 0, 103.2 | -1.4 | 20.4 | 189 |
| ff, 1.89 V, -40 C, passives high | 1, 104.3 | 0, 105.6 | -0.7 | 21.0 | 219 |

The last four rows are crossings, run once outside CI. Every case gives the
right sign, and the power is within the 0.3 mW budget.

### Mismatch

The same deck ran on the kit's tt_mm models with seeds 1 to 20. Every seed
gave the right sign at +5 and -5 deg, with at least 84.6 mV of margin; the
gain was 20.2 to 20.8 mV/deg. At 0 deg the nodes differed by 8.3 mV rms
(largest 17.6 mV), the xors' and resistors' share of the offset.

benches/quadmon_offset.sp measures the comparator alone on tt_mm: its input
from the late node ramps 40 mV across the one from the early node, upward and
then downward, over 40 decisions at the monitor's own clock, and the offset is the mean of the two
trip points. Over seeds 1 to 20 the offset was 6.4 mV rms (largest 12.9 mV),
and the hysteresis between the two ramps 3.0 mV on average.

Taken together, seed by seed, the input-referred offset is 8.6 mV rms, 0.42
deg at 20.4 mV/deg, within the 0.8 deg budget; the largest of the 20 seeds is
16.9 mV, 0.83 deg. The two parts come from separate decks, so each seed's
comparator is a different draw from its xors; the figure is an estimate of the
spread, not of any one sample.
