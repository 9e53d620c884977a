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

Figures are from `signoff sim signoff/pasquad.toml vco --corner C` on commit
ba81400 (schematic, with the ring divider's extraction as the VCO's load), one
run a corner. They equal the VCO rows of the CI run of c426a3b to the digits
printed there. Band ranges and overlaps are read from short runs (6-16 ns); the
range's ends, fmin and fmax, are read again once the varactor coupling has
settled (100-116 ns), which moves them by the settling drift below
(`doc/notes/vco-coupling-settling.md`). Kvco is read from transients at the
oscillator's own swing, over vmid +- 0.35 V in 0.1 V steps, on the band
nearest 3 GHz at vmid. The hold figures are described under "Hold over
temperature and supply". The bench's own time is described under "Run time".

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| fmin, band 15 at 0.5 V, settled (GHz) | 2.741 | 2.622 | 2.844 | at most 2.93 |
| fmax, band 0 at 1.3 V, settled (GHz) | 3.215 | 3.109 | 3.289 | at least 3.07 |
| settling drift of the ends (MHz) | 5.1 | 6.1 | 3.1 | |
| least overlap of adjacent bands (MHz) | 32.3 | 29.3 | 32.1 | at least 1 |
| band nearest 3 GHz | 6 | 2 | 9 | |
| band step there (MHz) | 27.7 | 32.7 | 23.3 | about 32 |
| Kvco min to max (MHz/V) | 81.6 to 87.2 | 83.7 to 97.8 | 74.0 to 79.3 | about 80 |
| Kvco spread about its own mean | +-3.3 % | +-7.8 % | +-3.5 % | 4 % (tt), 10 % |
| least differential peak swing (V) | 1.13 | 0.93 | 1.33 | at least 0.8 at ss |
| VCO supply current (mA) | 5.67 | 4.66 | 7.01 | |
| VCO power (mW) | 10.2 | 8.0 | 13.3 | at most 12 at tt |
| least gm margin | 3.15 | 2.55 | 3.53 | at least 2.5 at ss |
| largest device \|Vds\|, \|Vgs\| or \|Vgd\| (V) | 1.82 | 1.74 | 1.92 | at most 1.95 at ff |
| hold: least control voltage needed (V) | 0.245 (missed) | 0.359 (missed) | 0.097 (missed) | at least 0.5 |
| hold: greatest control voltage needed (V) | 1.666 (missed) | 1.534 (missed) | 1.834 (missed) | at most 1.3 |
| hold: largest drift of a held band at vmid (MHz) | +38.3 | +27.7 | +50.7 | |
| hold: largest worst residual of the band search (MHz) | 25.8 | 28.3 | 25.1 | |
| bench CPU (minutes) | 13.3 | 12.3 | 12.0 | 5 |

The gm margin is the pair's negative conductance, (gm1 + gm2)/4 at the balanced
bias point, over the tank's loss at resonance, both from an AC probe across lp
and lm. The largest stress at the fast corner is a band pull-down's gate (band 1 in
this run), which sits at vdd plus the ripple coupled onto the band pin through its 1 kohm
driver estimate.

Each corner holds its own gain within +-10 % (+-4 % at tt), but the corners
differ from one another. Against the typical mid value (84.4 MHz/V) the gain
reaches +15.9 % at the slow corner and -12.3 % at the fast corner, so Kvco
moves by up to 16 % between corners. The accumulation onset moves with
temperature and process, the lower taps follow the reference diode's
threshold, and the swing follows the tail current
(`doc/notes/vco-gain-over-corners.md`). The loop's bandwidth at each corner follows
from these figures through the phase-domain model.

## Hold over temperature and supply

A band chosen at one end of the operating range must still be held at
3.0 GHz inside the pump's window (0.5 to 1.3 V) at the other. For each hold
pair the bench runs the band search by the logic's rule (`pasquad/calibration.py`)
at vmid at one end, at that temperature and supply, takes the search's worst
residual (half the step between the two judged codes plus one count at
W = 256), and runs the chosen band at the other end at 0.7 and 1.1 V, and at
0.3 or 1.5 V where a target lies beyond them. The control voltage needed is
read from that curve, its end segments extended past its ends. The pairs are the other temperature
extreme at the same supply and the far extreme (other temperature and other
supply end), each calibrated at either end; at tt the nominal supply is held,
and the far pair is -40 C at 1.89 V against 85 C at 1.71 V.

