# Free-running frequency followed the bias current over temperature

A ring starved only by headers mirrored from ib_ring runs in proportion to that
current, and the constant-gm current rises with temperature. At the fast corner
the code-0 frequency went from 727 MHz at -40 C and 1.89 V to 1151 MHz at 85 C
and 1.71 V, so a code found cold left the lock range hot, and the cold corners
could not reach 787 MHz at code 0.

Each stage now has a second pull-up beside its header: a pfet held fully on
while the ring is enabled. Its current falls with mobility as the header's
rises, and the two are sized about 4 to 1 in current at typical. With the bias
cell, the frequency at the code found at the corner moves by -8.3 % at the slow
corner (to -40 C and 1.89 V), by +5.2 % at the fast corner (to 85 C and 1.71 V),
and by -5.4 % and +0.9 % at typical, in each case inside the lock range at the
far condition. The top trim bit turns off half of this path together with half
of the header current.
