# Calibration

The logic calibrates two codes after reset, each by counting the feedback
divider's output against the reference: the ring divider's trim with the VCO
off, then the VCO's band with the pump's output forced to vmid (VDD/2). Both
searches use the same rule, and `pasquad/calibration.py` holds it with its
windows for the benches that stand in for the logic.

## Count

A count is the number of feedback edges in W reference cycles, read from the
Gray counter, and the target is W. Counts truncate, so a count of c means the
feedback frequency lies between c/W and (c + 1)/W of the reference. One count
is N f_ref / W at the divider's input.

| window W (cycles) | one count at the VCO (N = 32) | one count at the ring (N = 8) |
|---|---|---|
| 128 | 23.4 MHz | 0.78 % |
| 256 | 11.7 MHz | 0.39 % |
| 384 | 7.8 MHz | 0.26 % |
| 512 | 5.9 MHz | 0.20 % |

## Search rule

The code runs slower as it rises. The search tries the bits from the top down
at the step window, and keeps a bit while the trial code's count is at least
the window, so the kept code is the slowest one not below the target and the
next code is below it. The kept code and its neighbour (the next code, or the
one below at the top code) are then counted again at the final window. Each is
judged by |2 count + 1 - 2 W|, the distance of the middle of its count's
interval from the target, and the nearer one is chosen, the faster one on a
tie.

A trial that counts no edge is read as too slow, like any count below the
window, so a code at which the ring does not run moves the search to faster
codes rather than ending it. The ring itself runs from the logic's start at
every code checked (`ring_start` at each corner, and the start rows of
`doc/crossings.md`). The search fails only on counts
taken after its binary steps:

| failure | condition |
|---|---|
| feedback still | the kept code counts no edge at the final window |
| trim out of reach | the chosen trim is code 0 or 127 and its distance exceeds 2 `TRIM_RANGE_COUNTS` + 1 |
| band out of reach | the chosen band is 0 or 15 and its count differs from the window by more than `BAND_REACH_COUNTS` |
| no injection | the chosen band and the band two steps away (`far_band`) count within `DEAD_VCO_COUNTS` at the final window |

Both bands of the last check lie within about 3 % of 3 GHz, inside the ring's
lock, so a running VCO moves the ring with them and they count 3.9 counts or
more apart (two band steps of at least 23 MHz). A ring without injection runs
at its trim whatever the band, so the two counts differ by 0 or 1. Two bands
further apart would not do: a band past the ring's lock edge pulls the ring to
a mean frequency close to that of a locked band a few steps nearer, and a
healthy loop would read as dead.

| constant | value | use |
|---|---|---|
| `STEP_WINDOW` | 128 | every binary trial, both searches |
| `FINAL_WINDOW` | 256 | the trim's final decision |
| `BAND_FINAL_WINDOW` | 256 | the band's final decision and the far band's count |
| `TRIM_RANGE_COUNTS` | 18 | 7 % of 256, the ring's lock range, at an end trim code |
| `BAND_REACH_COUNTS` | 1 | the pump's reach (26 to 34 MHz, 2.2 to 2.9 counts at W = 256) less one count |
| `DEAD_VCO_COUNTS` | 2 | least difference of the two band counts with the VCO running |
| `DIVIDE` | 32 | VCO cycles per feedback edge |

## Residual

Either judged code can win while the two lie within one count of equidistant
from the target, so the chosen code's distance from the target is at most half
the step between the two judged codes plus one count at the final window.
When the target lies beyond both (an end of the range), the chosen code's own
distance replaces the half step.

| search | step | worst residual |
|---|---|---|
| trim, 7 bits | at most 1.5 % | 0.75 % + 0.39 % = 1.1 % |
| band, 4 bits | 23 to 33 MHz | 16 + 11.7 = 28 MHz at the largest step |

## Sequence time

| step | reference cycles | time |
|---|---|---|
| bias start | 142 | 1.5 us |
| ring trim: 7 trials at 128, two counts at 256 | 1408 | 15.0 us |
| VCO start | 47 | 0.5 us |
| band search: 4 trials at 128, two counts at 256 | 1024 | 10.9 us |
| dead-VCO count: the far band at 256 | 256 | 2.7 us |
| settling before each of the 16 counts | 128 | 1.4 us |
| acquisition to a phase error held within 50 ps | | at most 4 us |
| total | | 36.0 us |

The specification allows 40 us, so 4.0 us is left. The dead-VCO count with its
settling adds 264 cycles (2.8 us) to the earlier sequence. Lock time is judged
on the phase error, so the 1024-cycle lock span (10.9 us) that asserts `lock`
is not part of it. From reset release to the phase error held within 50 ps,
the logic bench's start-up cases read 33.0 us at tt, 33.4 us at ss and
32.9 us at ff (`signoff sim signoff/pasquad.toml logic --corner tt`, RTL in
Icarus around the plant of the corner table as `doc/logic.md` gives it), and the model bench reads
32.6 us at tt on the plant fitted to the schematic blocks (`signoff sim
signoff/pasquad.toml model --corner tt`, 11.4 CPU minutes).