| corner | calibrated at | run at | band | drift at vmid (MHz) | worst residual (MHz) | vctrl needed (V) |
|---|---|---|---|---|---|---|
| tt | -40 C, 1.8 V | 85 C, 1.8 V | 6 | +15.1 | 25.8 | 0.418 to 1.023 |
| tt | 85 C, 1.8 V | -40 C, 1.8 V | 6 | -14.7 | 25.3 | 0.769 to 1.408 |
| tt | -40 C, 1.89 V | 85 C, 1.71 V | 5 | +38.3 | 25.7 | 0.245 to 0.813 |
| tt | 85 C, 1.71 V | -40 C, 1.89 V | 6 | -35.4 | 25.4 | 0.986 to 1.666 |
| ss | 85 C, 1.71 V | -40 C, 1.71 V | 2 | -7.7 | 27.7 | 0.634 to 1.263 |
| ss | -40 C, 1.71 V | 85 C, 1.71 V | 2 | +8.0 | 28.2 | 0.464 to 1.066 |
| ss | 85 C, 1.71 V | -40 C, 1.89 V | 2 | -25.9 | 27.7 | 0.832 to 1.534 |
| ss | -40 C, 1.89 V | 85 C, 1.71 V | 1 | +27.7 | 28.3 | 0.359 to 0.950 |
| ff | -40 C, 1.89 V | 85 C, 1.89 V | 9 | +27.0 | 23.7 | 0.311 to 0.905 |
| ff | 85 C, 1.89 V | -40 C, 1.89 V | 11 | -24.2 | 23.2 | 0.960 to 1.601 |
| ff | -40 C, 1.89 V | 85 C, 1.71 V | 9 | +50.7 | 23.7 | 0.097 to 0.652 |
| ff | 85 C, 1.71 V | -40 C, 1.89 V | 11 | -45.6 | 25.1 | 1.137 to 1.834 |

The held band moves by 8 to 27 MHz between the temperature extremes and by
26 to 51 MHz at the far extreme. The diode reference under the varactor's
lower taps took about 6 MHz off the far drift at every corner, and the rest is
mostly the swing, which follows the VDD/R tail current, and the top tap, which
is still a share of vdd. No choice of count window or band bits closes the
rows (`doc/calibration.md`, `doc/notes/vco-hold-drift.md`), so they stand
unmet.

## Run time

The bench's budget is 5 CPU minutes a corner, with one ngspice thread a run.
It prints `cpu_min` (its own CPU and that of every ngspice run it has reaped)
and the ngspice CPU of each part. A short point (16 ns at 5.6 ps steps) costs
8 to 10 s of CPU, about 70 % of it in device evaluation, and 340 of the deck's
476 devices are in the ring divider's extraction. The bench simulates each
point once and starts every run as soon as its inputs are known, so that
independent runs wait for cores side by side in the shared pool:

- The settled runs of the range's ends also give those two points' short
  readings, from their first 16 ns. The maximum step is fixed, so these equal
  the short runs' readings to the last digit.
- The other 30 window points run in eight runs beside them.
- The band search at each condition simulates only the code that it keeps and
  its slower neighbour (`vco.band_search`). A higher code runs slower, so the
  binary steps keep the slowest code that still counts the window, whichever
  trials they take. The walk starts at the code that the window's mean puts at
  3 GHz and moves one code a round, at most 16 rounds. A trial that was not
  simulated is counted at the nearest simulated code on its own side of the
  target, which gives the logic's choice (tested against
  `calibration.search`).
- At the corner's own condition the same search gives the band nearest 3 GHz
  at vmid, because the nearest code is one of the two either side of 3 GHz.
  The band step needs one more code, and the other codes at vmid are not
  simulated.
- Each hold curve runs at 0.7 and 1.1 V, and at 0.3 or 1.5 V only where a
  target lies beyond them (`vco.hold_outer`). The hold is read from the same
  segments as on the whole curve.
- Every transient runs with `.options klu`, which read the typical band 6 at
  vmid to the last printed digit of the sparse solver's and took a quarter off
  its CPU on a quiet machine.

The runs below are `signoff sim signoff/pasquad.toml vco --corner C` on the
schematic with the ring divider's extraction, on a machine loaded to about 8
on its 8 cores. The bench before these changes took 19.7 CPU minutes at tt on
commit 5a542d8, which only adds `cpu_min` to the bench of 8d107bd.

| part at tt | before (CPU min) | after, ba81400 (CPU min) |
|---|---|---|
| window and vmid points, with the gm margin | 9.51 (48 points) | 4.97 (30) and 0.51 (3) |
| settled ends | 2.72 | 2.40 |
| Kvco sweep | 1.49 | 1.35 |
| band searches at the four hold conditions | 3.07 (16 codes) | 1.64 (10 codes) |
| hold curves | 2.82 (16 points) | 2.10 (12 points) |
| bench (`cpu_min`) | 19.71 | 13.29 |

| row | tt before | tt after | ss after | ff after | ss and ff, CI run of c426a3b |
|---|---|---|---|---|---|
| vco_low (GHz) | 2.74058 | 2.74058 | 2.6223 | 2.8437 | 2.622, 2.844 |
| vco_high (GHz) | 3.21457 | 3.21457 | 3.10905 | 3.2886 | 3.109, 3.289 |
| vco_overlap (MHz) | 32.27 | 32.27 | 29.2748 | 32.0863 | 29.3, 32.1 |
| vco_hold_low (V) | 0.244617 | 0.244617 | 0.358578 | 0.0969616 | 0.359, 0.097 |
| vco_hold_high (V) | 1.66586 | 1.66586 | 1.53404 | 1.83362 | 1.534, 1.834 |

Every figure that the bench prints is the same at tt before and after to its
last printed digit, and the ss and ff runs print 12.3 and 12.0 CPU minutes.
The bench stays over its budget (`doc/notes/vco-bench-cpu.md`).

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
