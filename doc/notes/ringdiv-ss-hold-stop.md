# Ringdiv bench stops at ss in its hold runs

In the CI run of 86bafcd (clean clone, schematic) the ringdiv bench at ss
printed its trim and near-corner figures, all within their rows (trim from
881 to 348 MHz, step 1.46 %, span 2.53, overlap 18.0 %, lock 2.6025 to
3.2025 GHz, sampler duty error 0.07 %), and then stopped with "0 edges, 4
needed for a frequency". Every ring row then had no value at ss. The bench
passed at tt and ff in the same run.

The run that stopped was the free-running run of code 127 at -40 C and
1.89 V (run85 of that folder). Its log shows Newton, gmin stepping and source
stepping all failing on the operating point, after which ngspice took its
transient fallback (`optran`, 4 ns from zero). Four nanoseconds are far too
short for the bias cell, whose ib_ring branch needs about 0.4 us from a cold
start, so the deck began with the ib_ring pin at 1.26 V instead of 0.59 V.
With the slow half selected the headers then carried almost no current, every
ring node sat near 0.5 V and the ring never started. A plain `.op` of the same
deck, whose default fallback runs long enough for the bias, gives 0.59 V, and
the same run started with en low settles the bias and oscillates at 322 MHz
(scratch runs). This was the only run of the 93 at ss that needed the
fallback. The earlier suspicion, the dummy loads' cross-tied pair, was not the
cause.

Cause: the bench's short transient fallback does not give the bias cell time
to start, so a deck whose operating point fails to converge starts from an
unsettled bias.

Fix: the ringdiv bench reruns any deck whose operating point came from the
fallback, this time with en low from the start (the ring diode lifted, every
header off, which converges directly) and 40 ns longer, and shifts its time
axis so its windows stay where they were. It prints how many runs needed this.
A fallback in the rerun fails the bench. The same applies to the model
bench's ring run at its trim.

With the fix, `signoff sim signoff/pasquad.toml ringdiv --corner ss`
(schematic, 26.9 CPU minutes) restarted one run from reset and met every ring
row at ss: trim 881 to 348 MHz, step 1.46 %, span 2.53, overlap 18.0 %, lock
2.6025 to 3.2025 GHz, held lock 2.494 to 3.105 GHz, code 0 at 949.8 MHz at
the far extreme.
