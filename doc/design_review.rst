Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the locked limits and the plan. A second review of the
plan and the specification followed, by reading alone, and a review of the
first loop after it landed. Each finding below was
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
     - Each stage has a fully-on pfet path beside its injection header. Its
       current falls with mobility as the constant-gm header current rises
       with temperature, so a held code drifts by under 5 % between −40 °C at
       1.89 V and 85 °C at 1.71 V, and the lock range (−8 % to +12 % about
       the trimmed centre at typical) covers the drift and the residual.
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
       200 ps reference step taken from lock, after the ten-cycle count and
       sign. With KLU, two pump-off warm-ups and the deck at about 0.6 s a
       simulated ns the bench takes 39 to 44 CPU minutes a corner.
     - ``loop`` bench at every corner: ``step_err_pct`` against the whole
       deck (row ``model_agreement``: 11.1 % at tt, 8.5 % at ss, 16.3 % at
       ff) and its ``cpu_min``.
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
