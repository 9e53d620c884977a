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
| varactor | 4 slices per side, 41/29/27/40 um x 0.5 um | gate biases 0.21, 0.45, 0.68, 0.92 of vdd; MIM coupling 0.62/0.44/0.41/0.60 pF |

The coil model has no temperature coefficient, so its Q is 10 at every corner.

Each varactor slice is AC coupled to the tank, its gate biased from a
res_high_po ladder, and its n-well tied to vctrl. Raising vctrl pushes each
slice from accumulation toward depletion, which lowers the capacitance. A
single slice's gain spreads over about 0.9 V at the operating swing, so the
slices sit 0.42 V apart at typical and the outer ones are 1.5 times the inner
ones. The lower two slices hold source and drain at vss, and the upper two tie
them to the well to keep the gate-source voltage below 1.95 V at the fast
corner.

When en is low, a pMOS pulls the tail source's gate to vdd and the tank stops.
The varactor ladder draws 50 uA whether or not en is high.

## Performance

Figures are from `signoff sim signoff/pasquad.toml vco --corner C` on the
schematic (bias, vco, coil and the ring divider's cell as the VCO's load), one
run a corner. Band ranges and overlaps are read from short runs (6-16 ns); the
range's ends, fmin and fmax, are read again once the varactor coupling has
settled (100-116 ns), which moves them by the settling drift below
(`doc/notes/vco-coupling-settling.md`). Kvco is read from transients at the
oscillator's own swing, over vmid +- 0.35 V in 0.1 V steps, on the band
nearest 3 GHz at vmid.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| fmin, band 15 at 0.5 V, settled (GHz) | 2.758 | 2.641 | 2.859 | at most 2.93 |
| fmax, band 0 at 1.3 V, settled (GHz) | 3.242 | 3.137 | 3.313 | at least 3.07 |
| settling drift of the ends (MHz) | 5.5 | 6.0 | 3.1 | |
| least overlap of adjacent bands (MHz) | 32.9 | 28.5 | 32.8 | at least 1 |
| band nearest 3 GHz | 7 | 3 | 10 | |
| band step there (MHz) | 28.9 | 32.7 | 23.3 | about 32 |
| Kvco min to max (MHz/V) | 81.5 to 87.0 | 79.7 to 95.2 | 74.3 to 80.4 | about 80 |
| Kvco spread about its own mean | +-3.3 % | +-8.9 % | +-4.0 % | 4 % (tt), 10 % |
| least differential peak swing (V) | 1.13 | 0.94 | 1.33 | at least 0.8 at ss |
| VCO supply current (mA) | 5.58 | 4.59 | 6.90 | |
| VCO power (mW) | 10.0 | 7.8 | 13.0 | at most 12 at tt |
| least gm margin | 3.16 | 2.57 | 3.53 | at least 2.5 at ss |
| largest device \|Vds\|, \|Vgs\| or \|Vgd\| (V) | 1.82 | 1.74 | 1.92 | at most 1.95 at ff |

The gm margin is the pair's negative conductance, (gm1 + gm2)/4 at the balanced
bias point, over the tank's loss at resonance, both from an AC probe across lp
and lm. The largest stress at the fast corner is the band 3 pull-down's gate,
which sits at vdd plus the ripple coupled onto the band pin through its 1 kohm
driver estimate.

Against the typical mid value (84.5 MHz/V) the gain reaches +13 % at the slow
corner and -12 % at the fast corner. The accumulation onset moves with
temperature and the swing follows the tail current.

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

The bench was also run once at the crossings of the specification's ranges, in
its first form (a stand-in ring divider load, fmin and fmax from the short runs),
outside sign-off.

| crossing | fmin (GHz) | fmax (GHz) | overlap (MHz) | gm margin | Kvco (MHz/V) |
|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, passives high | 2.647 | 3.142 | 30.4 | 3.16 | 87.7 to 94.9 |
| ff, 1.71 V, 85 C, passives low | 2.908 | 3.402 | 38.3 | 2.99 | 75.4 to 87.4 |
| ss, 1.71 V, 85 C, passives low | 2.922 | 3.414 | 39.3 | 3.27 | 73.8 to 87.5 |
| ff, 1.89 V, -40 C, passives high | 2.627 | 3.102 | 24.3 | 3.02 | 80.5 to 86.3 |

The tightest margins are fmin with slow devices and low passives (8 MHz) and
fmax with fast devices and high passives (32 MHz).
