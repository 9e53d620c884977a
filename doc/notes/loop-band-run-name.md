# Loop bench: a band run named with a folder

The first loop bench run after the band search took its bands on demand
(`BandsOnDemand` in `pasquad/fit.py`) failed at its first band, before any
ngspice run.

## Cause

Each band was run under the name `bands/band08`. `vco.run_points` uses its
name both as the run folder under the corner's folder and as the deck's file
name, so the slash made a deck path in a folder that did not exist.

## Fix

Each band runs under a plain name (`bands08`), in a folder of its own. A
pytest case in `tests/test_fit.py` checks that every run name the band search
gives is a plain identifier.
