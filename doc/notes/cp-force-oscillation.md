# Pump: oscillation with force high

With force high the dump buffer drives vcp, so the dump node and vcp are one
node. The matching amplifier then saw its own output twice: through the
replica (negative feedback) and through the main down sources, which dump
their current into vcp (positive feedback, 7 times the replica's
transconductance into the buffer's output impedance). At tt, vcp oscillated
between 0.4 and 1.2 V at about 10 MHz instead of settling at vmid.

The matching amplifier now takes its reference from the buffer's input (vcp in
normal operation, vmid with force high) instead of from vcp. The positive path
is gone, and vcp settles to within 10 mV of vmid in about 2 us from either end
of its range.
