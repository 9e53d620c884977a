# Lock asserted between slips under a 0.8 % frequency error

The acquisition_never_locks case first kept band 7 60 MHz below 3 GHz, which
needs vctrl 1.61 V. With the pump node held at the 1.3 V edge of its window
the VCO stayed 0.81 % low and the loop slipped a cycle every 132 reference
cycles. The case failed: lock was asserted and fell again every few hundred
cycles, and the lock timeout flag was never set.

The lock detector judges the slip count's change over a 256-cycle window
with a tolerance of plus or minus 1, which the synchroniser needs. A window
restarted at one slip completes before the next when slips are more than 128
cycles apart, so any error below 2 counts a window (0.78 %) can assert lock
for a while. Loss of lock at 2 from the latched count then drops it at the
next slip and sets the lost lock flag, so the error is still reported.

The rule is the one the architecture gives, so it is kept and the limit is
stated in the logic's datasheet. The case now keeps the band 80 MHz low
(1.54 %, a slip every 65 cycles), which never completes a window, and the
0.5 % error after lock is covered by frequency_error_after_lock.

That allowance was later removed. Lock now needs the slip count to stay
within plus or minus 1 of one reference for 1024 cycles, which any error of
0.2 % or more breaks inside every span, so lock is never asserted between
slips. The error_after_lock cases at 0.2, 0.5 and 0.78 % sample lock every
cycle for 4000 cycles after the loss (`doc/logic.md`).
