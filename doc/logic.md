# Control logic

The control logic (`rtl/pasquad_ctrl.sv`, module `pasquad_ctrl`) starts the
loop, calibrates the ring divider's trim and the VCO's band, and watches the
lock. It is synthesisable SystemVerilog clocked by `ref_clk` at 93.75 MHz.
The one frequency counter is a 12-bit Gray counter clocked by `fb_clk`, read
in the `ref_clk` domain through two-flop synchronisers. A count is the number
of `fb_clk` edges over W reference cycles, so W is the target of every
search and one count is 1/W of the frequency.

After reset the sequencer runs the start-up sequence by itself. Software can
take the enables and codes over through the register block (manual mode).

## Ports

| port | direction | function |
|---|---|---|
| ref_clk | input | reference clock from refbuf, 93.75 MHz |
| rst_n | input | asynchronous reset, low active; released through a two-flop synchroniser in each clock domain |
| fb_clk | input | feedback divider output (ring / 8); counted by the Gray counter; constrained at 4 ns |
| qsign | input | quadrature monitor's comparator output, synchronised in the logic |
| reg_addr[3:0] | input | register address |
| reg_wdata[7:0] | input | write data, taken on the rising edge of ref_clk while reg_we is high |
| reg_we | input | write enable |
| reg_rdata[7:0] | output | read data of reg_addr, combinational |
| bias_en | output | bias cell enable |
| ring_en | output | ring divider enable |
| vco_en | output | VCO enable (also turns the injection on) |
| cp_en | output | charge pump enable |
| force | output | holds the pump node at vmid; an escaped identifier (`\force `) because force is a keyword |
| band[3:0] | output | VCO band, a higher code is slower |
| trim[6:0] | output | ring trim, a higher code is slower inside each half of the top bit |
| mon_clk | output | ref_clk / 64, the monitor comparator's clock |
| lock | output | loop in lock |
| cal_fail | output | a calibration failed; the sequencer holds |

Every output comes from a flip-flop except reg_rdata.

## Start-up sequence

| state (status[7:4]) | name | outputs | leaves when |
|---|---|---|---|
| 1 | bias start | bias_en | BIAS_WAIT = 141 cycles (1.5 us) have passed |
| 2 | trim search | bias_en, ring_en, force | the trim search ends |
| 3 | VCO start | bias_en, ring_en, vco_en, force | VCO_WAIT = 47 cycles (0.5 us) have passed |
| 4 | band search | bias_en, ring_en, vco_en, force | the band search and its dead-VCO count end |
| 5 | acquire | bias_en, ring_en, vco_en, cp_en | the slip count holds for a lock span |
| 6 | locked | as acquire, and lock | the slip count leaves its latched value by 2 |
| 7 | failed | as when the failure was found, with cp_en low and force high | reset or recalibration |
| 0 | manual | the control register's enables | auto mode is written |

Both searches follow the calibration rule of `pasquad/calibration.py`
(`doc/calibration.md`). The binary part tests one bit a step from the top, at
a window of TRIM_WINDOW or BAND_WINDOW (128) cycles, and keeps the bit while
the count is at least the window. A trial that counts no edge (a stalled slow
trim code) is therefore read as too slow and the search goes on among faster
codes. The kept code and its neighbour across the last boundary (the next
code, or the code below when the kept code is the top one) are then counted at
TRIM_FINAL_WINDOW or BAND_FINAL_WINDOW (256), and the one with the smaller
|2 count + 1 - 2 W| is chosen, the faster (lower) code on a tie. After the band
search the band two steps slower than the chosen one (two faster when the
chosen band is 14 or 15) is counted at BAND_FINAL_WINDOW as well, and the
chosen band is applied again before acquisition starts. A trial code is
applied SETTLE = 8 cycles before its window opens. The windows and limits are
parameters of the module and must match the constants of
`pasquad/calibration.py`.

