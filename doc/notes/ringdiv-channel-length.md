# Ring devices at minimum length

The ring's main and cross-coupled devices were drawn at twice the minimum
length first. With the trim's off-state load on every node, that ring reached
only 290 to 520 MHz at code 0 at 1.2 mW, short of the 787 MHz that the slow cold
corner needs. The main and cross-coupled devices are now 0.15 um long; the
headers and the bias diode stay at 0.3 um, because their flicker noise moves
the ring's frequency directly. The ring is injection locked in use, so its own
phase noise is suppressed well beyond the loop's bandwidth: the lock range
spans about 120 MHz at the ring's output at the typical corner.
