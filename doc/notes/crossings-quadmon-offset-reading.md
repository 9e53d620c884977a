# Comparator offset read from the latch's start-up at ff with high passives

`make crossings` ran the monitor comparator's offset deck
(`benches/quadmon_offset.sp`, the quadmon_compare cell alone) on the schematic
at ff, 1.89 V, -40 C with resistors and capacitors high.

The deck printed an offset of 14.06 mV and a hysteresis of -11.85 mV. Its
downward ramp reads the trip as the first fall of qsign, and qsign fell at
7.9 ns, before the first rising edge of the comparator's clock at 300 ns: the
output latch settled from its operating point into the other state. The trip
of that ramp (19.99 mV, the ramp's start) is therefore no decision, and the
offset and hysteresis at this crossing are not measured. The upward ramp
tripped at 19.4 us (8.14 mV). At the other three crossings both trips fall
after 300 ns.

Cause: the deck's measures start at time zero and the latch's state at the
operating point is not set at this crossing.

Fix: not made here. The offset deck must read each trip only after the first
clock edge (a `td` on its measures) and start the latch in a known state. The
crossings script now prints the earliest trip time and counts the figure as
missed when it comes before the first clock edge. The case stands in
`signoff/pending` as `crossings-quadmon-fast-passives-high`.
