# Loop model

The phase-domain model of the Pasquad loop (`pasquad/model.py`) takes every
gain, pole and delay from the blocks' own benches at the corner being judged
(`pasquad/fit.py`). The `model` bench (`benches/model.py`, `make model
CORNER=ff`) finds the ring's trim code and the VCO band by the logic's rule,
fits the model at that operating point and prints its figures. The loop bench
runs the same searches and fit from `pasquad/fit.py`, at the whole deck's own
operating point.

## Equations

The open loop, with Icp the mean of the pump's up and down currents, is

    L(s) = Icp/(2 pi) . Z(s)/(1 + s R3 C3) . 2 pi Kvco/s . 1/N . exp(-s tau) . 1/(1 + s/wL)
    Z(s) = 1 / (s C2 + s C1/(1 + s R1 C1) + s C3/(1 + s R3 C3))

Z is the filter's impedance at vcp and Z/(1 + s R3 C3) the control voltage per
unit of pump current. R3 and C3 are the branch from vcp into the VCO's control
input, read as one series R and C. The varactor ladder's resistance joins the
filter's R3 there, and the part of the VCO's input that sees no ladder
resistance joins C2, so the control voltage is the voltage on the fitted C3
rather than on the vctrl node. Kvco is the slope of
the band's tuning curve where it meets 3.0 GHz, N is 32 and tau is the delay of
the phase buffer and the TSPC divider from the ring's I edge to fb_pfd.

The ring divider follows the VCO's phase (divided by 4) as a first-order
injection lock. For an injection at N times the ring's frequency (Adler, N = 4)
the ring's phase θ obeys dθ/dt = ω0 + K sin(φinj − Nθ), with K the half-range
of the lock at the ring's output. The error φinj − Nθ therefore decays at
N K cos ψ0, where sin ψ0 is the detuning over K. Referred to the injection,
the corner is

    wL = 2 pi sqrt(fL^2 - d^2)

