# Pump: recovery from en low

The first cut stopped the pump by pulling the sources' gates to the rails
through pass devices. On en rising, the up source's gate node (2 pF of
decoupling at vdd) would have been recharged only by the 50 uA of ib_cp,
which takes tens of microseconds, and the pump would have started with a large
up/down imbalance at the moment of acquisition.

The sources now run whenever the bias runs. en low holds both switch pairs on
the dump node through the first stage of each switch driver (a NAND or NOR
with a wide enable device, so the driver keeps the delay of an inverter).
