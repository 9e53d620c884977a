# Quadrature bench: the extracted ring stalled in two samples

The first quad run on the extracted ring (`signoff sim signoff/pasquad.toml
quad --corner tt`, the resized and redrawn ring) stopped in samples 7 and 9:
the first trim trial (code 64) gave no edge at all. The bench started each
run from an operating point with the ring enabled and an initial condition
on ph0 and ph180 only.

Cause: with that sample's mismatch, the extracted ring's operating point
with en high is the common-mode state (`ringdiv-common-mode-latch.md`). ph0
sat at 53 mV through the whole run. A 0.35 ns low pulse on en after that
operating point, as the ringdiv bench gives, did not break it either (scratch
runs of the two samples' decks).

Fix: every quad run now starts the ring as the logic does, from its reset.
en is low in the operating point and rises at 0.6 ns, and the ring's windows
start 30 ns later, because the bias wakes from the reset in about 20 ns at
tt. From the reset both samples' decks oscillated (code 64 at about 630 MHz
from 30 ns, scratch runs). The initial condition on ph0 and ph180 is gone,
since it opposed the reset holds. The VCO's band trials keep their own
windows, as they read the oscillator only.
