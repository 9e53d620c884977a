# Bias

The bias cell gives every block its current and the pump its mid-supply
reference. It holds three references. A constant-gm core (a beta multiplier
with a res_high_po source resistor) sets 10 uA a unit for the pump's amplifiers
and the monitor's comparator. A V/R reference forces vmid across six
res_high_po units of 6 kOhm, the same unit (w = 1.41 um, l = 24.8 um) that
makes up the loop filter's R1, and mirrors that current to the pump and the
VCO. Their currents therefore scale as VDD/R, and the product Icp R1 moves with
the supply alone.

The ring divider's current comes from a third reference, a gate-source voltage
over a resistor. The constant-gm core biases a diode-connected nMOS (xgsdiode)
at 2.5 uA, and an amplifier forces its gate voltage across 148 kOhm of
res_high_po. A copy of the resistor's current is mirrored four times into
ib_ring through a cascoded output. The threshold voltage falls with
temperature and the diode's overdrive rises, so the diode's W/L sets the
current's slope (see the table below). The committed W/L of 0.5 gives a
current that falls about 0.05 %/K. The core's own supply dependence reaches
the diode only as a change of its overdrive, so ib_ring moves less than 0.45 %
from 1.71 V to 1.89 V.

Each output is an nMOS mirror that sinks its current from the user's
diode-connected pMOS. The kit's pfet_01v8 needs 1.0 to 1.2 V of gate voltage at
these currents, so the pins sit at 0.5 to 0.8 V. Every output runs at about
0.1 V of overdrive and holds its current down to a pin voltage of about 0.25 V
(ib_ring, under its cascode, held it at 0.31 V).

## Ports

| port | direction | function |
|---|---|---|
| en | input | high enables; low takes every output current to zero and opens the vmid divider |
| vmid | output | vdd/2 from a 200 kOhm res_high_po divider, 50 kOhm source, 0.5 pF to each rail |
| ib_cp | output | 50 uA sunk at tt, V/R reference |
| ib_vco | output | 100 uA sunk at tt, V/R reference |
| ib_ring | output | 20 uA sunk at tt, 27 C, falling 0.05 %/K; gate-source over R, cascoded |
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
| ib_ring reference | nMOS diode 1/2 um at 2.5 uA, two res_high_po legs of 0.69/155.1 um | the diode's W/L sets the slope, the legs' length the current |
| ib_ring amplifier | lvt nMOS pair 4/1 um, pMOS mirror 4/2 um, 2.2 uA tail | 1.6 pF from the pass device's gate to vdd |
| ib_ring pass and copy | pfet_01v8 8/2 um each, 5.2 uA | copy into an 8/2 um nMOS diode |
| ib_ring output | 32/2 um (4x the diode) under a 16/1 um cascode | cascode gate from a 1/6 um diode at 2.6 uA, output drain near 0.2 V |
| ib_ring slew kick | 10 uA core unit through a 1/0.5 um switch into the pass device's gate | on from en until gres passes the threshold of xkrelease |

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
| tt, 1.80 V, 27 C | 50.1 | 100.2 | 20.0 | 9.98 | 0.901 | 0.194 | 9.12 | 0.13 |
| ss, 1.71 V, 85 C, R and C high | 41.0 | 82.2 | 17.5 | 9.70 | 0.857 | 0.160 | 9.10 | 0.23 |
| ff, 1.89 V, -40 C, R and C low | 62.5 | 124.9 | 23.4 | 10.08 | 0.946 | 0.238 | 9.14 | 0.10 |
| ss, 1.71 V, -40 C, R and C high | 42.4 | 84.9 | 18.6 | 6.81 | 0.856 | 0.150 | 9.20 | 0.11 |
| ff, 1.71 V, 85 C, R and C low | 53.8 | 107.6 | 22.2 | 13.8 | 0.857 | 0.217 | 9.02 | 0.30 |
| ss, 1.71 V, 85 C, R and C low | 54.6 | 109.3 | 25.2 | 14.4 | 0.858 | 0.224 | 9.07 | 0.23 |
| ff, 1.89 V, -40 C, R and C high | 47.0 | 93.9 | 16.6 | 6.88 | 0.945 | 0.174 | 9.15 | 0.10 |

The cell's own power plus the output currents is 0.53 mW at tt, within the
0.6 mW budget. vmid is within 3 mV of vdd/2 at every corner. The
constant-gm currents move from 0.68 to 1.44 times their typical value over the
crossings, as a constant-gm reference with a poly resistor does. The V/R
currents follow vdd over R. ib_ring moves from 0.83 to 1.26 times its typical
value, mostly with the resistor's corner.