## Hold over temperature and supply

A band chosen at vmid holds lock at another temperature or supply only while
the loop can pull the VCO back to 3.0 GHz inside the pump's window (0.5 to
1.3 V). With a residual r, a drift D of the held band at vmid and a gain Kvco,
the control voltage needed is

    vctrl = vmid - (r + D) / Kvco

and vmid is VDD/2, so the window leaves 0.355 V below and 0.445 V above vmid at
1.71 V, 0.40 V each way at 1.8 V, and 0.445 V below and 0.355 V above at
1.89 V. The `vco` bench chooses the band by the rule above at one end of each
hold pair, takes the worst residual, runs the band's tuning curve at the other
end, and prints the lowest and highest control voltage needed
(`hold_vctrl_min_v`, `hold_vctrl_max_v`). The pairs are the other temperature
extreme at the same supply and the far extreme, which also swaps the supply's
end, each calibrated at either end.

Figures of the first design (varactor taps as shares of vdd) from `signoff sim
signoff/pasquad.toml vco --corner C`, schematic. The present cell's are in
`doc/vco.md`.

| corner | least vctrl needed (V) | greatest vctrl needed (V) | drift, same supply (MHz) | drift, far extreme (MHz) | largest worst residual (MHz) |
|---|---|---|---|---|---|
| tt | 0.200 | 1.710 | +18.5, -17.0 | +42.6, -39.7 | 27.2 |
| ss | 0.304 | 1.570 | +9.5, -9.2 | +33.0, -30.4 | 28.0 |
| ff | 0.060 | 1.849 | +29.0, -27.5 | +54.8, -50.3 | 25.3 |

The drift, not the residual, sets the figure. At tt the held band moves by
about 130 MHz/V of supply and 0.14 MHz/K, so the far extreme (-40 C at 1.89 V
against 85 C at 1.71 V) moves it by about 42 MHz, 0.47 V of control, more than
the 0.445 V the window leaves on that side before any residual.

## Choice of remedy

Each remedy was set against the two worst holds at tt: calibrated at 85 C and
run at -40 C at 1.8 V (band 7, half step 15.5 MHz, drift -17.0 MHz, about
81 MHz/V over the span), and calibrated at -40 C and 1.89 V and run at 85 C and
1.71 V (band 6, half step 13.2 MHz, drift +42.6 MHz, about 91 MHz/V). The
sequence's time is the plan's 34.9 us plus what the remedy adds (taken
before the dead-VCO count, which adds 2.8 us to each, and a third count at the
band's final window where that window grows).

| remedy | same supply, highest vctrl (V) | far extreme, lowest vctrl (V) | sequence | ports |
|---|---|---|---|---|
| none (bench) | 1.448 | 0.200 | 34.9 us | |
| band's final counts at W = 384 | 1.399 | 0.243 | 37.7 us | |
| band's final counts at W = 512 | 1.376 | 0.264 | 40.4 us, over 40 | |
| fifth band bit | 1.352 | 0.273 | 36.3 us | band4 |
| fifth bit and W = 512 | 1.280 | 0.337 | 41.8 us, over 40 | band4 |
| no residual at all | 1.111 | 0.475 | | |
| drift held to 5 MHz | 1.299 | 0.615 | 34.9 us | |

The counts and a fifth bit act only on the residual, and even a band search
with no residual leaves the far extreme short of the window, so no change of
the windows or of the bit count can close the rows. A wider pump window
would have to reach 0.06 to 1.85 V at ff, which leaves the pump no headroom
at 1.71 V. A larger Kvco would close
them only if the drift stayed fixed in MHz (about 150 MHz/V at tt), but most of
the drift acts through the varactor's capacitance and grows with it. The
remedy is less drift, so the windows stay as they are and the band code stays
4 bits. At tt the drift divides as follows (band 7, 0.9 V, scratch runs of the
VCO with its bias cell and ring divider, schematic):

| cause | drift |
|---|---|
| swing following the tail current (VDD/R), 1.71 to 1.89 V | -10.9 MHz |
| varactor ladder and tail mirror on the VCO's own supply, 1.71 to 1.89 V | -12.7 MHz |
| swing falling with temperature, -40 to 85 C | about +8 MHz |
| tank at a held swing, mostly the varactor's onset, -40 to 85 C | about +9.5 MHz |

Holding the swing against supply and temperature and biasing the varactor's
gates from a reference that does not follow the supply would remove the
supply's part and leave about 9.5 MHz, the tank's own drift at a held swing.
The rows need about 5 MHz at tt with today's windows, so about half of the
varactor's onset drift must be compensated as well. The varactor's lower
taps now come from a diode reference inside the VCO, which took about 6 MHz
off the far drift at every corner (tt 0.267 to 1.668 V, ss 0.371 to 1.532 V,
ff 0.124 to 1.827 V, `doc/notes/vco-hold-drift.md`). The swing and the top tap
still follow the supply, so `vco_hold_low` and `vco_hold_high` stand unmet in
`signoff/pending`.
