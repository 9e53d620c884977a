# Ring divider sized for the layout's wire targets (DR-24, attempt 3)

The drawn ring of attempts 1 and 2 carried 21 to 23 fF of wiring on each
phase node and about 20 fF on each header top, and ran code 0 at ss at only
624 MHz (85 C, 1.71 V) and 691 MHz (-40 C, 1.89 V). A tighter layout is
being drawn for about 11 fF a phase node and 10 fF a top node. The cell's
wire estimates were raised to those targets (phase nodes 11 fF, tops 10 fF,
header gates 12 fF, trim lines and enable as before) and the stage was sized
against them.

Cause: with the targets in place, the header-only stage of main ran code 0
at 736 MHz at ss, -40 C, 1.71 V with R and C high (slow-cold), against at
least 866 MHz, and drew 1.36 mW at tt with code 0 free-running.

## Sizing runs

Scratch runs of the ringdiv bench's free-running deck (`RingBench.free_running`,
schematic, the bench's 0.35 ns en pulse after an operating point with en
high), one ngspice thread a run, three at once. The ss runs have R and C
high, the ff runs R and C low. Slow-cold is code 0 at ss, -40 C, 1.71 V.
Power is the ring's supply at tt, 27 C, 1.8 V, code 0 free-running.

| variant | slow-cold (MHz) | tt power (mW) | note |
|---|---|---|---|
| main cell | 736 | 1.36 | |
| the lost resizing: diode 2.5, header 50, main pfets 6, nfets 2, cross 1.2/0.5, bank 1.1x, slow diode 0.89 of the diode | 863 | 1.62 | 1.58 mW locked at tt at code 36 |
| the same, main nfets 1.5 | 791 | 1.47 | |
| the same, main pfets 5 or 8 | latched | | common-mode state |
| the same, bank 1.0x | 893 | 1.64 | each 10 % of bank off-capacitance costs about 3.5 % of speed |
| the same, header 44 | 787 | 1.51 | |
| cross pair 0.8/0.42 | 890 | 1.63 | best speed per power of the single changes |
| cross pair 0.6/0.42, main pfets 7 | latched | | |
| cross 0.8/0.42, bank 1.0x, slow diode 0.95 of the diode, header 46, three more holds (withdrawn) | 877 | 1.57 | ss span 2.51, ff overlap 2.3 % |
| the same, diode 2.8, header 50 | 876 | 1.56 | 1.50 mW locked at tt (interpolated at code 37) |
| the same, header 49, slow diode 0.97 of the diode, holds 2/4 um, xdisable 0.42 um (kept) | 877 | | 1.50 mW locked at tt (interpolated at code 37) |
| kept sizing with the 1/2 um holds of main | 869 | | the bench's start fails at ff, 85 C, 1.89 V, code 0 |
| kept sizing, header 50, 1 um xdisable | latched | | |

Two things limit the search. The ring's power at lock follows the header
current, and the slow-cold frequency follows the same current over the
capacitance it drives, so only less capacitance per node or less crowbar
current buys speed without power. The weaker cross pair and the bank back at
its unit sizes each gave about 3 %. And every sizing that was light on the
cross pair or strong in its pull-up risks the common-mode state
(`ringdiv-common-mode-latch.md`) at slow-cold or at ff hot.

The 0.35 ns en pulse of the bench lifts ib_ring, and the four header gates
then recover through their 19 kohm while the bias current discharges them,
which read 3 to 4 % slow in the 10 to 28 ns window. A minimum xdisable lifts
ib_ring less in so short a pulse, which brought the pulsed reading to within
about 1.5 % of a run with en held high throughout.

## Grid on the kept sizing (49 um headers, the earlier dummies)

Free-running runs at tt, ss and ff, -40 and 85 C, 1.71 and 1.89 V, codes 0
and 127, each from three starts: the bench's deck (operating point with en
high, then its 0.35 ns pulse), the bench's reset deck (operating point with
en low, released at 0.65 ns, read 40 ns later) and, for comparison, en high
throughout with no pulse. Schematic, 72 runs, about 5 minutes on three processes.

