# Phase-frequency detector

The PFD is a tri-state detector with reset. Each of ref and fb clocks a
dynamic flip-flop with its data tied high: a rising edge pulls the flop's
state node y low, and up (for ref) or dn (for fb) goes high. When both flops
are set, a nand starts the reset, and after the reset delay both outputs end
in the same gate delay. The pulse that both outputs carry at zero phase error
is therefore as long as the reset path, and the pump is never left without a
pulse however small the phase error: there is no dead zone.

Each output is formed in the gate before its last inverter, so that a pulse
ends at the same time whatever its age: up = not nand(not y, not rst), the
nand's inputs taken through inverters, and upb = not nor(y, rst), the nor's
inputs taken through pass gates that match those inverters' delay. dn and dnb
are formed alike from the fb flop.

The reset nand reads its own copy of each flop's state, so that its kickback
lands on no output path, and its nMOS stacks are doubled in swapped order so
that ref and fb load it alike.

A weak cross-coupled inverter pair across each output pair (up with upb, dn
with dnb) pulls the complements towards each other's edges. The pump steers
its up source with upb and its down source with dn, so a skew between an
output and its complement becomes net charge in lock, and with it static phase
offset.

## Reset delay

The reset delay is a res_high_po of 12 kOhm onto the 4 fF gate of an nMOS.
When the nand falls, this node falls through the resistor, and a ratioed
stage turns the reset on once the node drops to about the nMOS threshold. Its
pMOS is switched by the nand itself, not by the slow node, because the pMOS
threshold moves by 0.5 V between the slow cold and the fast hot corners. The
nMOS gate capacitor has no corner of its own, and the lower supply of the slow
corner reaches the trip point sooner, so the delay moves less than the
resistor.

The output start path carries two inverters that stand for gates of the reset
path, so that most of the gate delay cancels out of the pulse width and the
resistor sets it. An nMOS on the ratioed stage ends the reset as soon as the
nand sees a flop cleared.

## Ports

| port | direction | function |
|---|---|---|
| ref | input | reference, rising edges, from the reference buffer |
| fb | input | feedback, rising edges, from the feedback divider |
| up, upb | output | complementary: up high while ref leads; to the pump |
| dn, dnb | output | complementary: dn high while fb leads; to the pump |
| vdd, vss | supply | 1.8 V |

## Circuit

| part | devices | reason |
|---|---|---|
| flop | 0.84 to 1.26 um, L 0.15 um | y falls 30 ps after the edge at tt |
| start path | two inverters, 0.84 / 0.42 um | stand for reset-path gates |
| output gates | nand 3 / 3 um, nor 8 / 1.5 um | form the pulse; edges matched to 3 ps at tt |
| output inverters | 4 / 2 um | 15 fF of pump input and wire in 40 ps |
| skew keeper | 1.26 / 0.63 um cross-coupled pair on each output pair | a third of the output inverters |
| reset nand | 0.84 um pMOS, 1 um nMOS, stacks doubled | small beside the 12 kOhm resistor |
| reset delay | res_high_po 0.35 x 12.7 um, nMOS gate 1 x 0.5 um | 190 ps pulse at tt |
| ratioed stage | pMOS 2 um on the nand, nMOS 4 um on the delay node, nMOS 1 um on the nand | trips near the nMOS threshold; releases at once |
| reset driver | 1.26 / 0.63 um, then 6 / 3 um | 14 um of gate in the two flops, sharp edges |

## Results

Schematic, benches/pfd.sp, with the cells bias, refbuf, pfd and cp. ref
comes through the reference buffer from a 0 to vdd trapezoid with 200 ps
edges behind 50 Ohm and 0.5 pF of pad. fb comes through a second reference
buffer from the same source, running 4 ps a cycle slower, so both inputs see
the same edge and the phase error at the PFD's pins steps from -32 ps to
+32 ps over 17 cycles. The outputs drive the pump cell (enabled, force low)
and its bias, with 3 fF of wire each, and vcp is held at vdd/2.

