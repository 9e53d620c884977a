# Bias: output compliance

The first cut mirrored every output from diodes at about 0.35 V of overdrive
(unit devices of W/L 2). The kit's pfet_01v8 needs 1.0 to 1.2 V of gate
voltage at these currents, so a user's diode-connected pMOS puts its ib_* pin
at 0.5 to 0.8 V, and at the slow corner lower still. With a weak diode load
the tt bench showed the ib_cp pin at 0.24 V and its output device in the
linear region.

Every output and its reference diode now runs at about 0.1 V of overdrive
(W/L 4 to 32 at L = 2 um), so an output holds its current down to a pin
voltage of about 0.25 V. The bench loads each pin with a pfet_01v8 diode of
about 0.2 V overdrive, as a user block would draw it.
