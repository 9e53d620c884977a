# Loop model

The phase-domain model of the Pasquad loop (`pasquad/model.py`) takes every
gain, pole and delay from the blocks' own benches at the corner being judged
(`pasquad/fit.py`). The `model` bench (`benches/model.py`, `make model
CORNER=ff`) finds the ring's trim code and the VCO band by the logic's rule,
fits the model at that operating point and prints its figures.

## Equations

The open loop, with Icp the mean of the pump's up and down currents, is

    L(s) = Icp/(2 pi) . Z(s)/(1 + s R3 C3) . 2 pi Kvco/s . 1/N . exp(-s tau) . 1/(1 + s/wL)
    Z(s) = 1 / (s C2 + s C1/(1 + s R1 C1) + s C3/(1 + s R3 C3))

Z is the filter's impedance at vcp and Z/(1 + s R3 C3) the control voltage per
unit of pump current. C3 includes the VCO's control input. Kvco is the slope of
the band's tuning curve where it meets 3.0 GHz, N is 32 and tau is the delay of
the phase buffer and the TSPC divider from the ring's I edge to fb_pfd.

The ring divider follows the VCO's phase (divided by 4) as a first-order
injection lock. Its corner is

    wL = 2 pi sqrt(fL^2 - d^2)

with fL the half-range of the lock at the ring's 750 MHz output and d the
distance of 750 MHz from the lock's centre. The same lock high-passes the
ring's own phase noise with that corner (`ring_noise_transfer`).

The unity-gain frequency (`bw`) is where |L| = 1, and the phase margin is 180°
plus the unwrapped phase of L there. The closed loop fb/ref is L/(1 + L), whose
-3 dB point past its peak and whose peak are reported beside them.

The static phase error in lock is the error whose charge cancels the reset
pulse's mismatch and the leakage:

    e0 = -((Iup - Idn) t_reset + I_leak T_ref) / Icp

It is reported but left out of the step response.

## Step response

`step_response(fit, times, step)` gives fb − ref after every reference edge
from t = 0 on comes `step` later. The PFD is modelled as the tri-state machine
it is: a reference edge starts up (or ends down), a feedback edge starts down
(or ends up), and the pump drives exactly the time between the two edges with
the up or down current. The filter, VCO and injection lock are integrated
exactly between edges (matrix exponential of the state equations). Feedback
edge k comes where t − lag(t − tau) reaches k T_ref, lag being the ring's phase
as a time. Between edges the response is that continuous lag less the step, so
at the reference edges it is exactly the error the PFD samples. Two edges of
one input in a row are a cycle slip and raise `CycleSlip`.

The response holds the pump's actual pulse widths, so errors of a large part of
a reference period are treated as the PFD treats them, and a slip shows as
one. The VCO and filter stay linear.

## What is measured at each corner

