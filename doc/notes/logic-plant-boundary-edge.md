# Plant lost a feedback edge that fell on a reference edge

The first closed-loop runs of `pasquad/plant.py` (tt, acquisition from 0.95
of a period) settled in about 170 cycles, then kicked vctrl to the top of the
window after some 860 cycles and settled again, so the lock time read over
2000 cycles.

Once settled, the feedback edge sat on the reference edge. The plant placed a
cycle's fb_clk edges by comparing their times with the cycle's length, and a
phase that ended on a whole cycle was rounded so that its edge fell in
neither cycle. The PFD then saw a reference edge with no feedback edge and
pumped for a whole period.

A cycle now owns the edges whose phase lies above its start and at or below
its end, and the fb phase is the plant's state, so the end of one cycle is
exactly the start of the next.
