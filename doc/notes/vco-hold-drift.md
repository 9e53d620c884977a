# VCO: a held band drifts out of the pump's window

The `vco` bench chooses the band by the logic's rule at one end of each hold
pair (the other temperature extreme at the same supply, and the far extreme),
with the worst residual, and reads the control voltage the band then needs at
3.0 GHz at the other end. The first run of it missed both hold rows at every
corner:

| corner | least vctrl needed (V) | greatest vctrl needed (V) | drift, same supply (MHz) | drift, far extreme (MHz) | largest worst residual (MHz) |
|---|---|---|---|---|---|
| tt | 0.200 | 1.710 | +18.5, -17.0 | +42.6, -39.7 | 27.2 |
| ss | 0.304 | 1.570 | +9.5, -9.2 | +33.0, -30.4 | 28.0 |
| ff | 0.060 | 1.849 | +29.0, -27.5 | +54.8, -50.3 | 25.3 |

The drift of a held band at vmid is 9 to 29 MHz between -40 C and 85 C at a
fixed supply and 30 to 55 MHz at the far extreme, against a residual of 25 to
28 MHz and a window that leaves 0.355 to 0.445 V either side of vmid at 80 to
95 MHz/V. The drift was split in scratch runs of the VCO with its bias cell and
ring divider (tt, band 7, 0.9 V, schematic):

- The tail current is mirrored from the bias cell's VDD/R current, so the swing
  follows the supply and falls with temperature (1.26 V at -40 C, 1.20 V at
  85 C). The varactor's large-signal capacitance follows the swing at about
  135 MHz/V of differential peak: 10.9 MHz from 1.71 to 1.89 V, and about
  8 MHz of the 17.4 MHz from -40 C to 85 C.
- The varactor's gate ladder divides the VCO's own supply, so its taps move by
  0.04 to 0.17 V between 1.71 and 1.89 V while the control voltage does not:
  12.7 MHz with the tail current held.
- At a held swing the tank still moves by about 9.5 MHz from -40 C to 85 C,
  mostly the varactor's accumulation onset (about -1.5 mV/K).

Neither a finer final count, a fifth band bit nor a larger varactor closes the
rows (arithmetic in `doc/calibration.md`). The counts and the bit act on the
residual alone, and the drift by itself needs 0.47 V (tt) to about 0.7 V (ff)
of control at the far extreme. A larger varactor scales the drift with the
gain.

The fix is less drift: a swing held against supply and temperature, varactor
gate biases that do not follow the supply, and about half of the varactor's
onset drift compensated, for about 5 MHz at tt with today's windows. None of
these is built yet, so the rows stand in `signoff/pending` with the figures
above. The count windows and the 4-bit band code are unchanged.

## Attempt 2: the lower varactor taps from a diode reference

The lower three varactor taps now hang from bias3, the voltage of a
diode-connected nfet_01v8 (W/L 1.15, about 60 uA from a copy of the tail's
mirror, decoupled by 1 pF) instead of a share of vdd. The ladder below bias3
puts the taps at about 1.19, 0.79 and 0.37 V at tt, within 35 mV of the first
design's. The
diode runs at about 0.8 V of overdrive, where its voltage rises by about
0.9 mV/K, so the taps climb as the tank speeds up with temperature, and its
voltage moves by about half as much as a share of vdd would over 1.71 to
1.89 V, because its current is still VDD/R. The top tap stays at 0.92 vdd:
a reference at 1.66 V leaves the pMOS that feeds it no headroom at 1.71 V.
The tail is unchanged.

Scratch runs at tt (band 7, 0.9 V, the VCO with its bias cell and ring
divider, schematic) set each gate-bias scheme against the first design. The
temperature drift is at 1.8 V, the supply drift at 27 C, and the far drift is
85 C at 1.71 V against -40 C at 1.89 V. Kvco is read from 0.55 to 0.9 V and
from 0.9 to 1.25 V at each of the six conditions (both temperature extremes at
1.8 V, 27 C at both supply ends, and the two far ends).

| gate biases | drift over temperature (MHz) | drift over supply (MHz) | far drift (MHz) | Kvco over the six conditions (MHz/V) |
|---|---|---|---|---|
| first design, shares of vdd | +17.4 | +23.4 | +40.5 | 77 to 90 |
| ideal fixed sources at the first design's taps (diagnostic) | +18.0 | +13.6 | +31.6 | 80 to 87 |
| every tap from a 1.35 V diode reference | +12.9 | +21.6 | +34.5 | 84 to 105 |
| every tap 0.2 V lower, from a 1.46 V diode reference | +12.2 | +21.2 | +33.3 | 68 to 89 |
| lower three from a 1.22 V diode, top at 0.92 vdd (built) | +13.8 | +20.7 | +34.4 | 78 to 92 |
| as built, top tap from a second diode | +13.7 | +20.7 | +34.2 | 84 to 97 |

Held fixed, the taps leave 13.6 MHz of the supply's drift, which is the
swing following the VDD/R tail current, and do nothing for temperature. A
diode reference fed by VDD/R halves the taps' own supply term at best, and its
positive temperature coefficient removes about a quarter of the temperature
drift. Moving the top tap below 1.66 V raised Kvco in the window by up to
20 %, so it stays on vdd.

The first bench run of the built cell (diode W/L 1.05, bias3 1.22 V) gave a
Kvco spread of +-4.11 % at tt, outside the 4 %. A diode of W/L 1.15 lowers
bias3 by about 30 mV and gave +-3.24 % in a scratch sweep at tt, and it is
the one committed.

