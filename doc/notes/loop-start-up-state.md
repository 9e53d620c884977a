# Settling run started with the pump discharging the filter

The first settling runs (behavioural VCO and dividers, the rest on transistors,
typical corner) pulled vctrl from its preset 1.0 V to 0.06 V within the first
reference cycle and slipped cycles for 1.3 us before locking, so the largest
error over the last 200 cycles was 137 ps. The PFD's flip-flops come out of the
operating point in either state. Here the feedback flip-flop started set, and
the pump sank 0.58 mA until the first reference edge.

The pump is now enabled 2.5 reference cycles into the run, as the logic does at
acquisition. By then the PFD has seen edges on both inputs and sits in its
reset state, and the run settles from its 1 ns step within about 0.6 us (24 ps
over the last 200 cycles in the same scratch run).

Seeing edges on both inputs was not enough: which edge the PFD pairs with which
still depends on the state its flip-flops take in the operating point, and at
ff the first feedback edge, which comes before the first reference edge, set dn
and paired every later edge the wrong way (`doc/notes/loop-ff-settling-slip.md`).
The behavioural divider is now held low until two reference edges have passed.
