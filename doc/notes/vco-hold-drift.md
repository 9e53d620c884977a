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