The trim search runs with the VCO off, so the ring free-runs. The band search
runs with force high, so vctrl sits at vmid; an unlocked ring is pulled toward
the VCO's quarter rate and is counted at its pulled frequency.

A whole start-up takes 1408 + 1280 cycles of counting, 72 + 56 cycles of
settling and the two waits: 3004 cycles (32.0 us) before acquisition starts.

## Calibration failure

cal_fail is set only from measured counts and the lock timeout, in these
cases:

| case | condition |
|---|---|
| feedback still | the kept code counts no edge in its final window |
| trim out of reach | the chosen trim code is 0 or 127 and its final distance |2 count + 1 - 512| exceeds 2 TRIM_RANGE_COUNTS + 1 = 37 (7 % of 256, the ring's lock range, plus one edge) |
| band out of reach | the chosen band is 0 or 15 and its final count differs from 256 by more than BAND_REACH_COUNTS = 1 |
| no injection | the chosen band and the band two steps away count within DEAD_VCO_COUNTS = 2 of each other at W = 256 |
| end band unlocked | an acquisition on band 0 or 15 reaches the lock timeout |

The pump reaches 26 to 34 MHz from vmid over the corners (Kvco times the 0.355
to 0.445 V that the window leaves), which is 2.2 to 2.9 counts at W = 256.
A count reads within one edge of the true one, so an end band is accepted only
within the reach less one count: a count at most 1 from 256 puts the band
within 2 counts (23.4 MHz) of 3 GHz, and an end band more than 2 counts out
always fails. Both bands of the dead-VCO count lie within about 3 % of 3 GHz,
inside the ring's lock at every corner, so with the VCO running they count at
least two band steps (46 MHz, 3.9 counts) apart. With no injection the ring
runs at its trim whatever the band and the two counts differ by 0 or 1.

The sequencer then stays in the failed state with the pump off and force
high until a reset or a recalibration.

## Lock detection

The slip count is the fb_clk edges less the reference edges, taken from the
same Gray counter and a reference counter. In acquisition the count is judged
against a reference value. Whenever it leaves plus or minus 1 of the reference
the reference is taken again and the span restarts, so a pull-in or a cycle
slip during acquisition never keeps lock low for good. When the count has
stayed within plus or minus 1 for LOCK_SPAN = 1024 cycles, lock is asserted
and the count is latched. Loss of lock is the count leaving the latched value
by 2 or more: lock falls, the lost lock flag is set, and the sequencer returns
to acquisition, or to the trim search when relock is enabled.

The tolerance of plus or minus 1 is kept for the synchroniser, whose reading
can flip by one edge when the feedback edge sits on the reference edge. A
steady frequency error e moves the count by 1023 e edges over a span, so any
error of 0.2 % or more moves it by at least 2 inside every span and lock is
never asserted under it. After a loss, lock therefore stays low until the
error has gone and a whole span has passed clean, or until recalibration.

Each acquisition is timed from its own entry. One that lasts LOCK_TIMEOUT =
2048 cycles sets the lock timeout flag and goes on, except on band 0 or 15,
where it sets cal_fail. A second loss of lock without a calibration between
(reset, recalibrate, or the trim search started by relock) also sets the flag,
which catches lock that comes and goes. A single loss followed by a clean
relock leaves it clear.

The lock span is not part of the lock time, which is judged on the phase error
(`doc/calibration.md`).

## Registers

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | control | 0 auto | rw | 1 | 1: the sequencer runs; writing 1 while 0 restarts the sequence |
| | | 1 relock | rw | 0 | 1: loss of lock starts a recalibration from the trim search |
| | | 2 recalibrate | w | 0 | writing 1 with auto set restarts the sequence and clears the flags; reads 0 |
| | | 3 to 7 | rw | 0 | manual bias_en, ring_en, vco_en, cp_en, force |
| 0x1 | status | 0 lock | r | 0 | lock output |
| | | 1 lost lock | r, write 1 to clear | 0 | lock fell since the last clear |
| | | 2 cal_fail | r | 0 | cal_fail output |
| | | 3 lock timeout | r | 0 | an acquisition lasted 2048 cycles, or lock was lost a second time since the last calibration |
| | | 4 to 7 state | r | 1 | sequencer state (table above) |
| 0x2 | band | 0 to 3 | r, w in manual | 0 | VCO band |
| 0x3 | trim | 0 to 6 | r, w in manual | 0 | ring trim |
| 0x4 | monitor | 0 to 6 | r | 0 | qsign high in the last 64 mon_clk samples |
| | | 7 | r | 0 | majority: more than 32 of them high |

Other addresses read 0. Writes to band and trim are ignored in auto mode.
qsign is sampled half a mon_clk period after each rising edge of mon_clk,
once the comparator has latched.

## Verification

`signoff sim signoff/pasquad.toml logic --corner tt` (or `make logic`) runs
`benches/logic.py`: cocotb on Icarus closes the calibration and the loop
around the phase-domain plant `pasquad/plant.py` and prints the failures, the
cases and the reset test's unknown output bits.

The plant runs one reference cycle a step. The ring free-runs at its trim
code's frequency with the VCO off, or with the injection switched off in the
plant (a dead VCO). With injection on, its centre moves by ring_shift_hz, it
follows the VCO's phase over four inside ring_lock_hz, and outside it runs at
Adler's pulled mean frequency. fb_clk is the ring over eight. A tri-state PFD
keeps its state across cycles, so a second edge of one input is a cycle slip,
and the pump's current drives the third-order filter exactly over each pulse.
The pump node is held inside the control window, and at an edge of the
window the pump gives no current outward, so a VCO pinned there keeps a
steady frequency error.

The plant's parameters at each corner are built by `benches/logic_corners.py`
from the corner table `tests/cases/logic_corners.toml`, which
`python -m benches.logic_corners` generates from the printed figures of the
newest ringdiv, vco and model runs under `build/signoff`, or under the runs
tree given with `--runs`. A runs tree has the same layout
(`RUN/spec/BENCH/CORNER/command.log`), and a file `origin` at the top of a
run's tree gives the folder and commit of a run made elsewhere. Each corner's
`source` names the runs it used with their commits, and any figure kept from
the previous table because no run printed it. The filter's resistors are
nominal at every corner and its capacitors are scaled by the total
capacitance at the corner.

The top trim bit roughly halves the ring's stage current, so codes 0 to 63
and 64 to 127 are two curves that overlap by a few percent. Each half is
built from its own end codes as printed by the ringdiv bench (`trim_fast_mhz`,
`trim_code63_mhz`, `trim_code64_mhz`, `trim_slow_mhz`), each code adding the
same share to the ring's period:

    f(code) = f(first) / (1 + s (code - first)),   s = (f(first) / f(last) - 1) / 63

A table without the four ends is refused, as is a half that does not slow as
its code rises. The trimmed code and its frequency (`trim_code`,
`trim_residual_pct`) are taken from the same ringdiv run as the ends, and a
ringdiv run that lacks any of the six figures is refused.
`tests/test_logic_corners.py` checks that the table gives the measured
trimmed frequency within one trim step at every corner
(`doc/notes/logic-corner-trim-halves.md`).

A case's codes are checked against every outcome that the calibration rule
allows, since a window opening at an arbitrary fb_clk phase reads W f / f_ref
edges as its floor or one more.

| case | plant | checks |
|---|---|---|
| start_typical, start_slow, start_fast | tt, ss, ff | codes by the rule, enables and waits in order, lock, no flag, phase within 50 ps |
| trim_too_slow | ss ring scaled so code 0 runs at 650 MHz | cal_fail at trim 0, held 1000 cycles, cleared by recalibrate |
| trim_too_fast | ff ring scaled so code 127 runs at 850 MHz | cal_fail at trim 127, held, cleared by recalibrate |
| trim_slow_half_stalled | ss, codes 64 to 127 still | code 64 tried, trim in the fast half by the rule, lock |
| feedback_dead | ring never runs | no cal_fail before the final count of code 0 ends (1357 cycles after reset), then cal_fail at trim 0 |
| bands_too_fast | slowest band at 3.1 GHz | cal_fail at band 15, held |
| end_band_out_of_reach | ss, band 15 35 and 45 MHz fast, band 0 35 and 45 MHz slow | cal_fail at the end band, pump never on |
| end_band_lock_timeout | band 15 8 MHz fast, then the VCO 45 MHz fast in acquisition | no lock, cal_fail and the timeout flag at 2048 cycles and not before |
| ring_pulled_in_band_search | tt, band 8 10 and 30 MHz below the lower lock edge of the corner table's ring, the nearest band 4 MHz above 3 GHz | the ring pulled at band 8, the nearest band kept, lock |
| vco_dead | tt with no injection, then every band at the ring's own frequency | cal_fail in the band search after the band two away was counted |
| trim_count_at_window | code 64 at 128.5 and code 65 at 127.5 edges at W = 128, eight starting phases of fb_clk | code 64 read as 128 and as 129 over the phases, trim 65 at every phase |
| trim_first_trial_at_window | ff ring scaled so that code 64 counts 127.6 edges at W = 128, eight starting phases of fb_clk | code 64 read as 127 and as 128 over the phases; at each phase the trim by the rule, in the half that code 64's reading points to, and within half a step and one final count of 750 MHz; lock from a phase that read 127 |
| fastest_band_under_threshold | band 0 at a count of 127.6 of 128, the rest slower | band 0, lock |
| slowest_band_under_threshold | band 15 at 127.6 of 128, the rest faster | band 15, lock |
| acquisition_slips_once | band kept 28 MHz high, pump at 0.015 of its current, 0.95 of a period late | one PFD slip, lock |
| acquisition_slips_twice | 28 MHz low, pump at 0.01, 0.95 late | two PFD slips, lock |
| acquisition_never_locks | band 7 kept 28 MHz low, then the VCO 52 MHz lower (vctrl 1.85 V needed) | no lock, timeout flag after 2048 cycles and not before, no cal_fail |
| error_after_lock_0p2, error_after_lock_0p5, error_after_lock_0p78 | VCO 0.2, 0.5 and 0.78 % low after lock, pump node held | lock falls and, sampled every cycle, never returns over 4000 cycles; timeout flag 2048 cycles after the loss; lost lock sticky, clears on write |
| relock_after_one_loss | 0.5 % low after lock, removed at the loss | relock within 2048 cycles, timeout clear, lock held 2048 cycles more |
| second_loss_sets_timeout | as above, then the error again | timeout flag at the second loss; recalibrate clears it and a first loss after it does not set it |
| relock_after_loss | 0.5 % low after lock with relock enabled | trim search restarts with the VCO off, lock again |
| reset_in_band_search | ss, reset 300 cycles into the band search | reset values, a whole new sequence, lock |
| manual_codes | tt | band and trim written and read in manual mode, ignored in auto, auto restarts |
| monitor_majority | qsign high then low | mon_clk period 64, count and majority |

A case's codes, and its cal_fail or the lack of one, are checked against every
end that the calibration rule allows over both readings of every count
(`pasquad.plant.search_outcomes`). The trim_count_at_window case makes a search
turn on a count of exactly the window at W = 128: the strict comparison of
`tests/faults/logic_search_strict_compare.patch` drops code 64 at the phases
that read 128 and ends at trim 64, which the case fails.

The trim_first_trial_at_window case places the trim search's first trial
(code 64) within a count of the window. The ff ring of the corner table is
scaled as a whole, which keeps its steps and the overlap of its halves, so
that code 64 runs at 127.6/128 of 750 MHz (747.7 MHz, 1.0 % below the
table's 755.0 MHz). Depending on fb_clk's phase when the window opens, code 64
reads 128 and the search keeps it, or reads 127 and the search goes on in the
fast half, where the overlap puts code 57 near the target. Over the eight
starting phases code 64 read 128 at five and 127 at three, and the search
ended at trim 64 and 57 respectively. The calibration rule allows both ends,
so the case also checks that each search ends in the half that code 64's own
reading points to. Without that check, a search that read 128 and went on in
the fast half would still end on a code that the rule allows. On the
regenerated table the unscaled ff ring already counts 128.9 on code 64, so
start_fast turns on the first trial as well.

The slip cases lower the pump's current because at its own current the loop
pulls in the worst band residual (28 MHz) from any starting phase without a
slip. The reset test holds rst_n low with fb_clk still, qsign low and the bus
idle, as after power-up, then releases it, and reads every output bit (reg_rdata at
all 16 addresses) six times over 600 cycles.

`benches.logic.lock_time_us(parameters)` runs the same start-up on a plant
from its parameter dictionary and returns the time from reset release to the
start of the last stretch, at least 200 cycles long, in which the phase
error stays within 50 ps.

## Results

Model runs (RTL in Icarus around the phase-domain plant),
`signoff sim signoff/pasquad.toml logic --corner tt`:

| figure | value | limit |
|---|---|---|
| failures | 0 | at most 0 |
| cases | 28 | at least 6 |
| unknown output bits after reset | 0 | at most 0 |
| lock time, tt plant (us) | 33.0 | at most 40 |
| lock time, ss plant (us) | 33.4 | at most 40 |
| lock time, ff plant (us) | 32.9 | at most 40 |
| loss of lock after a 0.5 % error (cycles) | 404 | |
| cal_fail with the feedback still (cycles after reset) | 1360 | at least 1357 |
| CPU (minutes) | 1.52 | 2 in the plan |

The corner table was regenerated from the ringdiv bench's runs at commit
0686b24, the vco bench's at ba81400 and the model bench's at 7466fcb, each at
tt, ss and ff, all of which simulated the ring divider's extraction and the
other blocks' schematics. No figure was kept from the earlier table (see the
corners' `source`). With each trim half built from its own ends, the table
gives the trimmed code's frequency within 1.8, 1.4 and 0 MHz of the ringdiv bench's
measurement at tt, ss and ff, against steps of 6.0, 7.2 and 8.6 MHz there.
The start-up's calibration takes a fixed 3004 cycles (32.0 us), so the lock
times moved (33.5, 33.0 and 33.0 us before, on the earlier table and bench of
8d107bd) only with the acquisition, which follows the new plants' trimmed
ring and band residuals. The bench took 1.54 CPU minutes on the earlier table
and its 27 cases (timed by the shell on a copy of 8d107bd, whose bench printed
no CPU figure), and 1.52 and 1.61 in two runs with trim_first_trial_at_window,
which takes 5 s of it.

The residual plant of the acquisition cases places band 7's neighbours two
final counts farther than band 7 itself, because with one count between them
the phase of the counting window could choose the neighbour (it did on an
earlier tt plant). The same bench with
`tests/faults/logic_search_strict_compare.patch` applied to a copy of the
project reads 6 failures on the regenerated table: trim_count_at_window,
trim_first_trial_at_window (code 64 read 128 and the search went on to the
fast half), start_fast and slowest_band_under_threshold (the ff ring's code 64
reads 128 at some phases, so the strict compare ends at trim 58 where the
rule gives 64 or 65), vco_dead (cal_fail at band 1 where the rule gives band
14 or 15) and acquisition_slips_once (a pull-in of one edge where the case
needs two).

The model bench (`signoff sim signoff/pasquad.toml model --corner tt`, 11.4 CPU
minutes) reads a lock time of 32.6 us on the plant fitted to the schematic
blocks at tt, against 40 us.

`yosys -p "read_slang rtl/pasquad_ctrl.sv; synth -top pasquad_ctrl"`
synthesises the module to 283 flip-flops and about 1340 gates of the generic
library. The flow through OpenROAD has not been run.
