# Ring divider under the top's wiring, straps and metal rails (not kept)

The ring's rows are read by `pasquad.ringdiv.RingBench`, whose decks carry the
top cell's wires only for the drawn block alone. With the top's wires in every
deck (commit 855e740 on the branch `ring-rework`), the ringdiv bench at ss on
the main line's drawing reads `ring_fast_far` at 864.1 MHz (at least 866),
and the slow-cold deck (ss, 1.71 V, -40 C, R and C high) runs code 0 at
781.4 MHz (809.3 MHz without the wires, at least 866). The other ss rows stay
met (step 1.13 %, span 2.58, overlap 4.34 %, lock 2.6531 to 3.2135 GHz, hold
2.7161 to 3.1771 GHz, 1.160 mW). These are scratch runs, ring extracted, the
rest schematic. tt and ff were not run on that drawing.

A scratch resistance extraction of the same drawing (`parasitics = "rc"` in a
copy of `signoff/ringdiv.toml`, free-running deck of the block with its
neighbours and the top's wires, ss) showed a second fault that the
capacitance-only sign-off cannot see. Code 0 runs at 574.3 MHz against
802.6 MHz capacitance-only (-28 %), code 127 at 286.1 against 310.8 MHz, a
span of 2.01. Most of it is the core's vss, which reaches the bus on a
0.25 um li rail (the main nfets' sources 1.15 kohm from the port on average),
and the stage tops, also li rails. The trim banks' gate bars, contacted at one
end, hide part of the bank besides (DR-40).

## Rework

The branch `ring-rework` holds, merged at commit 0636a3a:

| change | commits | effect on its own |
|---|---|---|
| the top's wires in every ring deck, the test turned round | 855e740 | as above |
| headers 78 um (27.9 times the diode), slow diode 8.2/0.35 um, bank 1.12x, 5 um injection capacitors | 1ee9012 to 8eaacb7 | every ring row met at ss, slow-cold code 0 at 869.6 MHz (`ringdiv-top-wiring-speed.md` in that branch) |
| gate bars of the banks and main pairs strapped in li at every finger | d401884 | code 0 -2.2 % and code 127 -1.4 % capacitance-only; on the RC extraction the span loss of the gates falls from 4.3 to 1.9 % |
| core vss and stage tops covered in contacted metal 1, supplies to the bus on metal 4 | efaac05 | RC code 0 741.4 against 780.1 MHz capacitance-only, code 127 326.8 against 305.8 MHz (span 2.27); with the supply resistors alone code 127 still stalls in the common-mode state |
| the pMOS-led phase buffers and their dummy loads | 86bb405 | `phbuf-first-stage-timing.md` |
| the dummies' vss kept below bank b's lower rail, a p tap at the banks' far end | 0d29f84 | LVS and DRC clean on the merged drawing (75.57 x 60.63 um) |

The merged drawing, extracted capacitance only, the rest schematic
(`signoff sim signoff/pasquad.toml ringdiv vco quad` in that branch's
worktree, stopped before the quad bench's 20 samples finished):

| figure | tt | ss | ff | bound |
|---|---|---|---|---|
| trim code | 44 | 15 | 71 | |
| ring_trim_step (%) | 1.23 | 1.19 | 1.28 | at most 1.5 |
| ring_trim_span | 2.757 | 2.509 | 2.932 | at least 2.5 |
| ring_trim_overlap (%) | 5.52 | 9.89 | 0.29 (miss) | at least 1 |
| ring_lock_low, ring_lock_high (GHz) | 2.709, 3.131 | 2.792, 3.078 | 2.689, 3.827 | at most 2.93, at least 3.07 |
| ring_hold_low, ring_hold_high (GHz) | 2.746, 2.909 (miss) | bench failed | 3.086 (miss), 3.660 | at most 2.97, at least 3.03 |
| ring_fast_far (MHz) | 1039.1 | bench failed | 1228.7 | at least 866 |
| ring power at lock (mW) | 1.766 | 1.291 | 1.590 | at most 2.5 |

At ss the bench stopped at the far condition, where a free-running run still
moved by 0.284 % across its window from 44 ns. `make crossings` (ringdiv
task) failed in the same way at slow_cold and fast_passives_high, and at
slow_passives_low one run gave no edge after 28 ns, the common-mode stall. At
fast_hot it trimmed to code 75 and divided by 4 at 2.93 and 3.07 GHz.

Cause: the speed was bought with the header's supply rejection. A 78 um
header works as a current source at 1.89 V and as a switch at 1.71 V cold, so
a held code drifts by 13.8 % from ss to its far condition (-40 C, 1.89 V),
against 7.7 % before,
and the hold rows fail at tt and ff. The later settling of the free-running
runs is likely the larger header gate's slower recovery after the reset; no
run has confirmed it. The
straps' and rails' capacitance then took the last of the span at ss and the
overlap at ff. Scratch runs of the merged extraction with the slow diode
changed show that this diode alone cannot restore both:

| slow diode (um) | span at ss | overlap at ff (%) |
|---|---|---|
| 8.2/0.35 (drawn) | 2.509 | 0.29 |
| 8.0/0.35 | 2.488 | 1.27 |
| 9.37/0.4 | 2.380 | 8.94 |
| 10.54/0.45 | 2.300 | 14.43 |

None of the rework is on the main line, which keeps its ring, its buffers and
its benches without the top's wires. The next attempt must get the speed at
1.71 V cold without the header's supply sensitivity (the main pfets' drive at
their highest threshold is the limit there), and must be judged at tt, ss, ff
and the crossings before the buffers and the quadrature are measured again.
The supply rails' fix (efaac05) and the gate straps (d401884) can be taken
over as drawn, with their capacitance counted in the ring's speed.
