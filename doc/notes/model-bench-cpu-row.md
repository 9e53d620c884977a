# Model bench's CPU row taken away on one run's margin

The clean-clone CI run of 151fa87 (nothing beside the clone) read the model
bench at 9.0, 9.0 and 11.9 CPU minutes at tt, ss and ff against its budget of
12, so the `cpu-model` row was taken out of `signoff/pending` in 41e2790. The
clean-clone run of 41e2790 with `../shared` beside it then read 10.0, 9.4 and
12.4, and `.ci/run` exited 1 because a run was over its budget with no row,
although `make test` passed with SIGNOFF OPEN for `signoff/pasquad.toml`,
SIGNOFF PASS for `signoff/ringdiv.toml` and LOCK PASS for both.

Cause: a run's CPU on this machine moves by up to 40 % from one run to the
next (the loop's step run at tt read 55.9 alone and 39.4 in CI within two
hours), and ff lay 0.1 under its budget.

Fix: the row is back, with both runs' figures. `python -m pasquad.benchtime
pasquad ringdiv` over the run folders of that run, with the restored list,
exits 0. A whole `.ci/run` on the commit with the row back was not made.