| corner | -40 C, 1.71 V | -40 C, 1.89 V | 85 C, 1.71 V | 85 C, 1.89 V |
|---|---|---|---|---|
| tt, code 0 (MHz) | 988 | 1077 | 1039 | 1116 |
| tt, code 127 (MHz) | 353 | 344 | 397 | 398 |
| ss, code 0 (MHz) | 877 | 973 | 920 | 1001 |
| ss, code 127 (MHz) | 330 | 328 | 365 | 367 |
| ff, code 0 (MHz) | 1142 | 1228 | 1194 | 1269 |
| ff, code 127 (MHz) | 395 | 385 | 450 | 450 |

Figures are from the bench's deck. Every one of the 48 runs from the bench's
deck and from its reset deck oscillates. From reset, code 0 at slow-cold reads
865.7 MHz. With en high throughout and no pulse, 7 of the 24 runs stay in
the common-mode state from their operating point (tt at -40 C, 1.71 V,
code 127; ss at -40 C, both codes at 1.71 V and at 1.89 V; ff at 85 C,
1.89 V, both codes).

## Bench runs

`signoff sim signoff/pasquad.toml ringdiv --corner C` on the schematic with
the targets, one run a corner, meets every ring row at tt, ss and ff.

| row | tt | ss | ff | bound |
|---|---|---|---|---|
| ring_trim_step (%) | 1.33 | 1.31 | 1.43 | at most 1.5 |
| ring_trim_span | 2.78 | 2.52 | 3.19 | at least 2.5 |
| ring_trim_overlap (%) | 11.1 | 14.9 | 1.56 | at least 1 |
| ring_fast_far (MHz) | 1039 | 973 | 1194 | at least 866 |
| ring_lock_low (GHz) | 2.6925 | 2.7113 | 2.6513 | at most 2.93 |
| ring_lock_high (GHz) | 3.3788 | 3.2625 | 3.4725 | at least 3.07 |
| ring_hold_low (GHz) | 2.7563 | 2.6963 | 2.8763 | at most 2.97 |
| ring_hold_high (GHz) | 3.2025 | 3.2513 | 3.2400 | at least 3.03 |
| ring power at lock (mW) | 1.498 | 1.179 | 1.868 | at most 1.5 at tt |

After these runs the dummies of stages 1 and 3 were given the phase buffer's
new first stages, which draw their own current from the ring's supply and
raised the power locked at tt by about 0.01 mW on scratch runs. The headers
went to 48.5 um to hold it. On scratch runs of the cell as it stands, code 0
at slow-cold is 871.1 MHz from the bench's deck and 859.8 MHz from its reset
deck, and the ring draws 1.500 mW locked at tt at code 36, the code nearest
750 MHz (1.493 mW at code 35, 1.508 mW at code 37). The bench at ss on it
meets every ring row: code 20, step 1.30 %, span 2.53, overlap 14.6 %, lock
2.7225 to 3.2775 GHz, held 2.7000 to 3.2625 GHz, ring_fast_far 965.0 MHz,
code 0 at -40 C, 1.71 V 871.1 MHz, 1.18 mW (27.5 CPU minutes). The bench was
not run on it at tt or ff.

## Not met

Nothing in the rows above is missed, but the ring's power at tt is 1.498 mW
(1.500 mW on the cell as it stands) against 1.5 mW, code 0 at slow-cold
877 MHz (871 MHz) against 866 MHz and the span at ss 2.52 against 2.5, so a drawn ring whose wiring exceeds the targets will
miss them. The common-mode state is still avoided by the reset, not excluded
by construction (`ringdiv-common-mode-latch.md`, attempt 3).

## On the extraction

The redrawn ring (phase nodes 9.8 to 11.2 fF of wiring, tops 6.5 to 6.8 fF)
was given its layout key in `signoff/pasquad.toml`, and the ringdiv bench was
run on its extraction (`signoff sim signoff/pasquad.toml ringdiv --corner C`,
one run a corner, with 49 um headers, before the dummy loads took the phase
buffer's new first stages at ss, after it at tt and ff; the final cell's
48.5 um headers were not run on the extraction before the CI run):

| figure | tt | ss | ff |
|---|---|---|---|
| trim code | 34 | 11 | 68 |
| code 0 (MHz) | 1030 | 841 | 1240 |
| code 127 (MHz) | 402 | 355 | 453 |
| largest step (%) | 1.18 | 1.17 | 1.17 |
| span | 2.57 | 2.37 | 2.74 |
| overlap (% of 750 MHz) | 10.9 | 13.4 | 6.9 |

