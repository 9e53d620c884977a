# PFD: gain above one near zero phase error

Early versions gave 1.07 to 1.3 ps of up-minus-dn width for each picosecond
of phase error near zero, instead of 1. The later of the two pulses is only
one reset delay long, and wherever a node in its path had not settled by the
time the reset arrived, the reset ended the later pulse early. Four causes
were found in turn: the state node drove the reset nand, whose kickback slowed
the later pulse's edge; the reset edge itself was slow, so a small difference
in output level became a difference in time; the outputs were formed two
gates before the pins and loaded by the pump; and the reset nand's stack order
favoured ref, which also gave a static offset of -1.9 ps.

The reset nand now reads its own copy of the state, with its stacks doubled in
swapped order; the reset is buffered to a sharp edge; and each output is formed
in the gate just before its last inverter. Into the pump the gain is 1.003 to
1.022 over tt, ss and ff, and the offset below 0.1 ps. At ss with low
passives, where the pulse is shortest on slow transistors, it is still 1.06,
and 1.04 at ss cold.
