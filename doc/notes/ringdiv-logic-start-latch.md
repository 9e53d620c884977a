# Ring latched after the logic's reset

The logic holds ring_en low through its bias wait and raises it once, with
trim code 64 already on the pins and the VCO off. Started that way, the
extracted ring stayed in its common-mode state (stages 0 and 2 with both
outputs low, 1 and 3 with both high) at ss, 1.71 V, 85 C with R and C low
(the crossing `slow_passives_low`) at codes 0, 1, 2 and 64, and with the top
cell's wires also at the ss corner's own condition (R and C high). Code 127
ran at both. The trim search then counts no edge at its final window and ends
in cal_fail. The ringdiv bench never saw it, because its free-running runs
start from an operating point with en high and a 0.35 ns en-low kick, which
barely moves the header gates.

Cause: while en was low, a 0.42/0.15 pfet (xdisable) lifted ib_ring, and with
it the four header gates, to vdd, so only stage 0 was held apart. After a reset
as long as the logic's, the gates came back through their 19 kohm over 20 to
30 ns. The holds let go of stage 0 while the headers were still weak, and the
eight inverters, an even loop for the common mode, settled in their static
solution before the cross-coupled pairs could pull the stages apart.

Fix: en no longer touches the bias. xdisable is gone, and a third hold, a
2/0.15 nfet on ph315 (xholdn3, the same device as ph0's hold), joins the two
of stage 0. In reset ph0 and ph315 are low and ph180 high, so stages 0, 1 and
2 are differential and stage 3 has both outputs low. Each nfet hold fights only
its stage's header, which is a current source, and ph180's pfet hold agrees
with its own inverter. When en rises, ph0 and ph315 rise on headers that
already carry their current, which is an edge of the ring's own mode.

The hold slows Q to Ib through ph315, which moved the spacing at tt with no
mismatch from 0.23 to 0.39 deg worst (code 22, scratch lock runs, extracted).
Stage 2's dead-end runs were lengthened from 13.7 and 15.1 um to 15.6 and
17.0 um to even it.

## Attempts

All on scratch decks of `pasquad.ringdiv.RingBench` started as the logic does.

| construction | result |
|---|---|
| xdisable removed, holds unchanged (schematic) | latched at the crossing at codes 0, 64 and 127: ph180's pfet hold fights xnb0, whose gate ph315 is high |
| xdisable removed, 2/0.15 nfet holds on ph315 and ph135 (schematic; extraction with the devices added) | ran at every condition and code tried |
| xdisable removed, one 0.42/0.15 nfet hold on ph315 (extraction with the device added, top's wires) | all 112 runs ran (14 conditions, codes 0, 2, 64 and 127, the logic's start and the bench's kick), but in reset ph315 sat at 1.52 V at the crossing, so the start rested on ph180's hold alone; the 2 um hold holds it at 0.13 V |
| xdisable removed, one 2/0.15 nfet hold on ph315 (drawn) | kept |

## Runs on the drawing

The drawn and extracted ring of 95200da, with the top cell's wires, on a
scratch grid of 14 conditions: ss at 85 C, 1.71 V and at -40 C, 1.89 V and
1.71 V and at 85 C, 1.89 V with R and C high, and at 85 C, 1.71 V with R and C
low; tt at 27 C, 1.8 V with R and C high and low, at 85 C, 1.71 V and -40 C,
1.71 V low and at -40 C, 1.89 V high; ff at -40 C, 1.89 V low and high, at
85 C, 1.71 V low and at -40 C, 1.71 V low. Started as the logic does, all 70
runs at codes 0, 1, 2, 64 and 127 ran, the slowest at 309.7 MHz (code 127).

With en high from power-up and no reset (8 of those conditions, codes 0, 64
and 127) the ring still sat in the common-mode state at ff, -40 C, 1.89 V at
all three codes and at ss, -40 C, 1.71 V at codes 64 and 127; the operating
point of code 0 there needed the transient fallback. From that state an
en-low pulse of 0.35 ns or 5 ns started it (ss, -40 C, 1.71 V, code 64, 504
MHz). The logic never runs the ring without its reset.

## Cost at the crossing with passives low

`make crossings` of 95200da trims the ring to code 21 at ss, 1.71 V, 85 C with
R and C low, as before, but that code now runs 0.55 % slower (residual
-0.35 % against +0.20 % in the run of 1bb640f), and the ring no longer divides
by 4 at 3.07 GHz there: it runs at about 755 to 766 MHz and slips. Its lock
reaches only a few per cent above the free-running rate at this crossing, so
the residual's sign decides the row. It stands in `signoff/pending`
(`crossings-ringdiv-lock-high`).
