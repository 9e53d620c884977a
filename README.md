# Pasquad

Pasquad is a 3.0 GHz LC charge-pump PLL on SKY130 at 1.8 V. Its first divider
is an injection-locked ring: a four-stage pseudo-differential CMOS ring, locked
by the VCO's differential output injected into the pMOS of its stages, divides
by 4 and hands quadrature clocks at 750 MHz (I, Q, Ib, Qb) to the samplers of
four 1.5 Gb/s half-rate receive lanes. The ring costs about 1.3 mW where
full-rate flip-flops would cost several, and it gives the four phases directly.
A 93.75 MHz reference, N = 32 (ring 4, TSPC 8), a tri-state PFD, a
current-steering pump and a third-order passive filter close the loop. A
monitor reports the sign of the quadrature error.

Every block is a hand-written SPICE subcircuit of kit devices in `cells/`. The
loop calibrates itself through its logic (`rtl/pasquad_ctrl.sv`), a
phase-domain model (`pasquad/model.py`) is fitted to the blocks at each
corner, and the loop is judged at tt, ss and ff. The quadrature bench reads
spacing and duty at the samplers over 20 seeds. The monitor, spur and jitter
benches and the logic's flow are not built yet (see `signoff/pending`). The
ring divider is the one drawn block (`layout/ringdiv.py`); every bench
simulates its extraction, and `signoff/ringdiv.toml` judges it alone (DRC,
LVS and its lock margin about 3.0 GHz).

## Block diagram

```
 ref_in 93.75 MHz ─► refbuf ─ref_pfd─► pfd ─up/dn─► cp ─vcp─► lpf ─vctrl─► vco ══lp/lm══ coil
  (50 ohm source)       └─ref_clk─► logic            ▲ force, vmid          ║ injection (MIM)
                                            fb_pfd   │                      ▼
                           tspc8 (÷8) ◄──tap── phbuf(I) ◄─ph0── ringdiv (÷4, 7-bit trim)
                              └─fb_clk─► logic    phbuf ×4 ─► I Q Ib Qb ─► four lanes' samplers each
          qsign ◄── quadmon ◄── I Q Ib Qb          bias ─► ib_cp ib_vco (V/R), ib_ring ib_ota ib_cmp, vmid
```

## Results

Every figure is at the corners tt (1.80 V, 27 °C), ss (1.71 V, 85 °C,
resistors and capacitors high) and ff (1.89 V, −40 °C, resistors and
capacitors low). The rows of the VCO, ring, model, quadrature and logic come
from the clean-clone CI run of 4885c88. The clean-clone CI run of 7b30e98
(`.ci/run` with the lock beside the clone and an empty HOME, 4223 s, passed:
SIGNOFF OPEN for `signoff/pasquad.toml` with every failure pending, SIGNOFF
PASS for `signoff/ringdiv.toml`) gave every figure of the table below as it
is printed there, and the loop's rows to their last printed digit
(`doc/bench-time.md`). `ring_lock_drawn` comes from the clean-clone run of
5b37823. The ring divider is simulated from its extraction (capacitance only)
in every bench, and every other block from its schematic.

