# Phase buffer

Four identical phase buffers take the ring divider's phase nodes ph0, ph90,
ph180 and ph270 and drive I, Q, Ib and Qb into the four lanes' sampler clock
wire, the quadrature monitor and a tap inverter. Each buffer is four tapered
inverters, so its output is in phase with its ring node, with a tap inverter
on the output that feeds the feedback divider on I and a matched dummy load on
Q, Ib and Qb.

The ring's nodes rise slower than they fall, because each stage's only
pull-up is its header (340 ps against 135 ps 10-90 % at tt). A buffer that
sliced its node alone would be high for about 44.6 % of the period. Instead,
the first stage of each buffer is tied to the first stage of its complement's
buffer (I with Ib, Q with Qb) by an nMOS, xpair, whose gate is the
partner's first-stage node. When ph0 rises slowly, ph180 falls fast at the
same moment, the partner's first node rises fast, and xpair pulls the first
node of I down with it. Each output edge then follows the fast fall of one of
the two nodes of a stage, and those falls are half a period apart, so the
buffers switch at the crossing of their phase and its complement. The cause
and the sizes tried are in `doc/notes/phbuf-duty-at-samplers.md`.

## Ports

| port | direction | function |
|---|---|---|
| in | input | the buffer's ring node (ph0, ph90, ph180 or ph270) |
| out | output | I, Q, Ib or Qb, to the lanes' clock wire and two monitor inputs |
| tap | output | inverted out, to the feedback divider (I) or a matched dummy |
| first | output | the buffer's own first-stage node, to the partner's `partner` |
| partner | input | the complement buffer's first-stage node |
| vdd, vss | supply | 1.8 V |

The top cell ties the pairs as follows.

| buffer | in | first | partner |
|---|---|---|---|
| xbuf_i | ph0 | first_i | first_ib |
| xbuf_ib | ph180 | first_ib | first_i |
| xbuf_q | ph90 | first_q | first_qb |
| xbuf_qb | ph270 | first_qb | first_q |

Each link carries a 2 fF wire estimate (about 20 µm between neighbouring
buffers) in the top cell and in the benches. A buffer whose partner pin is
left open, or tied to a buffer of the other pair, no longer switches at the
crossing.

## Circuit

| device | W/L (µm) | reason |
|---|---|---|
| xp1, xn1 | 0.5/0.15, 0.9/0.27 | first stage; 0.32 µm² of gate on the ring node, which the ring's trim steps rest on, most of it in xn1, whose Vth sets each rising edge (sigma 13 mV) |
| xpair | 0.84/0.3 nMOS | the minimum's W/L at four times its area, for matching (sigma 12 mV); stronger pushes the duty past 50 % |
| xp2, xn2 | 1.3/0.15, 1.8/0.15 | taper step; its low threshold brings the duty back to 50 % with the strong xn1 |
| xp3, xn3 | 11/0.15 (two fingers), 4/0.15 | taper step |
| xp4, xn4 | 28/0.15 (four fingers), 10/0.15 (two fingers) | about 160 fF of wire, samplers and inputs; the pMOS sets the 10-90 % rise |
| xp5, xn5 | 2/0.15, 1/0.15 | tap inverter, 6 µm of divider gate |

The ring's stages 1 and 3 carry a copy of xp1, xn1, xpair, xp2 and xn2 on
each of their nodes (ph225, ph45, ph315, ph135), with the copies' pair tied
across the stage, so every ring node carries the same load.

## Results

Locked at 3.0 GHz with the four buffers, the lanes' loads
(`benches/loads/lanes.spice`), the monitor inputs and the divider, as the
ringdiv bench's budget run builds it. Duty is read at vdd/2 on each of the
four sampler pins over whole cycles (`pasquad.quadrature`), with no mismatch.
Schematic with wire estimates.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| worst duty error at the sampler pins (%) | 0.28 | 1.30 | 0.80 | 1 systematic, 3 with mismatch |
| 10-90 % rise at I's samplers (ps) | 77.5 | 89.9 | 66.9 | at most 80 |
| 90-10 % fall at I's samplers (ps) | 63.6 | 77.5 | 50.6 | at most 80 |
| power, each buffer (mW) | 0.598 | 0.539 | 0.659 | at most 0.6 at tt |

