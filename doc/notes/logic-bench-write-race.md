# Register writes in the testbench raced the reference edge

In the first full run of the logic's testbench, relock_after_loss and
manual_codes failed: relock was never enabled, and writing auto mode back left
the sequencer in manual.

The testbench set reg_we and then raised ref_clk at the same simulated
instant, so the write was taken or missed depending on the order in which
Icarus applied the two. The relock write also came while the reset
synchroniser still held the logic in reset.

Every input the testbench drives is now set 1 ps before the reference edge
that samples it, and the first write comes four cycles after rst_n is
released.