| row | figure | limit | tt | ss | ff | source |
|---|---|---|---|---|---|---|
| vco_low | lowest band at 0.5 V, settled (GHz) | at most 2.93 | 2.741 | 2.622 | 2.844 | schematic with the ring divider extracted, `vco` in the CI run of 4885c88 |
| vco_high | highest band at 1.3 V, settled (GHz) | at least 3.07 | 3.215 | 3.109 | 3.289 | as vco_low |
| vco_overlap | least overlap of adjacent bands (MHz) | at least 1 | 32.3 | 29.3 | 32.1 | as vco_low |
| vco_hold_low | least vctrl at 3 GHz, band chosen at the other temperature or the far extreme (V) | at least 0.5 | 0.245 (missed) | 0.359 (missed) | 0.097 (missed) | as vco_low |
| vco_hold_high | greatest vctrl, the same (V) | at most 1.3 | 1.666 (missed) | 1.534 (missed) | 1.834 (missed) | as vco_low |
| ring_lock_low | trimmed ring, lowest injection held at ÷4 (GHz) | at most 2.93 | 2.619 | 2.672 | 2.616 | ring extracted, the rest schematic, `ringdiv` in the CI run of 4885c88 |
| ring_lock_high | trimmed ring, highest injection held at ÷4 (GHz) | at least 3.07 | 3.302 | 3.237 | 3.372 | as ring_lock_low |
| ring_hold_low | the same, code held, worst of the far extreme and the other temperature at the same supply (GHz) | at most 2.97 | 2.670 | 2.737 | 2.739 | as ring_lock_low |
| ring_hold_high | the same, highest (GHz) | at least 3.03 | 3.115 | 3.203 | 3.073 | as ring_lock_low |
| ring_trim_step | largest trim step within a half (%) | at most 1.5 | 1.18 | 1.17 | 1.16 | as ring_lock_low |
| ring_trim_span | fastest over slowest trim code | at least 2.5 | 2.76 | 2.61 | 2.80 | as ring_lock_low |
| ring_trim_overlap | overlap of the top bit's halves (% of 750 MHz) | at least 1 | 3.7 | 5.4 | 3.4 | as ring_lock_low (codes 63 and 64: 605.4 and 633.4, 498.2 and 538.7, 724.7 and 749.8 MHz) |
| ring_fast_far | trim code 0 at the far temperature and supply (MHz) | at least 866 | 978 | 891 | 1166 | as ring_lock_low |
| ring_start | codes 0, 64 and 127 started as the logic does, at the corner and its far conditions, that stay latched | at most 0 | 0 | 0 | 0 | ring extracted with the top's wires, the rest schematic, as ring_lock_low |
| ring_lock_drawn | the block alone, trimmed, smaller distance of its lock edges from 3.0 GHz (MHz) | at least 70 | 307.6 | 230.1 | 366.0 | extracted, `ringdiv --drawn` in `signoff run signoff/ringdiv.toml` of the clean-clone run of 5b37823 (SIGNOFF PASS: DRC, LVS, the layout fault caught; area 3908.8 µm²); the same worst figure, 230.1 MHz, in the clean-clone run of ea7141b |
| bw_typical, bw | open-loop unity-gain frequency (MHz) | 2.4 to 2.6 at tt, 1.9 to 3.1 | 2.451 | 2.650 | 2.332 | model fitted to the benches (ring extracted), `model` in the CI run of 4885c88 |
| phase_margin | (deg) | at least 55 | 60.2 | 57.5 | 59.5 | model, `model` in the CI run of 4885c88 (injection lock's corner referred to the injection: 355, 232, 420 MHz) |
| lock_time | reset to a phase error held within 50 ps, the logic in Icarus around the fitted plant (µs) | at most 40 | 33.9 | 33.4 | 33.6 | model and RTL, `model` in the CI run of 4885c88 |
| model_agreement | model against the whole deck, 2 µs after a 200 ps step (% of the step) | at most 20 | 4.9 | 12.2 | 14.5 | model and the whole deck (ring extracted), `signoff sim signoff/pasquad.toml loop` at each corner on f82bafc |
| lock_typical_settle, lock_settle | largest phase error, last 200 cycles of the settling run (ps) | at most 50 | 31.4 | 29.0 | 8.4 | behavioural VCO and dividers fitted to the benches (ring extracted), the rest schematic; `signoff sim signoff/pasquad.toml loop` at each corner on f82bafc |
| lock_typical_count, lock_count | VCO cycles per reference cycle, ten cycles on transistors | 31.99 to 32.01 | 32.0020 | 31.9971 | 32.0044 | ring extracted, the rest schematic, `signoff sim signoff/pasquad.toml loop` at each corner on f82bafc |
| lock_typical_sign, lock_sign | pump's net charge reduces the preset error | 1 | 1 | 1 | 1 | ring extracted, the rest schematic, `signoff sim signoff/pasquad.toml loop` at each corner on f82bafc |
| power | every analog block in lock, lanes' sampler loads (mW) | at most 36 (tt) | 16.4 | 13.2 | 20.6 | ring extracted, the rest schematic, `signoff sim signoff/pasquad.toml loop` at each corner on f82bafc |
| quad_error | worst spacing error of I, Q, Ib, Qb at the samplers, 20 seeds (deg) | at most 4 | 3.63 | | | ring extracted, the rest schematic, `quad` over the 20 samples in the CI run of 4885c88 (mean 1.88), every VCO at 2.9981 to 2.9989 GHz (`doc/quad.md`) |
| duty | worst \|duty − 50 %\| at the samplers, 20 seeds (%) | at most 3 | 1.90 | | | ring extracted, the rest schematic, the same run as quad_error |
| logic_failures, logic_cases, logic_reset | failed checks, cases run, outputs unknown after reset | 0, at least 6, 0 | 0, 28, 0 | | | RTL in Icarus around the plant, `logic` in the CI run of 4885c88 |

The ring divider's reset changed in 95200da: en no longer lifts its bias, and
ph315 is held low beside ph0, so that the ring started as the logic does
cannot stay in its common-mode state (`doc/notes/ringdiv-logic-start-latch.md`).
Every row above comes from the changed ring.

The loop bench's whole-deck step run, from which `model_agreement` comes, took
79.7 to 82.5 CPU minutes a corner in those runs, and the bench 129.4 to 135.5,
on a machine that gave less than half the work a CPU minute of the CI run of
151fa87 (`doc/notes/loop-bench-time.md`). The ten cycles start 10 ps behind the whole
deck's own lock point, which a sweep of the reference on the second pump-off
run finds (`doc/loop.md`), and their net charge is read through the VCO's
ripple on vctrl (`doc/notes/loop-ff-correction-sign.md`). At ff the settling run no longer slips: the behavioural divider
now waits for two reference edges (`doc/notes/loop-ff-settling-slip.md`). The model
reads the filter's R3 C3 from the measured impedance
(`doc/notes/model-filter-fit-ff.md`). The logic bench's cases are listed in `doc/logic.md`.

Rows with no bench yet (monitor, jitter, reference spur, the logic's flow)
stand in `signoff/pending`, as do the rows missed above.

## Running it

```
make loop CORNER=tt    # sets up build/venv, then runs the closed-loop bench at one corner
make test              # pytest, make layout, then signoff run on signoff/pasquad.toml and signoff/ringdiv.toml, whole, side by side
```

`.ci/run` installs what it needs, prints `signoff/pending`, runs `make test`
and fails on any verdict but SIGNOFF PASS or SIGNOFF OPEN. signoff starts up
to eight bench runs at once, and each bench runs its independent ngspice runs
side by side, every one holding one of the machine's cores from a set of lock
files (`pasquad/spice.py`) and bound to that core's CPU, so that no more
ngspice processes run than there are cores and none is moved between them. Waiting runs are served by priority and then arrival, and the loop
bench, whose chain sets CI's wall time, goes first. At the end `.ci/run`
prints each bench run's CPU (`cpu_min`, as the bench printed it) against its
budget, the total, and its wall time. It fails when a run printed no CPU or is
over its budget without a `cpu-BENCH` row in `signoff/pending`
(`doc/bench-time.md`).

| target | what it runs |
|---|---|
| `make bench BENCH=vco CORNER=ss` | one sign-off bench at one corner |
| `make model CORNER=ff` | the model bench: search, fit and the model's figures with the logic's lock time |
| `make ten CORNER=tt` | the loop bench without the whole deck's 2 µs phase step, while designing |
| `make logic` | the logic's cocotb bench and reset test in Icarus |
| `make blocks CORNER=tt` | the blocks' own decks (bias, pump, filter, reference buffer, PFD, divider, monitor) |
| `build/venv/bin/python -m benches.phbuf_threshold --corner tt` | the phase buffer's edges with each first-stage threshold moved by 20 mV (`doc/phbuf.md`) |
| `build/venv/bin/python -m benches.quad_share FOLDER` | one quad sample's locked run with the mismatch kept in one device group (`doc/quad.md`) |
| `make crossings` | each block's shortest bench at the four crossings of the corners (`doc/crossings.md`) |
| `make layout` | draws the ring divider (`layout/ringdiv.py`, gdstk) into `build/gds/ringdiv.gds` and extracts it (capacitance only) to `build/extracted/ringdiv.spice` |
| `make plot` | `doc/ringdiv-layout.png` from the drawn GDS |

The project needs `signoff`, its sign-off tool, on PATH, with ngspice, Icarus
Verilog, Magic, netgen and KLayout, the SKY130 kit under `$PDK_ROOT` and Python 3 with venv (numpy,
pytest, cocotb, gdstk and matplotlib are installed into `build/venv`). Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`, which is the one list of what is not met or not
built yet.

## The loop bench

`benches/loop.py` measures the blocks at the corner that signoff sets, through
its header and netlist, and then:

1. finds the ring's trim code by the logic's search, each trial counted from
   the ring's measured free-running period;
2. finds the VCO band by the logic's search at vmid, with the ring, buffers and
   loads around the VCO, running only the bands that the search counts, and
   fits the band's tuning curve (cubic);
3. runs the whole transistor deck with the pump off (163 ns each, KLU) and
   corrects vctrl, from the second run by the slope between the last two, until
   the VCO sits within 0.15 MHz of 3 GHz; the second run goes on with the pump
   on and the reference swept, which gives the deck's own lock point
   (`doc/loop.md`);
4. runs the settling run: a 1 ns phase step with the behavioural VCO and
   dividers (`benches/behavioural/`) fitted at this corner and the reference
   buffer, PFD, pump, filter and bias on transistors, for 3.2 µs; the
   behavioural divider stays low until two reference edges have reached the
   PFD, so that the PFD starts in step (`doc/notes/loop-ff-settling-slip.md`);
5. runs ten reference cycles with every block on transistors (`cells/pasquad.spice`),
   started in lock with the feedback edge 10 ps behind its settled place.

A second whole-deck run starts in lock with no preset error, and four cycles
after the pump's first, every reference edge comes 200 ps later for 2 µs. Both
whole-deck runs start at once from the corner's last lock point and are kept
only when the chain's own lock point gives the same decks (`doc/loop.md`). The
bench fits the model at the corner and prints `step_err_pct`, the largest
difference between the model's and the transistors' responses as a share of
the step, and its CPU (`cpu_min`). The deck runs at 0.6 to 2.7 s of CPU a
simulated ns, depending on the machine, so the 2.18 µs step run sets the
bench's time (`doc/notes/loop-whole-deck-speed.md`, `doc/notes/loop-bench-time.md`).
With `--ten` (`make ten`) only the ten cycles run on the whole deck.

The `model` bench (`benches/model.py`, `doc/model.md`) shares the search
and fit with the loop bench through `pasquad/fit.py` and stops after the fit. It measures the pump's currents, the
reset width, the filter's impedance with the VCO on vctrl, the dividers'
delay and the ring's lock range at the corner, prints the bandwidth, phase
margin and the injection lock's corner, and runs the logic in Icarus around
the plant fitted at that corner for `lock_time_us`.

## Calibration rule

A count is the feedback edges over W reference cycles. Each search is binary,
keeping a bit while the trial code counts at least W (higher codes are slower),
and ends with a nearest-code decision between the kept code and the next one,
counted at a longer window and judged by |2 count + 1 − 2 W|. The rule is in
`pasquad/calibration.py` and the logic (`rtl/pasquad_ctrl.sv`, `doc/logic.md`)
does the same. The band search uses W = 128 then 256 on 4 bits; the ring's
trim uses W = 128 then 256 on 7 bits. `doc/calibration.md` gives the
residuals and the sequence's time by step, and why no window closes the VCO's
hold over temperature within the 40 µs lock time.

## Blocks

| block | file | ports |
|---|---|---|
| bias | `cells/bias.spice` | en vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd vss |
| refbuf | `cells/refbuf.spice` | ref_in ref_pfd ref_clk vdd vss |
| pfd | `cells/pfd.spice` | ref fb up upb dn dnb vdd vss |
| cp | `cells/cp.spice` | up upb dn dnb ib_cp ib_ota vmid force en vcp vdd vss |
| lpf | `cells/lpf.spice` | vcp vctrl vss |
| vco | `cells/vco.spice` | lp lm ct vctrl band0 band1 band2 band3 ib_vco en vdd vss |
| coil | `cells/coil.spice` | lp lm ct vss |
| ringdiv | `cells/ringdiv.spice` | injp injn trim0 … trim6 ib_ring en ph0 ph90 ph180 ph270 vdd vss |
| phbuf | `cells/phbuf.spice` | in out tap first partner vdd vss |
| tspc8 | `cells/tspc8.spice` | clk fb_pfd fb_clk vdd vss |
| quadmon | `cells/quadmon.spice` | i ib q qb mon_clk ib_cmp qsign vdd vss |
| logic | `rtl/pasquad_ctrl.sv` | ref_clk rst_n fb_clk qsign reg_addr[3:0] reg_wdata[7:0] reg_we reg_rdata[7:0] bias_en vco_en ring_en cp_en force band[3:0] trim[6:0] mon_clk lock cal_fail |

Four ports differ from the first plan. Each phase buffer also has `first`
and `partner`, its own first-stage node and its complement's, tied crosswise
between the I and Ib buffers and between Q and Qb, so that each output switches
at its pair's crossing (DR-23, `doc/phbuf.md`). The pump takes its buffer's bias on
`ib_ota`. Each phase buffer has a `tap` output (I's feeds the divider, the
others are matched dummies). The ring's trim has seven bits: six binary
capacitive bits with steps under 1.5 % and a coarse top bit whose two halves
overlap at every corner, because six linear bits cannot span 2.5x in 1.5 %
steps (`doc/design_review.rst`, DR-11). Bias currents are sunk by the bias
cell; each user puts its own diode-connected pMOS on its pin.

Each block has a datasheet in `doc/` and its design failures in `doc/notes/`.
The loads that the benches put on each phase (400 µm of wire and four lanes'
sampler clock inputs) are in `benches/loads/`. Wire loads are estimates, as
ideal capacitors named `cw_*` in the top cell and as RC segments in the loads;
the coil's pi model is the only other place with ideal R, L or C.

## What is not met or not run

Everything not met, not built or not run is in `signoff/pending` with its
reason. The rows missed are the VCO's hold over temperature (`vco_hold_low`,
`vco_hold_high`: a held band drifts 26 to 51 MHz at the far extreme, three
recorded attempts in `doc/notes/vco-hold-drift.md`). The quadrature spacing
on the extraction (`quad_error`), missed at 4.05 deg on the ring before its
reset changed, is met at 3.63 deg in the CI run of 4885c88 (`doc/quad.md`).
The crossings of the
corners (`make crossings`, ring extracted) still miss code 0 at slow and cold
(809 MHz), the ring's start within 40 ns of a supply ramp, the buffers' edge
and power, and the duty at the samplers at slow and cold (3.8 %).

Beyond the rows, these budgets of the plan are missed on the schematic, each
with its cause in a note. The settling run's static phase offset is 27.6 ps at
ss (budget 15 ps): vcp moves on the filter during each pump pulse with little
headroom for the up source at 1.71 V, which grows with the settled vctrl, and
the run's 50 ps step adds about 6 ps (`doc/notes/loop-static-offset-ss.md`).
The phase buffers' rising edge at the samplers is 86.9 ps at ss (budget 80 ps)
and each buffer draws 0.661 mW at ff (0.6 mW, set at tt; scratch decks of the
locked ring after the duty repair); the power is CV²f
and no sizing meets the edge within the power (`doc/notes/phbuf-edge-and-power.md`).
On the extraction the ring draws 1.539 mW at tt and 1.425 mW at ff (ringdiv
bench on 0686b24), within the 2.5 mW that the plan now allows it.
The VCO draws 13.3 mW at ff (budget 12 mW, set at tt), and its gain moves by up
to 13 % between corners, of which the model's bandwidth keeps at most about
8 % (`doc/notes/vco-gain-over-corners.md`). xschem schematics and plots are
later work.

The benches' CPU budgets (`doc/bench-time.md`) are missed in the CI run of
151fa87, after three recorded attempts each, by the ringdiv bench (16.7, 13.8
and 14.5 CPU minutes at tt, ss and ff against 12), the vco bench (9.5 to
10.2 against 5), the quadrature bench (3.8 to 4.8 a sample against 2.5) and
the loop bench (63.3 to 66.4 against 60), each in `signoff/pending` under
`cpu-BENCH`. The model bench (9.0 to 11.9 against 12) is within its budget
in that run but read 12.4 at ff in the CI run of 41e2790, and stays listed
(`doc/notes/model-bench-cpu-row.md`). The drawn ring's
own bench (3.7 to 4.3 against 8) and the logic bench (1.4 against 2) are
within theirs. The whole run took 3756 s and 395.3 CPU minutes of benches.
