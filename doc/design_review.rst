Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the locked limits and the plan. A second review of the
plan and the specification followed, by reading alone, and a review of the
first loop after it landed, and one of the logic, model and corners
(DR-23 to DR-37), with the model's loop gain recomputed at each corner from
its own fitted values. The review of the ring divider's layout, the quadrature
bench and the repairs (DR-38 to DR-47) worked from a clean-clone sign-off run
of 680a0fd (6469 s, 606 CPU minutes). Each finding below was
checked against the plan's own numbers. No limit was eased. The last column
names the test or run that covers the case; where that belongs to a part not
built yet, it says which part will carry it and the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - A binary band search on the count's sign ends one-sided: the kept band
       can sit a step plus one count above target, which at ss needs vctrl
       below the pump's window. Codes 0 and 15 were never counted.
     - Blocks lock, bandwidth and lock time at ss and ff.
     - Binary steps at W = 128, then a nearest-code decision at W = 256
       between the kept code and its neighbour across the last boundary,
       ends included. The same for the ring's trim. cal_fail only from
       measured counts.
     - ``tests/test_calibration.py`` (the search rule, both ends). Logic bench
       case with the best band just under a threshold, and the model's
       post-search vctrl at every corner (``logic`` and ``model`` benches).
   * - DR-2
     - A single-bias MOS varactor under a 0.4 V swing loses 35-40 % of its
       small-signal Kvco, which takes the bandwidth below 1.9 MHz at ss and
       leaves too little room at tt.
     - Blocks the bandwidth rows.
     - Varactor in four slices biased about 0.3 V apart; Kvco judged at the
       VCO's own swing; pump current scaled as VDD/R with R1's resistor type.
     - ``vco`` bench prints Kvco over vmid ± 0.35 V at every corner. Model
       bandwidth at every corner (``model`` bench).
   * - DR-3
     - The ring moves 0.60-0.74x (slow) and 1.28-1.38x (fast) of typical; a
       5-bit trim over ±30 % reaches neither end, and at ss the search ends at
       code 0.
     - Blocks the ring lock rows at ss and ff.
     - Trim spanning at least 2.5x in steps of at most 1.5 %, reaching
       750 MHz with 5 % to spare at every corner and crossing, with the
       nearest-code decision; lock range at least ±7 %.
     - ``ringdiv`` bench at every corner prints the trim code, residual and
       lock edges. Crossing runs (ss cold, ff hot at 1.71 V): ``make crossings``.
   * - DR-4
     - With the trimmed ring off centre, Adler pulling can make every band
       trial read the same sign, so the band search runs to an end.
     - Blocks the band search at ss.
     - The sign holds while δ² + 2δx < f_L²; the nearest-code trim keeps
       δ ≤ 1.5 % against f_L ≥ 7 %, good for VCO offsets up to 15 %. The
       ring's centre shift when injection turns on is counted in δ.
     - ``ringdiv`` bench prints the injection-on centre shift. The pulled
       count's sign across the band-search span and the logic bench case with
       the VCO outside the ring's lock range (``logic`` bench).
   * - DR-5
     - A lock detector of |count − 64| ≤ 1 keeps lock high while the VCO sits
       0.5 % low and the clocks slip a cycle every 2.1 µs.
     - Breaks lock and loss-of-lock detection.
     - Slip counter of fb edges minus reference edges since acquisition: lock
       within ±1 for 256 cycles, loss of lock beyond ±2.
     - ``logic`` bench case with a 0.5 % frequency error after lock.
   * - DR-6
     - The XOR pairing reads ε + (b − a)/2, so "Q alone 5° late" reads 2.5°
       and a duty error on I reads as a centring error.
     - Margin of both monitor rows.
     - The ±5° case is the Q pair moved from the midpoint of I and Ib; the
       monitor reports the edge samplers' centring error, duty included.
     - ``tests/test_monitor.py`` (the monitor reader with known edges: pair
       shift, one-edge shift, duty, both orders). Monitor bench at ±5° over
       20 seeds: quadrature and monitor part.
   * - DR-7
     - A 2 µs transistor step response at every corner and a simulated trim
       count in the quadrature bench overrun the CPU budget.
     - Breaks the CPU budget.
     - The settling run starts from a preset phase step and serves as the
       step response; it runs on transistors only if it fits 25 minutes a
       corner. Trim counts come from the ring's measured period.
     - ``loop`` bench prints its CPU time and which deck settled;
       ``ringdiv`` bench takes each trial's count from a measured period.
   * - DR-8
     - A 0.8 V swing on the coil-limited tank needs about 4.7 mA, beyond a
       7 mW budget at ss once the bias current moves with temperature.
     - Margin of power and VCO start-up.
     - VCO budget 12 mW with its tail current from the V/R reference; total
       about 23 mW.
     - ``vco`` bench prints swing, current and gm margin at every corner;
       ``loop`` bench gives the power row at tt.
   * - DR-9
     - A pseudo-differential ring with a strong cross-coupled pair can hold a
       latched state at power-up.
     - Noted, not serious.
     - Cross-coupled pair at most 0.3 of the main inverters.
     - Start-up from a 0 V supply ramp: ``make crossings`` (bias and ring).
   * - DR-10
     - The ring is trimmed once. Fast silicon trimmed at −40 °C and 1.89 V and
       then run at 85 °C and 1.71 V drifts 7.2 %; with the 1.5 % residual it
       leaves a ±7 % lock range and drops ÷4.
     - Breaks the lanes' clocks over the operating range; every row passes
       because each corner is trimmed afresh.
     - Each stage is a header-only stage: its 20/0.3 header, mirrored from
       ib_ring, is its only pull-up and carries the injection. ib_ring comes
       from its own gate-source-over-R branch in the bias cell and falls
       about 0.05 %/K, which holds a trimmed code within -4.7 % to +6.8 %
       between the extremes, inside the lock range about the trimmed
       centre (``doc/notes/ringdiv-hold-same-supply.md``).
     - ``ringdiv`` bench: trim at the corner's own temperature and supply,
       lock edges at the far extremes with the held code (rows
       ``ring_hold_low`` and ``ring_hold_high``).
   * - DR-11
     - Six binary trim bits cannot span 2.5x in steps of 1.5 %: five bits give
       1.465x, so the top bit leaves a 14 % gap, and silicon at 0.92x of
       typical is trimmed 5.9 % low.
     - Breaks the ring's lock range between the sign-off corners.
     - Seven trim bits: six binary capacitive bits and a coarse top bit whose
       two halves overlap at every corner, so a binary search whose first
       trial is code 64 stays in one monotonic half.
     - ``ringdiv`` bench prints the largest step, the span and the halves'
       overlap at every corner (rows ``ring_trim_step``, ``ring_trim_span``
       and ``ring_trim_overlap``).
   * - DR-12
     - The band and trim searches read counts that truncate up to one edge
       and kept a bit only above the window, so a band 20 MHz high (count
       128.9 read as 128) lost to nothing and the final decision never
       counted the band 7 MHz low.
     - Moves vctrl a band away from vmid; found in the loop bench at typical.
     - A bit is kept while the count is at least the window; the final
       decision judges |2 count + 1 − 2 W|.
     - ``tests/test_calibration.py`` with the typical corner's band
       frequencies.
   * - DR-13
     - The filter, Icp 0.58 mA and N 32 with the measured typical Kvco of
       81.5-87.0 MHz/V put the unity-gain frequency at 2.56-2.71 MHz, above
       the 2.4-2.6 MHz held at typical.
     - Blocks ``bw_typical``.
     - Icp re-centred by the pump's reference diode (550/56). The model
       then showed C3 at about 1.2 pF with the VCO's input, which cost the
       margin at tt and ss, so the filter's C3 MIM was removed and C2 is
       0.7 pF (``doc/notes/model-phase-margin.md``).
     - ``model`` bench at every corner (rows ``bw_typical``, ``bw``,
       ``phase_margin``); fault ``tests/faults/cp-short-sources.patch``
       moves ``bw_typical``.
   * - DR-14
     - After the 1 ns step at ff the settling run's error grew and slipped
       cycles, settling only after about 130 reference cycles.
     - Blocks ``lock_settle`` at ff.
     - The behavioural divider gave its first edge before the first reference
       edge, so the PFD started out of step and pumped the wrong way. It is
       now held low until two reference edges have reached the PFD
       (``doc/notes/loop-ff-settling-slip.md``). The step and the window are
       unchanged.
     - ``loop`` bench at ff (row ``lock_settle``); the model's linear step
       response at ff beside it.
   * - DR-15
     - The settling run's VCO and dividers are fitted from the same block
       measurements as the model, so a wrong gain cancels in the comparison.
     - Leaves ``model_agreement`` proving little.
     - The model is compared with the whole transistor deck over 2 µs after a
       200 ps reference step taken from lock, in a run beside the ten-cycle
       count and sign. With KLU, two pump-off warm-ups and the deck at about 0.6 s a
       simulated ns the bench takes 39 to 44 CPU minutes a corner.
     - ``loop`` bench at every corner: ``step_err_pct`` against the whole
       deck (row ``model_agreement``: 4.9 % at tt, 12.2 % at ss, 14.5 % at
       ff, ``signoff sim`` on f82bafc) and its ``cpu_min``.
   * - DR-16
     - The ring bench carried no wire estimate on the ring's nodes, and the
       fastest trim code reached only 1.18x of 750 MHz at ss, which drawn
       wiring would take below 787.5 MHz.
     - Blocks the ring's lock rows and quadrature once drawn.
     - Wire estimates on every ring node from a floorplan of the stage, and
       the stage sized so that code 0 is at least 866 MHz at ss and at the
       slow-cold crossing with them. The fourth sizing (a header-only stage
       on a falling ib_ring) runs code 0 at 935 MHz at ss's far extreme but
       825 MHz at ss, -40 C, 1.71 V (``doc/notes/ringdiv-wire-estimates.md``,
       attempts 1 to 4).
     - ``ringdiv`` bench at every corner (row ``ring_fast_far``, met);
       ``make crossings`` at the slow-cold crossing (pending
       ``crossings-ringdiv-slow-cold``, not rerun); the extracted ring:
       layout part.
   * - DR-17
     - The VCO drifts about 18 MHz between −40 °C and 85 °C on a held band,
       which with the band search's residual needs vctrl outside 0.5-1.3 V
       when the part is calibrated at one extreme and run at the other.
     - Can drop lock over temperature after calibration.
     - Less drift, chosen with the lock-time arithmetic of
       ``doc/calibration.md``: no count window or band bit closes the rows
       within 40 µs. The varactor's lower taps now come from a diode
       reference. A tail from the bias cell's constant-gm core, alone or
       mixed with the V/R current, was tried in scratch runs and not built;
       the rows are still missed after three recorded attempts
       (``doc/notes/vco-hold-drift.md``).
     - ``vco`` bench at every corner (rows ``vco_hold_low`` and
       ``vco_hold_high``); ``model`` bench's lock time.
   * - DR-18
     - A lock detector on the slip count since acquisition never asserts
       after a pull-in and a slip the same way.
     - Lock can stay low for good.
     - Lock judged on the count's change over each 256-cycle window,
       restarting when it leaves ±1; the count latched at lock and loss of
       lock judged from it; a lock wait over 2048 cycles sets a status bit.
     - ``logic`` bench: acquisition from 0.95 of a period slipping once and
       twice, a loop that never locks (timeout bit).
   * - DR-19
     - Fixed wiring on the ring's nodes shrinks the trim's span and the top
       bit's overlap, which at ff becomes a gap at 20 % of wiring.
     - Can break the trim rows.
     - The stage, its top bit and its bank sized together with the wire
       estimates on (``doc/notes/ringdiv-hold-same-supply.md``, attempt 4).
     - ``ringdiv`` bench at every corner (rows ``ring_trim_span``,
       ``ring_trim_overlap``, ``ring_trim_step``, met with the estimates).
   * - DR-20
     - The ring's own noise reaches the outputs through the injection lock's
       high-pass, not the loop's, which changes its share of jitter by a
       factor of about eight.
     - Jitter estimate.
     - The model carries the injection lock's first-order transfer, its
       corner from the ring's lock range at each corner.
     - ``model`` bench prints the lock's corner at every corner. The jitter
       estimate and the transistor check of the corner are not built yet
       (``signoff/pending``).
   * - DR-21
     - A monitor fed by the ring cannot have its Q pair moved by 5° without a
       delay that no product path has.
     - Monitor bench cannot make its case.
     - The monitor bench drives the phase buffers from bench sources through
       a real source impedance, with mismatch on the buffers and monitor.
     - Monitor bench over 20 seeds: not built yet (``signoff/pending``).
   * - DR-22
     - The hold rows paired cold with 1.89 V and hot with 1.71 V, where the
       supply partly cancels the temperature drift.
     - Hold rows test the mildest drift.
     - The hold rows take the worse of two holds: the other temperature at
       the same supply, and the far extreme. Both the ``vco`` and the
       ``ringdiv`` bench do. The ring's stage is now a header-only stage on
       an ib_ring falling about 0.05 %/K, and its held code drifts -4.7 % to
       +6.8 % (it drifted 8 % to 26 %); the VCO's hold rows are still missed
       (``doc/notes/ringdiv-hold-same-supply.md``,
       ``doc/notes/vco-hold-drift.md``).
     - ``vco`` bench at every corner (rows ``vco_hold_low``,
       ``vco_hold_high``); ``ringdiv`` bench (rows ``ring_hold_low``,
       ``ring_hold_high``).
   * - DR-23
     - Each ring node rises through its header and falls through the full
       nMOS, and each phase buffer sliced its node alone at vdd/2: with no
       mismatch the duty at the sampler pins was 44.5 to 44.7 %, where the
       differential crossing of ph0 and ph180 sits at 49.97 %.
     - Blocks the duty row.
     - The I and Ib buffers (and Q and Qb) switch at their pair's crossing
       (``doc/phbuf.md``).
     - ``ringdiv`` bench prints ``sampler_duty_err_pct`` at every corner;
       ``quad`` bench over 20 seeds (row ``duty``); ``make crossings``.
   * - DR-24
     - The 6 fF phase-node estimates rested on a floorplan that could not
       hold the cell, and the top's phase wire was left out of the ringdiv
       bench: code 0 at ss far fell from 936 MHz to 801 MHz with 12 fF on
       each phase node.
     - Blocks ``ring_fast_far`` and the trim once drawn.
     - Floorplan from real footprints, the top's phase wire in the ringdiv
       bench, the stage sized for it, and the rows judged on the extracted
       ring. The estimates left the cell, which is the LVS source.
     - ``ringdiv`` bench on the extracted ring (``ring_fast_far``, trim
       rows); ``signoff run signoff/ringdiv.toml`` (DRC, LVS,
       ``ring_lock_drawn``); the slow-cold crossing. Attempt 3: the ring
       redrawn with about 11 fF on each phase node and the stage resized
       for it; the loop's benches simulate the extraction. At ss the
       extracted ring runs code 0 at 841 MHz (85 °C, 1.71 V) and 909 MHz at
       the far condition, and every ring row there is met but the trim span,
       2.37 against 2.5. Attempt 4: a longer slow diode (5.56/0.35) widens
       the top bit's ratio at ss and takes the slow half's hot drift down;
       the ringdiv bench on the extraction meets every ring row at tt, ss
       and ff, span 2.62 at ss and held low edge 2.910 GHz at ff
       (``doc/notes/ringdiv-layout-targets.md``,
       ``doc/notes/ringdiv-hold-low-ff-extracted.md``). The slow-cold
       crossing still runs code 0 at 809 MHz (``signoff/pending``).
   * - DR-25
     - Lock reasserted 256 cycles after each loss under a steady error of
       0.2 to 0.78 %, so it chattered and the timeout never set.
     - Lock chatters under a frequency error.
     - Lock asserts only after a span that rejects 0.2 % passes clean, and
       stays low after a loss until that span passes clean again or the
       loop recalibrates.
     - ``logic`` bench: steady errors of 0.2, 0.5 and 0.78 % after lock,
       lock sampled every cycle.
   * - DR-26
     - With no injection every band trial counted the ring's own frequency
       and the sequencer acquired.
     - A dead VCO reads locked.
     - The kept band and the band two steps away, both inside the ring's
       lock, are counted at W = 256; under 2 counts apart is cal_fail.
     - ``logic`` bench: no injection, expecting ``cal_fail``.
   * - DR-27
     - An end band up to 46.9 MHz from 3 GHz was accepted while the pump
       reaches 31 to 34 MHz.
     - An end band the pump cannot hold.
     - End-of-range limit from the pump's reach less one count; a lock
       timeout on an end band is ``cal_fail``.
     - ``logic`` bench: an end band 35 to 45 MHz out.
   * - DR-28
     - A zero count at any trial ended the trim in ``cal_fail``, and code
       127 stalls at ss, 85 °C with R and C low.
     - ``cal_fail`` on a healthy ring.
     - A zero count at a binary step reads as too slow; ``cal_fail`` only
       when the final kept code counts zero.
     - ``logic`` bench: the slow half stalled, and the dead feedback case
       for its later failure; the crossing rerun.
   * - DR-29
     - The strict-compare fault changed an outcome only at one trial that
       read exactly 128, on even odds.
     - The logic fault was caught by chance.
     - A case with codes at 128.5 and 127.5 edges over a sweep of starting
       feedback phases.
     - ``logic`` bench and the fault entry
       ``tests/faults/logic_search_strict_compare.patch``.
   * - DR-30
     - The loop bench added the settled-minus-short offset twice, so its fit
       sat about 82 mV above the deck's own vctrl at tt.
     - Model agreement judged on a shifted fit.
     - One fit at the whole deck's own vctrl.
     - ``loop`` bench prints the fit's vctrl and Kvco beside
       ``step_err_pct`` at every corner.
   * - DR-31
     - The injection lock's corner was taken from the output half-range,
       four times low.
     - Phase margin off by 1.2 to 1.5°, the ring's noise share too high.
     - Corner from the input-referred half-range with its detuning.
     - pytest against an Adler case at N = 4; ``model`` bench prints the
       corner. The transistor check by a phase step of the injection belongs
       to the jitter bench, which is not built yet (``signoff/pending``).
   * - DR-32
     - The choice of the settling run's deck rested on a wall-clock estimate
       that moved with the machine's load.
     - The fallback decided on load.
     - Decided from ngspice's own CPU rate on the whole deck against 30
       minutes a corner, and printed.
     - ``loop`` bench at every corner.
   * - DR-33
     - The first dead-VCO rule, on the search's first trials, failed a
       healthy loop whose ring was pulled just past its lock edge.
     - ``cal_fail`` on a healthy loop.
     - The distance is judged after the final decision, on two bands inside
       the lock by design (DR-26).
     - ``logic`` bench: a first band trial 10 to 30 MHz past the lock edge,
       expecting lock.
   * - DR-34
     - With a lock wait never cleared by a loss, any one loss set the
       timeout bit, and errors of 0.1 to 0.2 % still chattered.
     - The timeout bit repeats the lost-lock flag.
     - Each acquisition timed on its own; a second loss without
       recalibration sets the bit. The lock span stays out of lock time.
     - ``logic`` bench: one loss with the error removed relocks with the
       bit clear; repeated losses set it.
   * - DR-35
     - A kick on the locked ring decays within 0.32 to 0.58 ns, so read on
       the locked ring it understates the ring's sensitivity.
     - Jitter share read too late.
     - The ring's impulse sensitivity is measured free-running (injection
       off, trimmed code) and shaped by the lock's high-pass.
     - The jitter bench, which is not built yet (``signoff/pending``).
   * - DR-36
     - The logic bench's corner table was typed from an earlier ring, and
       the pulled-ring case's band now lay inside the lock.
     - The logic's cases go stale with the ring.
     - The table is generated from the benches' runs, naming the run, and
       the pulled case's bands are placed from its lock edges.
     - ``logic`` bench on the regenerated table.
   * - DR-37
     - The crossings ran before the buffers' duty repair and the ring's
       resizing.
     - Blocks changed after their crossings.
     - ``make crossings`` again for every changed block, with the duty at
       the sampler pins among its figures; CI runs on a clean clone with
       and without the shared folder beside it.
     - ``make crossings`` (``doc/crossings.md``); ``.ci/run``.
   * - DR-38
     - Each phase buffer's cross nMOS pair holds its complement's first node,
       so an edge still trips on the slow rise of a ring node; 13 mV of
       threshold sigma is then about 0.9 deg an edge (4.02 deg in sample 8,
       3.81 % duty at the ss, 1.71 V, -40 C crossing).
     - Blocks ``quad_error`` and the duty at a crossing.
     - A pMOS-led first stage, so that every edge is timed by a ring node's
       fast fall, within 0.8 mW a buffer. Built and not kept: only the
       output's fall followed the fast fall, and on the ring's edges the duty
       missed at every corner (``doc/notes/phbuf-first-stage-timing.md``).
       Stands in ``signoff/pending`` (``review-dr38-buffers``).
     - ``benches/phbuf_threshold.sp`` (+-20 mV on each first-stage device's
       threshold, ``doc/phbuf.md``); ``quad`` bench on the reworked ring,
       four samples.
   * - DR-39
     - The ring's rows, the trim codes taken by the model and the loop, the
       crossings and the logic's corner table come from a ring without the
       top cell's phase-node wires.
     - ``ring_fast_far`` at ss may fall below its limit.
     - Every ring deck carries the top's wires, and the ring is made faster
       at its cause if it falls short. Built apart from the main line, where
       it takes ``ring_fast_far`` at ss to 864.1 MHz; stands in
       ``signoff/pending`` (``review-dr39-top-wires``) until the ring's
       speed holds (``doc/notes/ringdiv-rework-top-wiring.md``).
     - ``ringdiv`` bench at ss with the wires (scratch); next, ``model`` and
       ``loop``, ``make crossings`` and the corner table on them.
   * - DR-40
     - Each trim bank's gates meet in one long poly bar contacted at one end,
       an RC of 50 to 75 ps that a capacitance-only extraction cannot see.
     - Smaller trim step and span in silicon, and added noise.
     - Bank bars and main gates strapped in li at every finger, drawn apart
       from the main line with metal supply rails, since the RC extraction
       showed the li supply rails to be the larger loss (``ringdiv-rc-supply``
       in ``signoff/pending``). Stands in ``signoff/pending``
       (``review-dr40-gate-straps``).
     - Scratch RC extractions at codes 0 and 127 at ss before and after
       (``doc/notes/ringdiv-rework-top-wiring.md``); DRC, LVS and
       ``ring_lock_drawn`` on the strapped drawing.
   * - DR-41
     - The logic's corner table built both halves of the top trim bit from
       one slope, so at ff (code 67) the halves did not overlap.
     - The logic's ff case ran on a ring unlike the drawn one.
     - The ringdiv bench prints codes 63 and 64 (``trim_code63_mhz``,
       ``trim_code64_mhz``), and each half is built from its own ends.
     - ``tests/test_logic_corners.py`` (the table gives the measured trimmed
       frequency within one step at every corner); ``logic`` bench case at
       ff whose first binary trial lands within a count of the window.
   * - DR-42
     - The quad bench's VCO locked 1.4 MHz inside a 15 MHz acceptance, set
       from trials that read a few MHz high, with the ring detuned 0.47 %.
     - A small change turns a sample into a bench error.
     - vctrl is corrected from the locked run's own frequency, and a sample
       whose VCO is more than 3 MHz from 3.0 GHz fails the bench.
     - ``quad`` bench: the VCO's frequency printed for every sample.
   * - DR-43
     - The sign-off took 108 of CI's 120 minutes, and the loop bench, its
       longest chain, started 23 minutes in.
     - No room for the monitor, spur and jitter benches and the flow.
     - The locked limits name the loop's row first; every bench is brought
       to its CPU budget (``doc/bench-time.md``), the loop bench runs
       its independent measurements side by side, and each ngspice run is
       bound to its own CPU.
     - ``.ci/run`` prints each bench's CPU at each corner and the wall time;
       clean-clone runs of ``.ci/run``.
   * - DR-44
     - The plan's CPU budgets lay below what the loop bench's whole-deck
       step run and fit must run.
     - Budgets that cannot be met.
     - Budgets from the measured floors: loop 60, model 12, ringdiv 12, the
       drawn ring 8, vco 5, quad 2.5 a sample, logic 2, spur 8, jitter 20.
       A bench still over after three attempts stands in
       ``signoff/pending`` under ``cpu-BENCH``.
     - ``.ci/run`` printing each bench's CPU; the clean-clone run.
   * - DR-45
     - The top's wires cost the ring 3.5 to 4 % of speed, which would take
       ``ring_fast_far`` at ss to 861 to 865 MHz (at least 866), and the ring
       draws 1.539 mW at tt against 1.5.
     - Blocks ``ring_fast_far`` at ss once DR-39 is built.
     - The ring's budget is raised to 2.5 mW, and the ring is sped up at its
       cause with the wires and the buffers' new load in its benches. A
       larger header met ss but lost the hold rows at tt and ff through its
       supply sensitivity, so it was not kept; stands in ``signoff/pending``
       (``review-dr45-ring-speed``).
     - ``ringdiv`` bench at tt, ss and ff with the top's wires on the
       reworked drawing; ``make crossings`` (ringdiv task).
   * - DR-46
     - A differential first stage in the buffers would depart from the
       specification's inverter buffers and need a bias port.
     - Departs from the specification.
     - The buffers stay inverter-based. DR-38's pMOS-led stage was built as
       an inverter stage and not kept; stands in ``signoff/pending``
       (``review-dr38-buffers``). In the deck both pMOS still have about
       1.0 V of gate drive where the pair crosses.
     - ``benches/phbuf_threshold.sp``.
   * - DR-47
     - Time-outs set at 1.5 times a run's wall time would stop a healthy
       bench on a machine loaded by more benches.
     - A stopped bench fails its rows.
     - Each bench's ``minutes`` is at least twice its CPU budget and under
       100. The loop's budget of 60 cannot meet both, so its bound is 99
       minutes (``doc/bench-time.md``).
     - ``signoff/pasquad.toml`` and ``signoff/ringdiv.toml``; the clean-clone
       run.
   * - DR-48
     - Started as the logic starts it, the ring stayed in its common-mode
       state at ss, 1.71 V, 85 °C.
     - Trim fails, no lock.
     - en leaves the bias alone; ph315 is held low too.
     - ``ring_start``; the start rows of ``make crossings``.