Figures from `signoff sim signoff/pasquad.toml vco --corner C` on the
schematic, the committed cell (first design's figures in brackets):

| corner | least vctrl needed (V) | greatest vctrl needed (V) | drift, same supply (MHz) | drift, far extreme (MHz) | Kvco spread | power (mW) |
|---|---|---|---|---|---|---|
| tt | 0.267 (0.200) | 1.668 (1.710) | +15.0, -13.7 | +36.6, -33.7 | +-3.2 % (3.3) | 10.2 (10.0) |
| ss | 0.371 (0.304) | 1.532 (1.570) | +6.8, -6.5 | +26.9, -24.4 | +-7.7 % (8.9) | 8.0 (7.8) |
| ff | 0.124 (0.060) | 1.827 (1.849) | +25.1, -23.6 | +49.0, -44.4 | +-3.4 % (4.0) | 13.3 (13.0) |

The range, overlap, swing, gm margin and stress rows stay within 1 % of the
first design's (`doc/vco.md`). The reference adds 0.2 mW. Both hold rows are
still missed at every corner, by less than before. The far extreme still
drifts 24 to 49 MHz, mostly through the swing and the top tap, against the
7 to 8 MHz that the windows leave beside the residual.

The next step is a tail current that does not follow the supply: a
self-biased reference inside the cell (a threshold or constant-gm loop with
its start-up), from which both the tail and the taps are fed, so that the top
tap can also come off vdd. A diode fed by VDD/R cannot do it, because its
current still moves by 10 % over the supply.

## Attempt 3: the tail current from a supply-independent reference

The tail's reference, ib_vco, was taken off the bias cell's VDD/R current in
scratch runs at tt (band 7, 0.9 V, the VCO with its bias cell and ring divider,
schematic), with the taps of attempt 2. Each row is one deck a condition at
0.55, 0.9 and 1.25 V, read over 6 to 16 ns. The temperature drift is at
1.8 V, the supply drift at 27 C, and the far drift is 85 C at 1.71 V against
-40 C at 1.89 V. Kvco, the differential peak swing and the VCO's supply
current are taken over the six conditions. Rows marked diagnostic use ideal
sources and cannot be built as they stand. The other blocks' currents (ib_cp,
ib_ring, ib_ota, ib_cmp) and vmid were unchanged in every row.

| ib_vco (100 uA at 27 C) and top tap | drift over temperature (MHz) | drift over supply (MHz) | far drift (MHz) | Kvco (MHz/V) | swing (V) | VCO current (mA) |
|---|---|---|---|---|---|---|
| VDD/R, top tap 0.92 vdd (committed) | +14.0 | +20.6 | +34.4 | 77 to 91 | 1.160 to 1.306 | 5.22 to 6.08 |
| ten units of the bias cell's constant-gm core | -34.8 | +10.7 | -24.2 | 74 to 90 | 1.116 to 1.316 | 4.61 to 6.45 |
| 70 % VDD/R, 30 % constant-gm | -0.8 | +17.6 | +16.8 | 76 to 91 | 1.197 to 1.267 | 5.37 to 5.93 |
| ideal fixed current (diagnostic) | +10.0 | +5.9 | +15.6 | 76 to 91 | 1.223 to 1.266 | 5.69 to 5.76 |
| ideal fixed current, top tap an ideal 1.656 V (diagnostic) | +10.0 | +2.2 | +12.0 | 81 to 86 | 1.221 to 1.266 | 5.64 to 5.70 |
| constant-gm, top tap an ideal 1.656 V (diagnostic) | -34.8 | +7.1 | -27.7 | 80 to 86 | 1.116 to 1.316 | 4.56 to 6.40 |
| ideal 78 uA and 22 uA of constant-gm, top tap an ideal 1.656 V (diagnostic) | -0.1 | +3.3 | +3.2 | 82 to 86 | 1.233 to 1.249 | 5.43 to 5.86 |

The scratch deck reproduces the committed cell's figures of attempt 2 within
0.2 MHz. At a fixed tail current the swing still falls by 36 mV from -40 C
to 85 C and the tank speeds up by 10 MHz. The constant-gm core's current
rises by 40 % over the same span, which overturns the drift to -35 MHz, and
it moves by 5 % over 1.71 to 1.89 V, so it removes only half of the supply
term. A tail current that rises by about 8 % from -40 C to 85 C holds the
swing within 16 mV and cancels the temperature drift. With that tail and
the top tap off vdd the far drift falls to 3.2 MHz and Kvco narrows to 82 to
86 MHz/V. That drift costs about 0.04 V of control. It is near the 5 MHz
that `doc/calibration.md` allows at tt, but that figure assumed 91 MHz/V, and
at 84 MHz/V the 0.355 V left below vmid at 1.71 V holds only 30 MHz, so a
27 MHz residual leaves about 3 MHz for the drift. Even this diagnostic reaches
the window's edge and no further.

Neither buildable row gets there. The core's current is too hot, and a blend
with VDD/R brings the supply term back. The cell was left as it is, and the
`vco` bench was not run on any of these variants. The hold figures stand as
in attempt 2 (tt 0.267 to 1.668 V, ss 0.371 to 1.532 V, ff 0.124 to 1.827 V,
`signoff sim signoff/pasquad.toml vco`, schematic).

The next attempt needs two references inside the VCO, each with its
start-up. The first is a tail reference of about 100 uA that moves by less
than 1 % over the supply and rises by about 8 % from -40 C to 85 C, for
example a constant-gm cell with cascoded mirrors summed with a threshold
reference's current. The second holds the top tap near 1.66 V at 1.71 V,
which its feed can only do as a low-dropout stage or with the ladder moved
down and the slices re-spaced (attempt 2 found the latter raises Kvco by up
to 20 %). Both must then pass the range, overlap, gain, swing, margin and
stress rows at tt, ss and ff before the hold rows are judged.