At ss the lock ran 2.666 to 3.225 GHz, the held code 2.734 to 3.206 GHz,
code 0 at the far condition 909.1 MHz, and the ring drew 1.16 mW. The
extraction runs code 0 about 9 % slower than the schematic with the wire
targets (920 MHz at ss), more than the wiring alone: the drawn devices'
diffusion and the coupling between switching nodes add to it. The span at
ss (2.37) is the one ring row missed there. A bank about 17 % wider would
restore it but take code 0 at the far condition under 866 MHz, and a
stronger top bit would take the overlap at ff under 1 %, so the stage needs
more current per capacitance, within the 1.5 mW budget, or less capacitance
on its nodes.

## Span on the extraction (attempt 4)

The span at ss is code 0 at 85 C, 1.71 V over code 127 there, so it is the
fast half's capacitive ratio times the top bit's ratio. On the extraction
(48.5 um headers) the top bit slowed the ring 1.39 times at ss and 1.58 times
at ff (scratch runs of the bench's free-running deck: code 0 at 835.1 MHz and
code 64 at 599.7 MHz at ss, 85 C, 1.71 V; 1234.5 and 781.0 MHz at ff, -40 C,
1.89 V). At ss the fast half's headers are deep in triode (top node 0.12 V
under the supply, 8.2 times the diode's current against 11.5 times in the slow
half), so halving the diode's current halves much less than the stage current.
A stronger top bit alone raises both ratios together: the span at ss needed
at least 1.47 and the overlap at ff at most 1.67, which left no margin.

The slow diode was made longer than xdiode (5.56/0.35 against 2.716/0.3),
which takes more of ib_ring at ss than at ff
(`ringdiv-hold-low-ff-extracted.md`, Fix). The fast half is unchanged. In
scratch runs with the slow diode's line changed in the extracted netlist,
code 64 ran at 545.8 MHz and code 127 at 318.6 MHz at ss, 85 C, 1.71 V (span
2.62, overlap 5.9 %), and code 64 at 760.5 MHz at ff, -40 C, 1.89 V (overlap
4.1 %). A 4.57/0.33 slow diode gave a span of 2.58 and overlaps of 7.0 % (ss)
and 4.4 % (ff).

The ringdiv bench on the extraction of this cell (`signoff sim
signoff/pasquad.toml ringdiv --corner C`, commit 93f588e, one run a corner)
meets every ring row at tt, ss and ff:

| row | tt | ss | ff | bound |
|---|---|---|---|---|
| trim code | 34 | 10 | 65 | |
| code 0, code 127 at the corner (MHz) | 1025.6, 370.5 | 835.0, 318.5 | 1234.1, 438.5 | |
| ring_trim_step (%) | 1.19 | 1.19 | 1.18 | at most 1.5 |
| ring_trim_span | 2.77 | 2.62 | 2.81 | at least 2.5 |
| ring_trim_overlap (%) | 4.4 | 5.9 | 4.1 | at least 1 |
| ring_fast_far (MHz) | 989.4 | 901.9 | 1179.0 | at least 866 |
| ring_lock_low (GHz) | 2.6175 | 2.6700 | 2.6250 | at most 2.93 |
| ring_lock_high (GHz) | 3.3075 | 3.2363 | 3.8738 | at least 3.07 |
| ring_hold_low (GHz) | 2.6647 | 2.7375 | 2.9100 | at most 2.97 |
| ring_hold_high (GHz) | 3.1163 | 3.2138 | 3.6263 | at least 3.03 |
| ring power at lock (mW) | 1.543 | 1.155 | 1.430 | |

The span at ss rose from 2.37 to 2.62. The overlap fell from 6.9 to 13.4 %
(the runs above) to 4.1 to 5.9 %, because the slow half now starts lower. The fast half is
unchanged, so code 0, the step and the power at tt (1.543 mW at code 34,
still over the architecture's 1.5 mW) stay as they were. The ff search again
ends in the slow half (code 65), whose drift to 85 C is now +1.3 % and
+3.2 % (`ringdiv-hold-low-ff-extracted.md`).

`signoff run signoff/ringdiv.toml --only spec` on the same extraction (the
block alone) gives `ring_lock_drawn` 307.5, 228.8 and 367.5 MHz at tt, ss and
ff (at least 70), at codes 31, 7 and 55.