| quantity | run | reading |
|---|---|---|
| trim code | `trim_search` (loop bench) | logic's search on the ring's free-running period |
| band, tuning curve | `band_search`, `tuning` (loop bench) | logic's search at vmid, cubic fit over 0.5 to 1.3 V |
| vctrl, Kvco | one settled run (60 to 76 ns) and one short run at vmid on the band | tuning curve moved by their difference, solved for 3.0 GHz, slope there |
| Iup, Idn, leakage | bias, pump and filter, vcp held at vctrl, pulses through two inverters | charge of a 200 ps longer up or down pulse over two periods; leakage with en low |
| reset width | reference buffer into both PFD inputs, in phase, pump and filter as load | mean up and dn pulse width |
| R1, C1, C2, R3, C3 | AC current into vcp, the VCO (band, bias, coil) on vctrl at its DC point | R1 C1 from vcp over C1's plate, R3 C3 from vcp over vctrl (0.3 to 30 MHz), capacitances by least squares on the admittance |
| tau | ring at the trim code, free-running | ring crossing to the tap's edge, plus tap to fb_pfd |
| fL, lock centre | ring at the trim code with 3.0 GHz injection (ringdiv bench's deck) | lock edges from 3.0 GHz in steps of 6 %, then bisected to 60 MHz |

For the logic bench's plant the bench also measures the ring's free-running
frequency at every trim code and the VCO's frequency on every band at vmid.

## Results

Model fitted to the schematic blocks. The ss figures were printed by
`signoff sim signoff/pasquad.toml model --corner ss`, which then failed at the
lock time (below). The tt figures come from the same code (`trim_search`,
`band_search`, `tuning`, `fit_corner`) run under the header and netlist that
`signoff sim ... model --corner tt` wrote, with the lock edges bisected to
30 MHz. The ff run of `signoff sim` reached its 20-minute limit during the
lock-edge runs, and the fit was completed from that run's own outputs with the
remaining lock runs under the same header.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim code, band | 32, 6 | 15, 3 | 49, 10 | |
| vctrl at 3.0 GHz (V) | 0.739 | 0.926 | 0.933 | |
| Kvco (MHz/V) | 85.86 | 93.83 | 76.11 | |
| Iup, Idn (uA) | 588.4, 587.1 | 469.9, 471.9 | 729.7, 729.7 | |
| reset width (ps) | 193.7 | 207.3 | 173.8 | |
| leakage into vcp (pA) | 2.6 | -9.0 | 0.2 | |
| R1 (kOhm), C1 (pF) | 11.87, 30.30 | 13.85, 33.84 | 9.90, 26.94 | |
| C2 (pF) | 1.015 | 1.136 | 0.903 | |
| R3 (kOhm), C3 (pF) | 1.623, 1.214 | 1.838, 1.257 | 1.412, 1.190 | |
| divider delay (ps) | 538 | 693 | 427 | |
| ring lock half-range, centre (MHz) | 78.8, 764.1 | 73.1, 750.0 | 90.0, 778.1 | |
| injection lock corner (MHz) | 77.5 | 73.1 | 85.5 | |
| unity-gain frequency (MHz) | 2.594 | 2.548 | 2.488 | 2.4 to 2.6 at tt, 1.9 to 3.1 |
| phase margin (deg) | 54.4 | 51.6 | 56.4 | at least 55 |
| closed-loop -3 dB (MHz) | 4.45 | 4.39 | 4.17 | |
| closed-loop peaking (dB) | 1.42 | 1.47 | 1.70 | |
| static phase error (ps) | -0.44 | 0.87 | 0.00 | |
| Icp for 2.5 MHz (mA) | 0.563 | 0.460 | 0.734 | |
| 1 ns step: within 50 ps after (us) | 0.49 | 0.49 | 0.48 | |
| lock time (us) | not run | not run | not run | at most 40 |

These are the first fits, on the filter as first drawn. The phase margin then missed 55° at tt and ss (`doc/notes/model-phase-margin.md`); since the filter's change the model bench gives 2.520 MHz and 59.7° at tt and 2.590 MHz and 57.5° at ss, with a lock time of 31.1 µs, and stops at ff at the filter fit (`doc/notes/model-filter-fit-ff.md`).
Scaling the pump by 0.957 at every corner puts tt at 2.50 MHz (0.563 mA), ss
at 2.46 MHz and ff at 2.40 MHz, with 54.9°, 52.3° and 56.6°. The bandwidth rows
hold at every corner with that scale, and the margin still needs the filter's
change.

The lock time comes from the logic bench (`benches.logic.lock_time_us`) run
around the plant of `plant_parameters`. That bench is not in the project yet,
so the model bench prints its other figures and then fails, and no lock time is
given.

After a 1 ns reference step the linear loop's largest error is the step itself
(0.094 of a reference period) and it never slips. At ff its error every ten
cycles is -1000, 30, 193, 117, 65 and 37 ps
(`doc/notes/loop-ff-settling-slip.md`).

## Approximations

- The VCO's control input is read at its DC operating point, not oscillating.
  The VCO schematic's input is about 10 % lower averaged over an oscillation
  (`doc/notes/lpf-vco-input.md`), so C3 reads high and the phase margin low.
- The VCO's input is not a pure capacitor, because its varactor slices hang on a
  resistor ladder. The lumped filter meets the measured impedance within about
  2 % up to 30 MHz. At tt the open loop built from the measured control
  transfer itself gives a unity-gain frequency 1.5 % lower and a margin 0.3°
  lower than the lumped fit.
- The trim table takes each capacitive bit's period from the bit alone in the
  lower half, scaled in each half so that the bits' sum meets that half's
  slowest code (codes 0, 1, 2, 4, 8, 16, 32, 63, 64 and 127 are run). This is
  exact for a period linear in the trim capacitance.
- The band table runs all 16 bands at vmid in short runs, moved by the settled
  offset measured on the found band. The coupling's settling is taken to be the
  same on every band.
- The PFD's and pump's own delays are not in tau. They are tens of
  picoseconds against tau's half nanosecond.
- Each lock edge is known within 60 MHz at 3 GHz, so the lock's corner within
  about 10 %, which moves the phase margin by less than 0.2°.