Each cycle's phase error is measured at the pins, with the up width less the
dn width at 50 % of vdd. Gain and offset are the least-squares line through
the 17 points, and linearity the largest distance of a point from it. Width,
overlap and skew are from the cycle at zero phase error; skew is the largest
of the four delays between an output's edge and its complement's. reset is
the width of the internal reset signal, which stays high until both flops
have cleared. Power is the cell's own supply pin over one cycle. The static
offset is the phase error at the pins at which the pump's net charge a cycle
is zero, from the least-squares line through the 17 cycles' charges; it is
negative when fb must lead ref in lock. The bench also prints each of the four
skews with its sign (on: the complement's edge after the output's rising edge;
off: after its falling edge).

| corner | up / dn width ps | overlap ps | skew on / off ps | gain | offset ps | linearity ps | static offset ps | reset ps | power uW |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 191 / 191 | 191 | -4.0 / 5.1 | 1.012 | -0.01 | 0.10 | -4.8 | 365 | 119 |
| ss, 1.71 V, 85 C | 203 / 203 | 203 | 2.6 / 3.9 | 1.035 | -0.05 | 0.07 | -8.1 | 485 | 107 |
| ff, 1.89 V, -40 C | 173 / 173 | 173 | -10.2 / 2.9 | 1.006 | 0.00 | 0.20 | -1.5 | 287 | 130 |

Skews are given for the up pair; the dn pair's are within 0.05 ps of them.
The pulse at zero phase error, which the reset delay sets, stays within 150 to
250 ps, the gain is linear to within 0.2 ps from -32 to +32 ps with no step at
zero, and the power is within the 0.2 mW budget. The static offset is within
the 15 ps budget at each corner.

Before the skew keeper the same bench gave the following (the static offset
was added to the bench with the keeper and run on the earlier cell at each
corner):

| corner | skew on / off ps | gain | static offset ps | power uW |
|---|---|---|---|---|
| tt, 1.80 V, 27 C | -2.4 / 3.2 | 1.009 | -4.7 | 111 |
| ss, 1.71 V, 85 C | 6.5 / 2.1 | 1.021 | -9.4 | 100 |
| ff, 1.89 V, -40 C | -10.9 / -0.9 | 1.003 | 2.8 | 121 |

The keeper narrows the static offset's spread over the corners from 12.2 ps
to 6.6 ps, and its largest magnitude from 9.4 ps to 8.1 ps. It does not reduce
the skew at tt. The offset follows about -4.3 ps - 0.6 (on skew + off skew)
over these runs; the constant part is the pump's own (its bench gives 1.9 to
3.2 ps of net up charge at ss with ideally complementary drive).

The crossings were run once outside CI on the cell before the keeper, and
have not been rerun:

| corner | up / dn width ps | overlap ps | skew ps | gain | offset ps | linearity ps | reset ps | power uW |
|---|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C | 173 / 173 | 173 | 20.9 | 1.045 | -0.03 | 0.09 | 484 | 93 |
| ff, 1.71 V, 85 C | 199 / 199 | 199 | 1.5 | 1.007 | 0.00 | 0.15 | 342 | 105 |
| ss, 1.71 V, 85 C, passives low | 176 / 176 | 176 | 8.1 | 1.059 | -0.01 | 0.15 | 486 | 97 |
| ff, 1.89 V, -40 C, passives high | 214 / 214 | 214 | 10.9 | 1.001 | 0.00 | 0.18 | 285 | 125 |

The gain is above 1 where the later pulse has least time to settle: the pump's
small-signal gain near lock is that much higher (1.06 at ss with low passives).
The internal reset lasts 285 to 486 ps, because it is held until the flops
have cleared; the pulse that the pump sees is the width in the table. The
skew of the pairs is largest at ss cold (21 ps), where the pMOS-led path to up
is slowest.
