# Charge pump and loop filter

The pump is a current-steering design. An up source (pfet_01v8_lvt, 110
fingers) and a down source (nfet_01v8, 55 fingers) run at all times, and two
switch pairs steer each of them either to vcp or to a dump node. Three folded
cascode buffers in parallel hold the dump node at vcp, so a source's drain
does not move when it is switched onto vcp. The up source (fingers of 5 um)
copies the pMOS diode on ib_cp (xrefdiode, ten fingers of 5.6 um) at a
width ratio of 550/56, for 0.535 mA at tt. This width ratio is the one place
where Icp is set: the replica and the down side follow it through the matching
amplifier. ib_cp comes from the bias cell's V/R reference, so Icp scales as
VDD/R and Icp R1 moves mainly with the supply.

A replica branch (16 of the 110 up fingers, 8 of the 55 down fingers, and
always-on copies of the switches) sets the down current. A matching amplifier
drives the down sources' gate until the replica's node sits at vcp, where the
replica's up and down currents are equal. The main branch then matches at
every vcp, including the ends of the window where the up source (at vcp 1.3 V)
or the down source (at vcp 0.5 V) works with little headroom and the switches
act as cascodes. The amplifier is compensated by 1 pF across the replica's
nMOS and 2 pF on the down sources' gate.

The amplifiers are one rail-to-rail folded cascode cell (cp_ota, lvt input
pairs of both types, 60 uA) biased from ib_ota. Each switch is driven from the
pump's own two-stage driver, so the PFD sees about 10 fF on each output.

## Ports

| port | direction | function |
|---|---|---|
| up, upb | input | complementary, from the PFD; up high sources current into vcp |
| dn, dnb | input | complementary, from the PFD; dn high sinks current from vcp |
| ib_cp | input | 50 uA sunk by the bias cell into the pump's pMOS diode |
| ib_ota | input | 10 uA sunk by the bias cell, for the amplifiers |
| vmid | input | vdd/2 from the bias cell; only gates load it |
| force | input | high: the dump buffer drives vcp to vmid |
| en | input | high: the pump runs; low: both sources stay on the dump node and vcp floats on the filter |
| vcp | output | to the loop filter |
| vdd, vss | supply | 1.8 V |

## Modes

| en | force | vcp |
|---|---|---|
| 1 | 0 | pumped by up and dn |
| 0 | 0 | floats on the filter; leakage below 0.1 nA |
| x | 1 | driven to vmid by the dump buffer, through a transmission gate |

With force high the matching amplifier reads vmid instead of vcp. The dump
node is then tied to vcp, and reading vcp would close a positive loop through
the main down sources. The sources keep running while en is low, so the pump
restarts balanced when acquisition begins. The pump draws its full current
whenever the bias runs.

## Results

The bench runs at a named corner with `build/venv/bin/python -m benches.blocks cp --corner tt ss ff`
(crossings: ss_cold, ff_hot, ss_passive_low, ff_passive_high), in build/work/blocks/.
The figures below come from that command at tt, ss and ff.

Schematic, benches/cp.sp: the bias cell supplies ib_cp, ib_ota and vmid; up,
upb, dn and dnb come from ideal trapezoids (50 ps edges) through two
inverters each; vcp is held at each level by a source, with the loop filter
attached.

Icp is the charge per unit of extra pulse width. Both sides first pulse for
250 ps together, as in lock. One side is then lengthened by 100 ps and by
300 ps, and the current is the difference in charge per reference period
divided by the 200 ps between the two widths. The pulsed mismatch is
(up - down) over their mean at vcp 0.5, 0.7, 0.9, 1.1 and 1.3 V, and the
worst magnitude is given. The held mismatch is the same with one side
switched on at DC, from 0.5 to 1.3 V in 0.1 V steps. Spread is the held up
current's range over the window as a share of its value at 0.9 V. Lock offset
is the net charge of the 250 ps pulses over Icp. Force settling is the time for
vcp, let go at 0.3 V or 1.5 V with force rising, to come within 10 mV of vmid.
Icp and power are given at vcp 0.9 V. Power is the pump's own supply pin,
including the ib_cp and ib_ota diodes.

