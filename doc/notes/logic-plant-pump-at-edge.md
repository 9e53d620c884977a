# Lock held under a 0.2 % error through the plant's pump clamp

The first run of error_after_lock_0p2 failed: with the VCO 0.2 % low and the
pump node held at its value at the time of the error, lock never fell within
2048 cycles. The plant's slip count stayed at 0 for 3000 cycles while vctrl
crept from 0.985 to 1.036 V and C1 to 1.056 V, with the pump node still at
0.985 V.

The plant held the pump node inside its window by clamping it after each
0.25 ns step of a pump pulse, but it still drove the full pump current during
the step. Within each step the node rose above the clamp and charged C1 and
C3 through R1 and R3, so charge leaked past a pump that was out of headroom
and the loop pulled the error back. Errors of 0.5 % and more outran the leak.

The pump now gives no current outward while its node sits at an edge of the
window (`pasquad/plant.py`), as a pump without headroom does. The VCO pinned
at the edge then keeps its error, the case slips every 500 cycles and lock
falls. `tests/test_plant.py` holds the node at 0.95 V with the VCO 0.2 % slow
for 1500 cycles and requires every capacitor to stay at 0.95 V.
