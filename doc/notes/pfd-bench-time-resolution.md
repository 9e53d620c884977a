# PFD bench: time resolution of printed measures

The first gain bench took up and dn edges as absolute times from control-mode
measures, 200 ns into the run. ngspice keeps a measure's result to six digits,
so the edges came back rounded to 1 ps and the widths to steps of 0.1 to 1 ps,
too coarse for a dead-zone check. Every width and skew is now a trig/targ
measure, which returns the difference itself.
