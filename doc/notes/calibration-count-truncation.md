# Band search kept a band 20 MHz high over one 7 MHz low

At the typical corner the loop bench's band search kept band 6 (3.020 GHz at
vmid) although band 7 sat at 2.993 GHz. Both the binary steps and the final
decision read counts that truncate up to one feedback edge. A bit was kept only
while the count exceeded the window, so band 6, which counts 128.9 at W = 128,
read 128 and was taken for "not fast". The final decision then compared bands 5
and 6 and never counted band 7.

The search now keeps a bit while the count is at least the window, which is
exact under truncation: the kept code is the slowest one at or above the target
and the next code is below it. The final decision judges each of the two codes
by |2 count + 1 - 2 W|, the distance from the target of the middle of the
count's one-edge interval, so a truncated count no longer favours the faster
code. The rule lives in `pasquad/calibration.py`, with the typical corner's
band frequencies as a test case in `tests/test_calibration.py`; the logic must
count and decide the same way.
