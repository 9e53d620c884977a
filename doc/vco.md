# VCO and coil

The VCO is an NMOS cross-coupled LC oscillator at 3.0 GHz. A pair of
nfet_01v8_lvt devices restores the loss of a 2 nH centre-tapped coil, and a
pMOS current source feeds the coil's centre tap. The tail current is mirrored
from ib_vco (100 uA at typical from the bias cell's V/R reference, so it scales
as VDD/R) at a ratio of 55. The tank is tuned by a 4-bit binary MIM bank with
nfet switches and by a pfet_01v8 accumulation varactor in four slices.

## Ports

| port | direction | function |
|---|---|---|
| lp, lm | inout | tank nodes, to the coil and to the ring divider's injection inputs |
| ct | inout | coil centre tap, fed by the tail source |
| vctrl | input | control voltage from the loop filter; higher is faster |
| band0..band3 | input | band code, band0 the LSB, vdd or vss; a higher code is slower |
| ib_vco | input | bias current, sunk by the bias cell into the VCO's pMOS diode |
| en | input | high enables the tail source |
| vdd, vss | supply | 1.8 V |

## Tank

| part | value | note |
|---|---|---|
| coil | 2 nH differential, Q 10 at 3 GHz | two coupled halves (k = 0.5), 1.61 ohm each; 75 fF and 500 ohm to substrate at lp and lm |
| fixed capacitance | 2 x 0.42 pF MIM, lp to lm | places the top band |
| band bank | 66, 132, 264, 528 fF per side | switch 24 um LVT per unit; off nodes biased from ct through 40 kohm |
| varactor | 4 slices per side, 41/29/27/40 um x 0.5 um | gate biases about 0.37, 0.79 and 1.19 V from a diode reference, 0.92 of vdd on the top slice; MIM coupling 0.62/0.44/0.41/0.60 pF |

The coil model has no temperature coefficient, so its Q is 10 at every corner.

Each varactor slice is AC coupled to the tank, its gate biased from a
res_high_po ladder, and its n-well tied to vctrl. The lower three taps hang
from bias3, the voltage of a diode-connected nfet_01v8 fed from the tail's
mirror, so they follow the supply by about half as much as a share of vdd and
rise with temperature by up to 0.9 mV/K. The top tap is 0.92 of vdd, because
a reference at 1.66 V leaves its feed no headroom at 1.71 V. Raising vctrl pushes each
slice from accumulation toward depletion, which lowers the capacitance. A
single slice's gain spreads over about 0.9 V at the operating swing, so the
slices sit 0.42 V apart at typical and the outer ones are 1.5 times the inner
ones. The lower two slices hold source and drain at vss, and the upper two tie
them to the well to keep the gate-source voltage below 1.95 V at the fast
corner.

When en is low, a pMOS pulls the tail source's gate to vdd and the tank stops.
The reference feed shares the tail's gate, so it turns off with the tail and
the lower taps fall to vss. The top tap's divider draws 52 uA whether or not
en is high.

## Performance

Figures are from `signoff sim signoff/pasquad.toml vco --corner C` on the
schematic (bias, vco, coil and the ring divider's cell as the VCO's load), one
run a corner. Band ranges and overlaps are read from short runs (6-16 ns); the
range's ends, fmin and fmax, are read again once the varactor coupling has
settled (100-116 ns), which moves them by the settling drift below
(`doc/notes/vco-coupling-settling.md`). Kvco is read from transients at the
oscillator's own swing, over vmid +- 0.35 V in 0.1 V steps, on the band
nearest 3 GHz at vmid. The hold figures are described under "Hold over
temperature and supply". A run takes about 17 minutes at tt, one ngspice process at a time.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| fmin, band 15 at 0.5 V, settled (GHz) | 2.758 | 2.639 | 2.861 | at most 2.93 |
| fmax, band 0 at 1.3 V, settled (GHz) | 3.242 | 3.137 | 3.316 | at least 3.07 |
| settling drift of the ends (MHz) | 5.2 | 6.3 | 3.1 | |
| least overlap of adjacent bands (MHz) | 32.8 | 29.8 | 32.8 | at least 1 |
| band nearest 3 GHz | 7 | 3 | 10 | |
| band step there (MHz) | 28.9 | 32.6 | 23.3 | about 32 |
| Kvco min to max (MHz/V) | 81.4 to 86.8 | 83.4 to 97.2 | 73.9 to 79.1 | about 80 |
| Kvco spread about its own mean | +-3.2 % | +-7.7 % | +-3.4 % | 4 % (tt), 10 % |
| least differential peak swing (V) | 1.13 | 0.94 | 1.33 | at least 0.8 at ss |
| VCO supply current (mA) | 5.67 | 4.66 | 7.01 | |
| VCO power (mW) | 10.2 | 8.0 | 13.3 | at most 12 at tt |
| least gm margin | 3.16 | 2.57 | 3.53 | at least 2.5 at ss |
| largest device \|Vds\|, \|Vgs\| or \|Vgd\| (V) | 1.82 | 1.74 | 1.92 | at most 1.95 at ff |
| hold: least control voltage needed (V) | 0.267 (missed) | 0.371 (missed) | 0.124 (missed) | at least 0.5 |
| hold: greatest control voltage needed (V) | 1.668 (missed) | 1.532 (missed) | 1.827 (missed) | at most 1.3 |
| hold: largest drift of a held band at vmid (MHz) | +36.6 | +26.9 | +49.0 | |
| hold: largest worst residual of the band search (MHz) | 27.2 | 28.1 | 25.4 | |

