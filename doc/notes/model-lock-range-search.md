# Model bench's ring lock range at ff

After the ring became a header-only stage, the model bench at ff stopped with
"lock edge beyond 18 % of the centre" (`signoff sim signoff/pasquad.toml
model --corner ff`, schematic with wire estimates). Its lock-range search
stepped 6, 12 and 18 % from 3.0 GHz and gave up when the ring still divided
by 4 at the last step, while the ringdiv bench found the trimmed ring holding
down to 2.41 GHz there, 20 % below.

Cause: the header-only stage injects its whole current, so its lock range is
wider than the old stage's, and the search's last step no longer reached the
low edge.

Fix: the search steps on to 27 and 36 % (`LOCK_STEPS` in `pasquad/fit.py`),
still bisected to 60 MHz; no row or limit changed. The model bench then ran
at ff (7.0 min wall): bw 2.270 MHz, phase margin 59.0 deg, lock time 29.5 us,
the lock's corner at 125.6 MHz. CI on a clean clone of ef338ab ran it at every
corner.
