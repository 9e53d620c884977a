# Phase buffer: rising edge at ss and power at ff

The ringdiv bench (schematic) gives a 10-90 % rise at the samplers of 86.1 ps
at ss against the 80 ps budget, and 0.646 mW a buffer at ff against the 0.6 mW
set at tt. The buffer's own deck (`python -m benches.blocks phbuf --corner C`,
schematic) drives one buffer from a 750 MHz trapezoid into I's clock wire, its
four samplers, two monitor inputs and the divider's input, as the ringdiv
bench loads it. It reproduces the bench within 0.3 ps and 1 uW:

| figure | tt | ss | ff |
|---|---|---|---|
| 10-90 % rise at the samplers (ps) | 73.9 | 86.0 | 63.3 |
| 90-10 % fall at the samplers (ps) | 63.2 | 77.1 | 50.1 |
| 10-90 % rise at the buffer's output (ps) | 70.0 | 82.6 | 58.4 |
| 90-10 % fall of the last stage's gate (ps) | 52.8 | 66.3 | 40.5 |
| power (mW) | 0.590 | 0.535 | 0.644 |
| of it into the wire and samplers (mW) | 0.287 | 0.258 | 0.316 |
| switched capacitance, P / (vdd^2 f) (fF) | 243 | 244 | 240 |

## Edge at ss

The rise is set by the output pfet (xp4, 28 um) against about 160 fF: the
wire and samplers (118 fF), the monitor and divider inputs and its own drains.
The wire adds only 3.4 ps between the buffer's output and the samplers at
every corner, because its 125 ohm is small against the pfet's on-resistance.
The wire and sampler loads are ideal R and C and fixed gate sizes, so the
corner's high R and C do not reach them. The slow pfet at 85 C and 1.71 V
slows xp4 itself and its gate drive (the fall of mid3 grows from 52.8 to
66.3 ps), which together add 12 ps to the rise. The input's edge does not
matter: 50 ps and 200 ps ramps move the rise at ss by under 0.1 ps.

## Power at ff

The buffer's power is CV^2f of a fixed 240 to 244 fF at every corner. Crowbar
current is negligible: the output pfet conducts 2 fC a cycle while the output
falls, against 283 fC while it rises (tt, a copy of the deck with the output
devices' currents saved). The rise from 0.590 mW at tt to
0.644 mW at ff is the supply's (1.89 / 1.80)^2 = 1.10, less the slightly
smaller switched capacitance. A buffer that keeps 0.6 mW at 1.89 V must switch
at most 224 fF, so it must draw no more than 0.544 mW at tt. The wire and
samplers alone take 0.287 mW at tt, about half of the power.

## Resizing

A sweep of the last two stages (xp3 10 to 12 um, xn3 4 to 5 um, xp4 29 to
32 um, xn4 9 to 10 um, 108 sizings as scratch copies of the cell, the same
deck at tt, ss and ff) found no
sizing that meets 80 ps at ss with at most 0.6 mW at tt. The first two stages
were left alone because the ring's stages 1 and 3 carry copies of them.

| sizing (xp3, xn3, xp4, xn4 um) | rise at ss (ps) | fall at ss (ps) | power at tt (mW) | power at ff (mW) |
|---|---|---|---|---|
| 11, 4, 28, 10 (drawn) | 86.0 | 77.1 | 0.590 | 0.644 |
| 11, 4, 30, 10 | 82.8 | 77.7 | 0.598 | 0.653 |
| 11, 5, 28, 10 | 83.9 | 77.4 | 0.596 | 0.651 |
| 11, 4, 30, 9 | 82.3 | 83.6 | 0.592 | 0.646 |
| 10, 4.5, 31, 10 | 79.9 | 79.2 | 0.601 | 0.656 |
| 10, 5, 32, 10 | 77.6 | 79.6 | 0.608 | 0.663 |

The rise at ss costs about 0.4 ps a uW at tt, and the fall at ss has only
2.9 ps of margin, so the pfet cannot be widened at the nfet's expense. Meeting
80 ps at ss needs at least 0.601 mW at tt with no margin left on either edge,
and every such sizing raises the power at ff.

Not changed. The trade-off is the plan's to settle: either the rise budget is
read at tt (73.9 ps) and the power budget at tt (0.590 mW), which the drawn
buffer meets, or the buffer's power budget grows to about 0.61 mW at tt for
77.6 ps at ss. A shorter clock wire or fewer samplers a phase would lower both
figures, and the load is outside the buffer.

## After the duty repair

The buffers now switch at their pair's crossing through a minimum nMOS between
the first stages of I and Ib (and of Q and Qb), whose crowbar costs about
17 µW at tt. The second stage was cut and the first lengthened to keep
0.6 mW at tt, and the rise at ss and the power at ff move to 86.9 ps and
0.661 mW
(`doc/notes/phbuf-duty-at-samplers.md`, `doc/phbuf.md`). The tables above are
for the buffer before that change.