These come from scratch decks of that run at each corner, trim codes 31, 14
and 45, about 0.4 CPU minutes each, with the ring's dummy first stages copied
from the sizes above. The buffer before its sizing for matching gave 0.07 %,
74.9 ps, 63.9 ps and 0.599 mW at tt in the same deck, as the ringdiv bench
did (`doc/notes/quad-single-ended-buffers.md`).

The buffer's own deck (`python -m benches.blocks phbuf --corner C`,
`benches/phbuf.sp`) drives an I and an Ib buffer through 100 ohm from two
complementary trapezoids shaped as the ring's nodes at tt (425 ps rise,
170 ps fall, 44.6 % above vdd/2), each loaded as in the ringdiv bench. Its
duty is set by the trapezoid's shape and is not the figure for the ring.

| figure | tt | ss | ff |
|---|---|---|---|
| duty of the input at vdd/2 (%) | 44.6 | 44.6 | 44.6 |
| duty at the sampler pins (%) | 49.8 | 50.6 | 48.8 |
| 10-90 % rise at the samplers (ps) | 77.1 | 89.7 | 66.4 |
| 90-10 % fall at the samplers (ps) | 63.3 | 77.3 | 50.3 |
| 90-10 % fall of the last stage's gate (ps) | 79.2 | 96.5 | 65.3 |
| power, the I buffer (mW) | 0.600 | 0.541 | 0.659 |
| of it into the wire and samplers (mW) | 0.284 | 0.256 | 0.313 |

At the crossings of supply, temperature and process (`make crossings`,
`doc/crossings.md`, schematic, the same locked run at each crossing's own
trim code), the worst duty error at the sampler pins is 0.09 % (ss, 1.71 V,
-40 °C, R and C high), 0.14 % (ff, 1.71 V, 85 °C, R and C low) and 0.10 %
(ff, 1.89 V, -40 °C, R and C high). The rise at the samplers is 85.5 ps at
the first, and each buffer draws 0.672 mW at the last. At ss, 1.71 V, 85 °C
with R and C low the buffers were not run, because the ring's slowest code
stalls there before the trim search. These runs use the ring as it was before
its resizing for speed at ss, and the buffer before its sizing for matching,
so they are to be run again.

## Threshold deck

`benches/phbuf_threshold.sp` (`python -m benches.phbuf_threshold --corner C`)
drives the I buffer and its Ib partner with the block deck's ring-shaped
ramps and moves the threshold of each first-stage device by +20 and -20 mV in
turn, by altering the device's delvto between transients. It prints each output edge's
delay from each input's crossing and its change in ps per 20 mV. On this cell
(schematic, commit eb09372) the edges follow the slow rises:

| device moved | edge | tt | ss | ff |
|---|---|---|---|---|
| own xn1 | output rise | +5.00 | +5.43 | +4.63 |
| own xp1 | output fall | +4.06 | +5.57 | +2.90 |
| partner's xn1 | output fall | +4.83 | +5.12 | +4.53 |

Every other device moves an edge by at most 2.13 ps (xpair on the fall at ss). The rise is set by xn1 as
ph0 rises at about 4 mV/ps, which is the fault that the pMOS-led first stage
was meant to remove. That stage was built and did not meet the duty on the
ring's edges (`doc/notes/phbuf-first-stage-timing.md`).

## Limits

The rise at ss (89.9 ps) and the power at ff (0.659 mW) miss the buffer's
budgets, as they did before the pair at 86.1 ps and 0.646 mW and before the
sizing for matching at 86.9 ps and 0.661 mW. The sizing's cut second stage
costs 3 ps of the rise at ss, and its duty error at ss (1.30 %) is over the
1 % systematic share. The power is
CV²f of about 248 fF plus the pair's crowbar, and the rise at ss costs about
0.4 ps a µW at tt (`doc/notes/phbuf-edge-and-power.md`). The block deck's
power at tt is 2 µW above the ringdiv run's. Its inputs are linear ramps, not
the ring's edges, and the pair's crowbar depends on how long the first stage
spends between its rails.

The duty here is systematic only. Mismatch in xn1 and xpair moves both the
duty and the spacing, and the quadrature bench's 20 seeds judge both rows
(`doc/quad.md`).
