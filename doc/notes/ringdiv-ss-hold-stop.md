# Ringdiv bench stops at ss in its hold runs

In the CI run of 86bafcd (clean clone, schematic) the ringdiv bench at ss
printed its trim and near-corner figures, all within their rows (trim from
881 to 348 MHz, step 1.46 %, span 2.53, overlap 18.0 %, lock 2.6025 to
3.2025 GHz, sampler duty error 0.07 %), and then stopped in the runs at the
other temperature and supply with "0 edges, 4 needed for a frequency": one
free-running run of the held code, code 0 or code 127 did not oscillate. Every
ring row then has no value at ss. The bench passed at tt and ff in the same
run.

The cell changed since the last ss run in one place: the dummy phase-buffer
inputs of stages 1 and 3 now copy the buffers' cross-tied pull-down. The
resized ring showed a latch with both nodes of a stage low at -40 C from the
same short start pulse, which is the likely cause here too (ss holds at
-40 C). Not confirmed: the failing run's deck was not read before the end of
this work.

Next: read the failing run's log in build/signoff/pasquad/spec/ringdiv/ss,
lengthen the start pulse past the header gates' settling, and rerun the bench
at ss.
