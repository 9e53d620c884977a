# Bias

The bias cell gives every block its current and the pump its mid-supply
reference. It holds two references. A constant-gm core (a beta multiplier with a
res_high_po source resistor) sets 10 uA a unit for the ring divider, the pump's
amplifiers and the monitor's comparator. A V/R reference forces vmid across six
res_high_po units of 6 kOhm, the same unit (w = 1.41 um, l = 24.8 um) that
makes up the loop filter's R1, and mirrors that current to the pump and the
VCO. Their currents therefore scale as VDD/R, and the product Icp R1 moves with
the supply alone.

Each output is an nMOS mirror that sinks its current from the user's
diode-connected pMOS. The kit's pfet_01v8 needs 1.0 to 1.2 V of gate voltage at
these currents, so the pins sit at 0.5 to 0.8 V. Every output runs at about
0.1 V of overdrive and holds its current down to a pin voltage of about 0.25 V.

## Ports

| port | direction | function |
|---|---|---|
| en | input | high enables; low takes every output current to zero and opens the vmid divider |
| vmid | output | vdd/2 from a 200 kOhm res_high_po divider, 50 kOhm source, 0.5 pF to each rail |
| ib_cp | output | 50 uA sunk at tt, V/R reference |
| ib_vco | output | 100 uA sunk at tt, V/R reference |
| ib_ring | output | 20 uA sunk at tt, constant-gm |
| ib_ota | output | 10 uA sunk at tt, constant-gm |
| ib_cmp | output | 10 uA sunk at tt, constant-gm |
| vdd, vss | supply | 1.8 V |

## Circuit

| part | sizes | note |
|---|---|---|
| core nMOS | 8/2 um (x1) and 32/2 um (x4) | 10 uA a branch with a 6.8 kOhm source resistor |
| core pMOS | 16/2 um | keeps the core's drain above 0.4 V at 1.71 V and -40 C |
| start-up | 0.42/20 um pull-up, 1/0.5 um kick device | under 1 uA; released once the core's nMOS gate rises |
| V/R amplifier | lvt nMOS pair 4/1 um, pMOS mirror 4/2 um, 10 uA tail | 3.2 pF from the pass device's gate to vdd sets the dominant pole |
| V/R pass device | pfet_01v8 20/2 um, 25 uA | copied 1:1 into the output diode |
| outputs | 16/2 um diode (25 uA), 32/2 um (ib_cp), 64/2 um (ib_vco) | nf of 4 um fingers |

A 50 mV step of vdd with a 0.1 ns edge (a one-off run at tt, ss and ff, not a
bench of its own) moves the V/R loop without ringing, and it settles within
0.1 us. The amplifier's offset leaves vr within 0.8 mV of vmid.

## Results

The bench runs at a named corner with `build/venv/bin/python -m benches.blocks bias --corner tt ss ff`
(crossings: ss_cold, ff_hot, ss_passive_low, ff_passive_high), in build/work/blocks/.

Schematic, benches/bias.sp: each pin loaded by a pfet_01v8 diode with about
0.2 V of overdrive, vdd ramped from 0 V over 10 us with en following it, en
pulsed low from 40 to 50 us. Currents and vmid are read at 38 us. Start-up is
the time from the start of the ramp until the last of the five currents is
within 10 % of its final value. Power is the cell's own supply pin. The five
output currents are drawn from vdd through the users' diodes and add
0.34 mW at tt.

| corner | ib_cp uA | ib_vco uA | ib_ring uA | ib_ota, ib_cmp uA | vmid V | power mW | start-up us | off nA |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 50.1 | 100.2 | 20.0 | 9.98 | 0.901 | 0.161 | 9.12 | 0.13 |
| ss, 1.71 V, 85 C, R and C high | 41.0 | 82.2 | 19.5 | 9.70 | 0.857 | 0.132 | 9.10 | 0.23 |
| ff, 1.89 V, -40 C, R and C low | 62.5 | 124.9 | 20.1 | 10.08 | 0.946 | 0.198 | 9.14 | 0.10 |
| ss, 1.71 V, -40 C, R and C high | 42.4 | 84.9 | 13.7 | 6.81 | 0.856 | 0.123 | 9.17 | 0.11 |
| ff, 1.71 V, 85 C, R and C low | 53.8 | 107.6 | 27.6 | 13.8 | 0.857 | 0.179 | 9.03 | 0.30 |
| ss, 1.71 V, 85 C, R and C low | 54.6 | 109.3 | 28.9 | 14.4 | 0.858 | 0.184 | 9.07 | 0.23 |
| ff, 1.89 V, -40 C, R and C high | 47.0 | 93.9 | 13.7 | 6.88 | 0.945 | 0.145 | 9.12 | 1.51 |

The cell's own power plus the output currents is 0.50 mW at tt, within the
0.6 mW budget. vmid is within 3 mV of vdd/2 at every corner. The
constant-gm currents move from 0.68 to 1.44 times their typical value over the
crossings, as a constant-gm reference with a poly resistor does. The V/R
currents follow vdd over R.

After en has been low for 10 us and high again for 19 us, ib_cp and ib_ring are
within 0.4 % of their first reading at every corner and crossing.

The last four rows are the crossings, run once outside CI. The tt, ss and ff
rows were run again with the pump's reference diode widened, which the bias
bench does not load (its ib_cp pin drives the bench's own diode), and gave the
same figures to the table's precision.