The gm margin is the pair's negative conductance, (gm1 + gm2)/4 at the balanced
bias point, over the tank's loss at resonance, both from an AC probe across lp
and lm. The largest stress at the fast corner is a band pull-down's gate (band 1 in
this run),
which sits at vdd plus the ripple coupled onto the band pin through its 1 kohm
driver estimate.

Each corner holds its own gain within +-10 % (+-4 % at tt), but the corners
differ from one another. Against the typical mid value (84.1 MHz/V) the gain
reaches +15.6 % at the slow corner and -12.1 % at the fast corner, so Kvco
moves by up to 16 % between corners. The accumulation onset moves with
temperature and process, the lower taps follow the reference diode's
threshold, and the swing follows the tail current
(`doc/notes/vco-gain-over-corners.md`). The loop's bandwidth at each corner follows
from these figures through the phase-domain model.

## Hold over temperature and supply

A band chosen at one end of the operating range must still be held at
3.0 GHz inside the pump's window (0.5 to 1.3 V) at the other. For each hold
pair the bench runs the band search by the logic's rule (`pasquad/calibration.py`)
at vmid at one end, the trial codes simulated at that temperature and supply,
takes the search's worst residual (half the step between the two judged codes
plus one count at W = 256), and runs the chosen band at 0.3, 0.7, 1.1 and 1.5 V
at the other end. The control voltage needed is read from that curve, its end
segments extended past 0.3 and 1.5 V. The pairs are the other temperature
extreme at the same supply and the far extreme (other temperature and other
supply end), each calibrated at either end; at tt the nominal supply is held,
and the far pair is -40 C at 1.89 V against 85 C at 1.71 V.

| corner | calibrated at | run at | band | drift at vmid (MHz) | worst residual (MHz) | vctrl needed (V) |
|---|---|---|---|---|---|---|
| tt | -40 C, 1.8 V | 85 C, 1.8 V | 6 | +15.0 | 25.1 | 0.438 to 1.013 |
| tt | 85 C, 1.8 V | -40 C, 1.8 V | 7 | -13.7 | 25.6 | 0.753 to 1.400 |
| tt | -40 C, 1.89 V | 85 C, 1.71 V | 6 | +36.6 | 25.0 | 0.267 to 0.822 |
| tt | 85 C, 1.71 V | -40 C, 1.89 V | 7 | -33.7 | 27.2 | 0.940 to 1.668 |
| ss | 85 C, 1.71 V | -40 C, 1.71 V | 3 | -6.5 | 28.1 | 0.615 to 1.254 |
| ss | -40 C, 1.71 V | 85 C, 1.71 V | 3 | +6.8 | 27.8 | 0.479 to 1.076 |
| ss | 85 C, 1.71 V | -40 C, 1.89 V | 3 | -24.4 | 28.1 | 0.808 to 1.532 |
| ss | -40 C, 1.89 V | 85 C, 1.71 V | 2 | +26.9 | 27.5 | 0.371 to 0.951 |
| ff | -40 C, 1.89 V | 85 C, 1.89 V | 10 | +25.1 | 22.8 | 0.345 to 0.917 |
| ff | 85 C, 1.89 V | -40 C, 1.89 V | 11 | -23.6 | 25.2 | 0.923 to 1.608 |
| ff | -40 C, 1.89 V | 85 C, 1.71 V | 10 | +49.0 | 22.8 | 0.124 to 0.659 |
| ff | 85 C, 1.71 V | -40 C, 1.89 V | 12 | -44.4 | 25.4 | 1.118 to 1.827 |

The held band moves by 7 to 25 MHz between the temperature extremes and by
24 to 49 MHz at the far extreme. The diode reference under the varactor's
lower taps took about 6 MHz off the far drift at every corner, and the rest is
mostly the swing, which follows the VDD/R tail current, and the top tap, which
is still a share of vdd. No choice of count window or band bits closes the
rows (`doc/calibration.md`, `doc/notes/vco-hold-drift.md`), so they stand
unmet.

## Control input

The vctrl pin presents the varactors' gate-to-well capacitance and the lower
slices' junctions. On band 7 at typical:

| vctrl (V) | small signal at the balanced bias point (pF) | averaged while oscillating, 10 mV at 100 MHz (pF) |
|---|---|---|
| 0.55 | 0.87 | 0.78 |
| 0.90 | 0.71 | 0.55 |
| 1.25 | 0.54 | 0.47 |

The loop filter's third capacitor is counted with this pin, so the filter's own
part of it can be at most about 0.25 pF.

## Crossings

The VCO's range ends were read at the crossings of the specification's ranges
by `make crossings` (schematic, settled window, with the varactor's diode
reference; `doc/crossings.md`). The crossings are ss at 1.71 V and -40 C with R
and C high (slow_cold), ff at 1.71 V and 85 C (fast_hot), ss with R and C low
and ff with R and C high.

| crossing | lowest band at 0.5 V (GHz) | highest band at 1.3 V (GHz) | swing, low end (V) | power, low end (mW) |
|---|---|---|---|---|
| slow_cold | 2.636 | 3.127 | 1.005 | 8.13 |
| fast_hot | 2.897 | 3.391 | 1.169 | 10.27 |
| slow, passives low | 2.907 | 3.399 | 1.24 | 10.43 |
| fast, passives high | 2.622 | 3.097 | 1.032 | 10.06 |

The tightest margins are the lowest band with slow devices and low passives
(23 MHz under 2.93 GHz) and the highest band with fast devices and high
passives (27 MHz over 3.07 GHz).