| corner | Icp up uA | Icp down uA | pulsed mismatch % | held mismatch % | spread % | lock offset ps | leakage nA | force us | force error mV | power mW |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 535.3 | 536.5 | 0.62 | 0.31 | 8.3 | 2.6 | 0.007 | 1.02 | 2.2 | 1.56 |
| ss, 1.71 V, 85 C, R and C high | 441.2 | 443.4 | 1.07 | 0.53 | 9.4 | 2.8 | 0.015 | 1.48 | 3.8 | 1.28 |
| ff, 1.89 V, -40 C, R and C low | 660.3 | 658.6 | 0.25 | 0.17 | 7.9 | 3.6 | 0.007 | 0.69 | 0.2 | 1.94 |

The mismatch is within the specification's 3 % at tt, ss and ff, and the power
within the 2.5 mW budget at tt. Icp R1, with R1 read from the two filter units
at each corner (11.99 kOhm at tt, 14.0 kOhm at ss, 10.0 kOhm at ff), is
6.43 V at tt, 6.19 V at ss (-3.6 %) and 6.60 V at ff (+2.7 %).
The diode's change moved Icp by 0.924 at tt, 0.940 at ss and 0.903 at ff, so
the spread of Icp R1 over these corners narrowed from -5.6 / +5.2 % to
-3.6 / +2.7 %.

With en low and both sides pulsing (up 300 ps longer than dn), the charge that
reaches vcp is below 0.001 fC a period at every corner.

Before Icp was re-centred (reference diode 50 um) the same bench gave the
following; the crossings were run once outside CI on that cell and have not
been rerun. The width change moves every current of the pump by the same
ratio, so matching, leakage and force are expected to stay as they were there.

| corner | Icp up uA | Icp down uA | pulsed mismatch % | held mismatch % | spread % | lock offset ps | leakage nA | force us | force error mV | power mW |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 579.6 | 581.1 | 0.64 | 0.32 | 8.1 | 2.4 | 0.007 | 1.03 | 2.4 | 1.65 |
| ss, 1.71 V, 85 C, R and C high | 469.2 | 471.5 | 1.09 | 0.54 | 9.4 | 3.2 | 0.015 | 1.51 | 4.1 | 1.33 |
| ff, 1.89 V, -40 C, R and C low | 730.6 | 729.6 | 0.15 | 0.19 | 7.5 | 3.1 | 0.007 | 0.69 | 0.3 | 2.09 |
| ss, 1.71 V, -40 C, R and C high | 470.4 | 472.6 | 0.89 | 0.60 | 8.7 | 3.2 | 0.007 | 1.69 | 5.0 | 1.23 |
| ff, 1.71 V, 85 C, R and C low | 632.0 | 630.1 | 0.97 | 0.92 | 10.2 | 6.5 | 0.072 | 0.79 | 1.1 | 1.81 |
| ss, 1.71 V, 85 C, R and C low | 624.1 | 626.6 | 1.12 | 0.61 | 9.3 | 3.4 | 0.015 | 0.96 | 4.4 | 1.81 |
| ff, 1.89 V, -40 C, R and C high | 553.2 | 550.1 | 0.55 | 0.15 | 8.5 | 4.2 | 0.007 | 1.12 | 0.05 | 1.56 |

The ss row was rerun on the earlier cell with the same figures. At ss cold the
bias cell's V/R mirror and the pump's ratio each lose about 2.5 % of Icp R1.

A one-sided pulse moves the dump node by Icp times its width over 2 pF (54 mV
for 200 ps at tt), and the buffers bring it back within a reference period. One-sided
pulses longer than about 1 ns, as in acquisition, take the dump node far from
vcp, and the first switching after one carries a little charge from the dump
node. This does not arise in lock, where the pulses overlap to within a few
picoseconds.

