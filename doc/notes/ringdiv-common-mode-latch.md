# Ring latched in its common-mode state

With a header of 24 um or more, or a diode biased deep into inversion, the ring
stopped at power-up with a and b of each stage equal and alternate stages high
and low. Four inverting stages make an even loop for the common mode, and a
cross-coupled pair of 0.3 of the main pair cannot outvote the main inverters, so
that state is stable whenever a stage's pull-up can hold both outputs high
against both cross-coupled nfets. A start from a symmetric operating point
(every deck's DC solution) lands in it.

Two changes remove it. The shared header of each stage is a current source of
112 uA, with only two 0.65 um fully-on pfets beside it, so a stage cannot hold
both outputs high against its cross-coupled nfets. While en is low the ring's
bias diode is lifted to vdd and stage 0 is held with ph0 low and ph180 high, a
differential state, so the ring leaves reset oscillating. The bench starts
every run from that reset.

A start-up from a 0 V supply ramp (20 ns, with the bias cell and the phase
buffers, code 0) oscillated at tt, ss, ff and at ss cold and ff hot, both with
en tied to the supply and with en raised 200 ns later. This run is not part of
the ringdiv bench.