After en has been low for 10 us and high again for 19 us, ib_cp and ib_ring are
within 0.5 % of their first reading at every corner and crossing except
ss, -40 C (0.988). There the 1.2 % is trapezoidal ringing in the ammeter's
current, which alternates sign every time step while every node of the branch
holds its voltage. Its mean from 55 to 69.5 us is within 0.01 % of the first
reading, and a run with gear integration shows no ringing.

The last four rows are the crossings, run once outside CI. The tt, ss and ff
rows were run again with the pump's reference diode widened, which the bias
bench does not load (its ib_cp pin drives the bench's own diode), and gave the
same figures to the table's precision.

## ib_ring over temperature and supply

Schematic, benches/bias.sp on scratch copies whose header sets each process
corner (passives nominal at tt, high at ss, low at ff) at every temperature and
supply, ib_ring read at 38 us in uA. Supply is the change from 1.71 V to
1.89 V as a share of the 1.80 V reading.

| corner | temperature | 1.71 V | 1.80 V | 1.89 V | supply, % |
|---|---|---|---|---|---|
| tt | -40 C | 20.41 | 20.45 | 20.48 | 0.34 |
| tt | 27 C | 19.93 | 19.97 | 20.01 | 0.40 |
| tt | 85 C | 19.31 | 19.35 | 19.39 | 0.41 |
| ss | -40 C | 18.57 | 18.60 | 18.63 | 0.32 |
| ss | 27 C | 18.08 | 18.11 | 18.14 | 0.33 |
| ss | 85 C | 17.47 | 17.50 | 17.53 | 0.34 |
| ff | -40 C | 23.27 | 23.32 | 23.37 | 0.43 |
| ff | 27 C | 22.85 | 22.90 | 22.94 | 0.39 |
| ff | 85 C | 22.24 | 22.28 | 22.33 | 0.40 |

The slope from -40 C to 85 C at 1.80 V, as a share of the 27 C current, is
-0.044 %/K at tt, -0.049 %/K at ss and -0.036 %/K at ff. The constant-gm
current it replaces rose 0.27 %/K and moved 4.5 % over the same supply range.
Start-up from the 0 V ramp and the en pulse pass at all 27 points (start-up
9.02 to 9.22 us, off at most 0.98 nA; the readings above 0.31 nA are the same
trapezoidal ringing as below).

The amplifier's 2.2 uA tail alone slewed the 1.6 pF on the pass device's gate
for 1.7 us after en rose at ss, -40 C, longer than the logic's 1.5 us wait
after bias_en. A kick from a 10 uA core unit pulls that gate down until the
resistor's top (gres) rises, and is then released and idle. From en rising in
10 ns with vdd already up, ib_ring settles within 1 % in 0.24 us at tt and
0.39 us at ss, -40 C, 1.71 V, with a brief overshoot of 13 to 27 % (scratch
deck, gear integration, tt, ss and ff at the temperature and supply
extremes).

The slope is set by the W/L of xgsdiode at its 2.5 uA. A narrow diode runs at
a larger overdrive, which rises with temperature and cancels more of the
threshold's fall. A new W/L needs the two resistor legs trimmed back to 20 uA
at tt, so both are given. The rows below come from the same scratch runs on
copies of the cell with only these sizes changed, before the slew kick and
the drain areas were added (the committed cell read the same to 0.02 uA).

| xgsdiode w/l (um) | W/L | leg l (um) | slope tt / ss / ff (%/K) | 27 C, 1.80 V at ss / ff (uA) | worst supply (%) |
|---|---|---|---|---|---|
| 0.5/4 | 0.125 | 200.9 | +0.054 / +0.046 / +0.066 | 18.05 / 23.15 | 1.50 (ff) |
| 1/2 (committed) | 0.5 | 155.1 | -0.044 / -0.049 / -0.037 | 18.13 / 22.91 | 0.39 |
| 4/2 | 2 | 129.6 | -0.093 / -0.097 / -0.088 | 18.14 / 22.84 | 0.29 |
| 16/2 | 8 | 113.4 | -0.140 / -0.143 / -0.136 | 18.20 / 22.77 | 0.28 |
| 64/2 | 32 | 100.8 | -0.191 / -0.196 / -0.188 | 18.23 / 22.71 | 0.56 |

A flat current needs a W/L near 0.25. At W/L 0.125 the diode's overdrive
follows the core's supply dependence enough to move ib_ring 1.5 % at ff.

The ring's own diode (pfet_01v8 1/0.3 um) pulls the pin lower than the bench's
load. A scratch deck with that diode on ib_ring and a 50 mV supply step held
the current at every corner: the pin sat at 0.31 V at ss, -40 C, 1.71 V with
the current within 0.2 % of the bench's reading, and the step settled within
0.1 us without ringing at tt, ss and ff. A 0.3 uA step injected at gres
undershoots by 9 to 17 % of its peak (7 to 14 % without the kick's release
device on that node) at the same conditions.