with fL the half-range of the lock and d the distance of 3.0 GHz from the
lock's centre, both at the 3 GHz injection (four times their values at the
ring's output). The same lock high-passes the ring's own phase noise with that
corner (`ring_noise_transfer`). `tests/test_model.py` integrates the Adler
equation at N = 4 and checks the corner against its decay.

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
| trim code | `trim_on_table`: the trim table's codes, then the search's own | logic's search on the ring's free-running period; a binary step more than 1 % from its decision is read from the trim table, the final counts always from runs |
| band table | every band at vmid, short runs (6 to 16 ns) | frequency of each band |
| band | `band_search`: the found band at vmid read from 60 to 76 ns | logic's search on the table moved by the found band's settled offset, repeated until it keeps the band it was moved by |
| tuning curve, vctrl, Kvco | nine short runs on the band over 0.5 to 1.3 V | cubic fit moved onto the band's settled run, solved for 3.0 GHz, slope there |
| Iup, Idn, leakage | bias, pump and filter, vcp held at vctrl, pulses through two inverters | charge of a 200 ps longer up or down pulse over two periods; leakage with en low |
| reset width | reference buffer into both PFD inputs, in phase, pump and filter as load | mean up and dn pulse width |
| R1, C1, C2, R3, C3 | AC current into vcp, the VCO (band, bias, coil) on vctrl at its DC point | R1 C1 from vcp over C1's plate; R3 C3 searched for, with the capacitances at each trial fitted for the least largest relative error of the impedance up to 30 MHz |
| tau | ring at the trim code, free-running | ring crossing to the tap's edge, plus tap to fb_pfd |
| fL, lock centre | ring at the trim code with injection (ringdiv bench's deck) | lock edges stepped out from 3.0 GHz by 8 %, then bisected to 120 MHz; 3.0 GHz itself is run only when a first step does not lock; the two runs that end each side at the corner's expected edges are made first, and every trial that they decide is not run |

For the logic bench's plant the bench also measures the ring's free-running
frequency at every trim code. The band table, moved by the found band's
settled offset, gives the VCO's frequency on every band at vmid.

## Results

Model fitted to the schematic blocks (the header-only ring with wire
estimates), from `signoff sim signoff/pasquad.toml model --corner tt`,
`--corner ss` and `--corner ff` on commit 7ed19d5, one corner at a time on a
machine shared with other benches. The bench's CPU is its `cpu_min`.

| figure | tt | ss | ff | row |
|---|---|---|---|---|
| trim code, band | 31, 6 | 14, 2 | 45, 10 |  |
| vctrl at 3.0 GHz (V) | 0.870 | 0.741 | 1.034 |  |
| Kvco (MHz/V) | 86.16 | 98.29 | 75.19 |  |
| Iup, Idn (uA) | 537.7, 538.7 | 451.3, 449.6 | 652.1, 652.4 |  |
| reset width (ps) | 192.2 | 204.2 | 174.1 |  |
| leakage into vcp (pA) | 0.5 | -6.0 | -1.4 |  |
| R1 (kOhm), C1 (pF) | 11.75, 30.60 | 13.73, 34.15 | 9.80, 27.23 |  |
| C2 (pF) | 1.084 | 1.074 | 1.122 |  |
| R3 (kOhm), C3 (pF) | 5.058, 0.597 | 3.954, 0.715 | 7.220, 0.501 |  |
| divider delay (ps) | 546 | 701 | 432 |  |
| ring lock edges at the injection (GHz) | 2.46, 3.30 | 2.58, 3.18 | 2.46, 3.42 |  |
| injection lock corner (MHz) | 402 | 275 | 476 |  |
| unity-gain frequency (MHz) | 2.490 | 2.676 | 2.270 | 2.4 to 2.6 at tt, 1.9 to 3.1 |
| phase margin (deg) | 60.2 | 57.6 | 59.7 | at least 55 |
| closed-loop -3 dB (MHz) | 4.08 | 4.51 | 3.63 |  |
| closed-loop peaking (dB) | 1.26 | 1.03 | 1.69 |  |
| static phase error (ps) | 0.35 | -0.79 | 0.07 |  |
| Icp for 2.5 MHz (mA) | 0.541 | 0.416 | 0.726 |  |
| 1 ns step: within 50 ps after (us) | 0.53 | 0.49 | 0.53 |  |
| lock time (us) | 30.3 | 30.8 | 29.5 | at most 40 |
| bench CPU (min) | 8.2 | 7.7 | 9.7 |  |

The corner's fix (`doc/notes/model-ring-corner.md`) raised the phase margin by
1.1 deg at tt (59.06 deg in the run before it, same cells). At ss and ff the
change of atan(bw/corner) from a quarter of the corner to the corner itself is
1.6 and 0.8 deg (computed from the figures above, not run), because the corner
is lowest at ss and highest at ff.

The first fits, on the filter as first drawn, missed 55° of margin at tt and
ss (`doc/notes/model-phase-margin.md`). The filter as now drawn was first
fitted with R3 C3 read from vcp over vctrl, which stopped at ff with a 3.1 %
miss (`doc/notes/model-filter-fit-ff.md`). The figures above use the reading
from the impedance.

The lock time comes from the logic bench (`benches.logic.lock_time_us`) run in
Icarus around the plant of `plant_parameters`.

After a 1 ns reference step the linear loop's largest error is the step itself
(0.094 of a reference period) and it never slips. On the filter as first drawn
its error at ff every ten cycles was -1000, 30, 193, 117, 65 and 37 ps
(`doc/notes/loop-ff-settling-slip.md`).

## Bench time

The bench must stay within 12 CPU minutes a corner on a loaded machine. It
prints `cpu_min` and the ngspice CPU of each part. The clean-clone CI run of
680a0fd took 16.3, 16.1 and 21.3 minutes at tt, ss and ff. Each figure below
comes from `signoff sim signoff/pasquad.toml model` at the corner named (ring
extracted, the rest schematic), on a machine loaded at about 8 on its 8 cores
by other benches.

| part at ff | 8d107bd (runs, min) | f0ed25e (runs, min) | 7466fcb (runs, min) |
|---|---|---|---|
| trim search and trim table | 16 free-running, 7.87 | 11, 4.97 | 11, 4.55 |
| ring at the trim | 1 free-running and 8 injected, 6.63 | 1 and 4, 3.41 | 1 and 4, 2.43 |
| band table | 16 bands, 4.32 | 16, 3.66 | 7, 1.47 |
| kept band settled | 1, 1.13 | 1, 0.99 | 1, 0.92 |
| tuning points | 9, 2.13 | 9, 2.47 | 9, 2.38 |
| PFD, pump, filter | 0.79 | 0.73 | 0.77 |
| bench (`cpu_min`) | 23.0 | 16.4 | 12.7 |

On 7466fcb the bench took 10.6, 11.6 and 12.7 CPU minutes at tt, ss and ff,
which leaves ff 0.7 minutes over (`doc/notes/model-bench-time.md`). The cuts
were:

- The ring's trim search runs after the trim table. A binary step whose code
  lies more than 1 % from the step's decision (750 MHz) on the table is read
  from the table, and the kept code and its neighbour are always run. At ff
  the table met the ring's own runs within 0.15 % at every code that the search
  tried (8d107bd), so the search keeps the same code. It ran one code beyond
  the table at ff and two at tt and ss, where it had run seven.
- Each lock edge starts from a bracket: the two runs that would end that
  side's search at the edges of the corner's last runs (`LOCK_EDGES`) are
  made first, and every trial of the usual search that the one lock
  interval then decides is not run. The edges are exactly those of the full
  search, still at 120 MHz, and a wrong guess costs only the trials it leaves
  open. The injected runs went from 8 to 4 at ff.
- The ring's, VCO's, pump's and PFD's transients are solved with KLU. On the
  8d107bd decks at ff a free-running ring read 755.0127924 MHz either way and
  took 21 % less CPU, an injected run 27 % less and a band table run 23 % less,
  with its bands within 24 kHz (scratch runs).
- The PFD's run starts beside the ring's lock, before the band search.
- The band table runs bands 0, 1, 2, 4 and 8 and builds the others from their
  bits' 1/f², which met the 16 runs of f0ed25e within 1.04 MHz at tt. The band
  search reads a binary step from that estimate only more than 0.5 % (15 MHz)
  from 3 GHz and runs every band of its final counts, so it keeps the same
  band. The logic's plant takes the runs where they were made and the
  estimate elsewhere (7466fcb).
- The final counts of the corner's last trim (`TRIMS`) start beside the trim
  table, and the settled run, the bands and the tuning points of its last band
  (`BANDS`) start before the band search, so that the search finds them done.
  `signoff sim signoff/pasquad.toml model --corner ss` (model fitted to the
  ring extracted and the rest schematic) on the same decks read
  every figure as the CI run of 5b37823 did, with the chain up to the tuning
  points taking 6.6 minutes of wall time against 34.3 there, on a quieter
  machine.

A trim table with its three smallest bits halved from the fourth (09f37c2,
three fewer runs) was tried and taken back: its frequencies moved by 0.1 to
0.2 MHz near the kept code, the logic's search in Icarus then took another
path, and the lock time moved by -1.7, -1.2 and +1.6 µs at tt, ss and ff.

Every figure of the model stayed within its resolution. At ff, 8d107bd and
7466fcb printed the same trim code, band, vctrl, pump currents, filter, lock
edges, bw (2.33477 MHz) and phase margin (59.537°). Kvco read 76.0676 and
76.0678 MHz/V (KLU). The lock time read 33.2587 and 33.2373 µs: with every
other input held, the estimated bands alone give the second figure (scratch
runs of the logic on both plants). At tt the lock time read 33.984 µs on
f0ed25e and 33.941 on 7466fcb, with bw 2.44564 MHz and phase margin 60.2034°
on both. At ss 7466fcb read bw 2.64114 MHz, phase margin 57.513° and lock time
33.365 µs (the README's 2.641, 57.5 and 33.5 come from the CI run of 278bae1).

## Approximations

- The VCO's control input is read at its DC operating point, not oscillating.
  The VCO schematic's input is about 10 % lower averaged over an oscillation
  (`doc/notes/lpf-vco-input.md`), so C3 reads high and the phase margin low.
- The VCO's input is not a pure capacitor, because its varactor slices hang on a
  resistor ladder, and about a fifth of it sits behind the ladder's resistance
  at ff. One series R3 C3 stands for both parts. The lumped filter meets the
  measured impedance within 1.38 %, 1.23 % and 1.54 % up to 30 MHz at tt, ss
  and ff, and the voltage on its C3 lags the vctrl node by 1.2° at 2.5 MHz at
  ff (`doc/notes/model-filter-fit-ff.md`). Which of the two voltages the VCO's
  frequency follows has not been measured.
- The trim table takes each of the three largest capacitive bits' period from
  the bit alone in the lower half and halves it for each smaller bit, scaled in
  each half so that the bits' sum meets that half's slowest code (codes 0, 8,
  16, 32, 63, 64 and 127 are run). This is exact for a period linear in a
  binary-weighted trim capacitance.
- The band table runs bands 0, 1, 2, 4 and 8 and every band that the search
  counts, and takes the other bands' 1/f² as sums of the bits' own. The plant's
  bands that the logic never counts are therefore within about 1 MHz.
- The band table's short runs are moved by the settled
  offset measured on the found band, and the band search decides on it. The
  coupling's settling is taken to be the same on every band. Read band by band
  (model bench runs at tt and ss before the search moved onto the table), the
  settled-minus-short offset moved by 0.05 to 0.6 MHz from one band searched to
  the next (bands 4 to 8 at tt, 2 to 8 at ss), against 11.7 MHz for one count
  of the search's final window.
- The PFD's and pump's own delays are not in tau. They are tens of
  picoseconds against tau's half nanosecond.
- Each lock edge is known within 60 MHz at 3 GHz, so the lock's corner within
  about 20 %. With the corner near 390 MHz that moves the phase margin by less
  than 0.1°. The logic's plant takes the same half-range.
