# Corner table's trim halves from one slope

The corner table gave the ring's trim from three figures (codes 0 and 127 and
the trimmed code's frequency). Both halves of the top trim bit were built with
one slope, taken from code 0 to the trimmed code, and the slow half was hung
from code 127 with that slope. This holds only when the trimmed code lies in
the fast half. At ff the extracted ring then trimmed to code 67, so the slope came
from a span that crosses the top bit. The table then gave code 67 at
700.2 MHz against a measured 754.3 MHz, code 63 at 772.2 MHz and code 64 at
720.1 MHz. Its halves did not overlap, where the drawn ring's halves overlap by
3.8 % of 750 MHz, and its tt and ss overlaps came out at 9 and 12 % against
the measured 4.1 and 5.7 %. The ff cases therefore ran on a ring unlike the
drawn one.

The ringdiv bench now prints codes 63 and 64 (`trim_code63_mhz`,
`trim_code64_mhz`) beside codes 0 and 127, and `benches/logic_corners.py`
builds each half from its own two ends. A table without the four ends is
refused, and the trimmed code and frequency are taken only from the run that
printed those ends. `tests/test_logic_corners.py` checks that the table gives
the measured trimmed frequency within one trim step at every corner, and the
logic case trim_first_trial_at_window runs an ff ring whose code 64 counts
within one count of the window.

On the table regenerated from the ringdiv runs of 0686b24 (extraction), the
trimmed code's frequency lies within 1.8, 1.4 and 0 MHz of the measurement at tt, ss and
ff, against steps of 6.0, 7.2 and 8.6 MHz. The ff ring now trims to code 64,
whose first-trial count of 128.9 lies within a count of the window.