## Loop filter

| part | value | device |
|---|---|---|
| C2, vcp to vss | 0.7 pF | one MIM, 18.58 um square |
| R1 | 12 kOhm | two res_high_po units, w 1.41 um, l 24.8 um (the bias cell's unit) |
| C1, below R1 | 30 pF | four MIM of 7.5 pF, 61.1 um square |
| R3, vcp to vctrl | 1.5 kOhm | res_high_po, w 1.41 um, l 5.3 um |
| C3, vctrl to vss | the VCO's control input | no MIM (`doc/notes/model-phase-margin.md`) |

C3 is the VCO's own control input, about 0.96 pF at its operating point at tt
as the model bench reads it from the filter's measured impedance. A MIM there
cost 2 to 3 degrees of margin. The bottom plates (c1) of every MIM are on vss.

Schematic, benches/lpf.sp: a 1 A AC current into vcp with 0.96 pF on vctrl
for the VCO. The total capacitance is read at 1 kHz, the vctrl pole is the
-3 dB point of vctrl over vcp, and the open loop takes vctrl over the pump's
current with the typical loop gains (Icp 0.536 mA, Kvco 86 MHz/V, N 32). It
runs with `build/venv/bin/python -m benches.blocks lpf --corner tt ss ff`.

| corner | total C pF | Z at 2.5 MHz kOhm | vctrl pole MHz | crossover MHz | phase margin deg |
|---|---|---|---|---|---|
| tt, 27 C, R and C nominal | 31.7 | 11.0 | 110 | 2.52 | 62.2 |
| ss, 85 C, R and C high | 35.3 | 12.5 | 95 | 2.82 | 59.2 |
| ff, -40 C, R and C low | 28.2 | 9.4 | 131 | 2.20 | 62.2 |

At ss and ff the gains are held at their typical values, so the crossover and
margin show the filter alone. In the loop, Icp falls as R1 rises, and the
model takes both from the corner's benches with the dividers' delay and the
ring's injection lock, which take about 2.5 degrees more (`doc/model.md`).

## Loop gain

The open-loop gain of the third-order loop is

    L(s) = Icp Kvco Z(s) / (N s)

with Kvco in Hz/V, N = 32, and Z(s) the transimpedance from the pump's current
at vcp to vctrl: C2 in parallel with R1 + 1/(s C1) and with R3 + 1/(s C3),
times 1/(1 + s R3 C3), C3 being the VCO's input. Icp is scaled through the
reference diode's width, so the unity-gain frequency at tt is 2.5 MHz at the
VCO's 86 MHz/V. The model bench fits this network, the pump's currents and
Kvco at each corner and judges the rows (`doc/model.md`). At tt it read Icp
0.543 mA and Kvco 85.7 MHz/V, for 2.520 MHz and 59.7 degrees
(`signoff sim signoff/pasquad.toml model --corner tt`, schematic). The
unity-gain frequency follows Icp Kvco almost linearly near 2.5 MHz (0.93 % for
1 % of gain), so the typical row holds while Icp Kvco stays within about 4 %
of its typical value.

When the VCO's gain moves, Icp must follow it in inverse proportion. The
diode's finger width is the handle: the current moves as about the 0.7th
power of the width ratio (54.2 um gave 0.945 of the current at 50 um, and
56 um gives 0.924).

The sign-off fault tests/faults/cp-short-sources.patch draws the up and down
sources 14 and 7 fingers short (96 and 48 fingers instead of 110 and 55). Held at
vcp 0.9 V at tt the patched pump sources 468.8 uA and sinks 470.0 uA
(schematic, the pump bench's held case alone, against 536.2 and 537.7 uA
unpatched). That is 12.6 % less Icp, or about 12 % less unity-gain frequency
by the arithmetic above, well outside the typical row of 2.4 to 2.6 MHz, and
`signoff run` catches it through the model bench's `bw_typical` at tt.
