# Injection lock's corner four times low

The model took the ring's injection lock as a first-order low-pass with its
corner at the lock's half-range at the ring's 750 MHz output, narrowed by the
detuning. For an injection at N times the ring's frequency the error
phi_inj - N theta decays at N K cos(psi0), with K that output half-range, so
the corner is the half-range and detuning referred to the 3 GHz injection,
four times higher. The model therefore put about 1.1 deg too much phase lag
at the unity-gain frequency, which made its phase margin pessimistic.

Cause: the factor N of the Adler equation was left out when the lock range
was referred to the ring's output.

Fix: `lock_corner` in `pasquad/model.py` takes the lock edges and the
injection frequency, all at the injection, and returns
sqrt(half^2 - detuning^2). `tests/test_model.py` integrates the Adler equation
at N = 4 with the ring above and below the injection's quarter and checks the
ring's phase against a step of the injection's phase with that corner, so a
factor of 2 or 4 or a wrong sign fails. The model bench prints the corner as
`ring_corner_mhz`.

| figure, tt (schematic with wire estimates) | before | after |
|---|---|---|
| lock edges at the injection (GHz) | 2.4825, 3.2925 | 2.4825, 3.2925 |
| injection lock corner (MHz) | 97.3 | 389.1 |
| unity-gain frequency (MHz) | 2.490 | 2.490 |
| phase margin (deg) | 59.06 | 60.16 |
| lock time (us) | 30.24 | 30.34 |

Both columns are from `signoff sim signoff/pasquad.toml model --corner tt`,
before on commit d12dd8e and after on this fix.
