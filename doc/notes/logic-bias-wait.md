# Ring trim started one cycle inside the bias wait

The first run of the logic's testbench (`python -m benches.logic`, case
start_typical) found ring_en rising 140 reference cycles after bias_en,
against 141 for the 1.5 us that the bias cell is given to start.

bias_en is registered on the first cycle of the bias start state, and the
state left when its timer read BIAS_WAIT - 1, one cycle after bias_en had
already counted as the first.

The state now leaves when the timer reads BIAS_WAIT, so the trim search starts
141 cycles after bias_en. The testbench checks the gap in every start-up case.
