# Quadrature spacing on the extracted ring (attempt 3)

With the ring divider simulated as its extraction, the quadrature bench missed
`quad_error` at 4.24 deg in sample 11 (CI run of 278bae1, at most 4), where
the schematic had given 3.07 deg at worst. The ring's own spacing
(`ring_err_deg`, each node against its pair's other node) read 1.1 to 3.2 deg
against at most 1.7 on the schematic. Every figure in this note is from the
extraction of `layout/ringdiv.py` (`make layout`, capacitance only) with the
other blocks on their schematics, at tt.

## Systematic part

Without mismatch (`signoff sim signoff/pasquad.toml quad --corner tt
--samples 0`, drawing of b972b36) the bench reads 0.76 deg at the sampler pins
and 0.52 deg at the ring. The spacings alternate, so Q and Qb lead I and Ib:

| read at | I→Q | Q→Ib | Ib→Qb | Qb→I |
|---|---|---|---|---|
| ring, each node against its pair's other node | −0.46 | +0.28 | −0.34 | +0.52 |
| sampler pins | −0.56 | +0.62 | −0.76 | +0.70 |

I→Q is the delay of stages 1 and 2 and Q→Ib that of stages 3 and 0, so stage
0 is slower than stage 2. Stage 0 carries the holds (xholdn on ph0, xholdp on
ph180), whose drains and gate overlap load its nodes, and stage 2 carries
neither holds nor dummy loads. The dead-end runs had evened the wiring figures
of the eight nodes to 10.98 to 11.18 fF, but those figures leave the devices'
own capacitance out, so stage 0 stayed about 1 fF a node heavier.

Capacitors added to stage 2's nodes in a scratch copy of the extracted netlist
confirmed it (locked run at the nominal sample's code 29, band 6, 0.792 V):

| added to ph90, ph270 (fF) | worst spacing (deg) | I→Q | Q→Ib | Ib→Qb | Qb→I |
|---|---|---|---|---|---|
| none | 0.76 | −0.56 | +0.62 | −0.76 | +0.70 |
| 0.6, 1.9 | 0.25 | −0.23 | +0.17 | +0.25 | −0.20 |
| 1.2, 3.8 | 1.26 | +0.11 | −0.27 | +1.26 | −1.09 |
| 1.2, 1.2 | 0.11 | +0.09 | −0.03 | −0.11 | +0.06 |

## Mismatch by share

The worst samples were run again with the fets' Vth mismatch kept in one
device group only, as in attempt 2 (`quad-single-ended-buffers.md`): a scratch
copy of the kit's models gives nfet_01v8 and pfet_01v8 a factor on their
mismatch term, and every instance outside the group sets it to 0, so each
instance still draws its own number. Each sample was first run whole with
every factor at 1, which repeats the bench (sample 11: 4.238 deg, as in the
CI run), and its trim code, band and vctrl were then held for the locked run
of each group. The figures are the worst spacing error at the sampler pins
and, in parentheses, `ring_err_deg`. The split is now run by
`benches/quad_share.py` (the quadrature bench's document, "Spacing error by
device group"), which also takes nfet_01v8_lvt's mismatch out of the groups
that leave out the bias and VCO. The rows below kept it in every run.

| kept in | sample 11 (code 26, band 7, 1.088 V) | sample 8 (code 29, band 6, 0.780 V) |
|---|---|---|
| every device | 4.24 (2.94) | 1.92 (2.13) |
| buffers only | 3.49 (0.54) | 3.25 (0.53) |
| ring only | 1.79 (2.96) | 0.61 (2.12) |
| neither (bias, VCO, divider, monitor) | 0.77 (0.54) | 0.75 (0.53) |
| ring main nfets (xna, xnb) | 1.40 (2.97) | 0.53 (1.97) |
| ring main pfets (xpa, xpb) | 1.09 (0.57) | 0.66 (0.61) |
| ring cross pairs | 0.72 (0.85) | |
| ring headers | 1.05 (0.41) | |
| ring trim banks | 0.78 (0.53) | |
| ring dummy loads | 0.75 (0.54) | |
| buffer xn1 | 2.19 (0.54) | |
| buffer stage 2 (xp2, xn2) | 1.83 (0.54) | |
| buffer xp3 to xn5 | 1.10 (0.54) | |
| buffer xpair | 0.75 (0.54) | |
| buffer xp1 | 0.73 (0.54) | |

The "neither" row is the systematic error, so the mismatch of the other
blocks does not count. The miss of sample 11 is its I→Q spacing, −4.24 deg,
which splits into −0.56 systematic, −2.92 from the buffers (xn1 and stage 2)
and −0.72 from the ring.

The ring's grown spacing error is its main nfets. The drawing splits each
2 µm nfet into four 0.5 µm fingers on the pfets' shared poly, and each finger
is its own device in the extraction with its own draw. The kit's nfet_01v8
multiplies its Vth mismatch by factors for narrow and small devices, so four
0.5/0.15 fingers have about 1.97 times the sigma of one 2/0.15 device (3.60
against 1.83 in the factors, from the model card). The pfet_01v8 mismatch term
carries no such factors, so its fingering changes nothing. At the samplers
the ring's share is much smaller than `ring_err_deg` (1.79 against 2.96 deg in
sample 11, 0.61 against 2.12 in sample 8): the main nfets set the nodes'
falling edges, which move the pair's crossing, while the buffers time each
rising edge mostly from their own node's rise.

## Fix

Stage 2's dead-end runs were lengthened to carry stage 0's hold load
(`A_STUB` 8.5 to 13.7 µm and `B_STUB` 8.7 to 15.1 µm in `layout/ringdiv.py`).
ph90 goes from 11.00 to 11.79 fF and ph270 from 10.99 to 11.76 fF, the block
stays 73.09 x 50.41 µm, and `signoff run signoff/ringdiv.toml --only
lock,drc,lvs,pex` passes. A first try at 15.9 and 19.5 µm (1.15 and 1.22 fF)
overshot and widened the block to 76.02 µm.

| drawing | worst spacing, no mismatch (deg) | I→Q | Q→Ib | Ib→Qb | Qb→I | ring (deg) | trim code |
|---|---|---|---|---|---|---|---|
| before | 0.76 | −0.56 | +0.62 | −0.76 | +0.70 | 0.52 | 29 |
| runs 15.9, 19.5 µm | 0.26 | +0.26 | −0.20 | +0.10 | −0.16 | 0.15 | 28 |
| runs 13.7, 15.1 µm (kept) | 0.20 | +0.02 | +0.05 | −0.20 | +0.13 | 0.26 | 28 |

The heavier stage 2 slows the ring by 0.4 to 0.6 % at a given code (code 16
from 838.4 to 833.5 MHz, code 64 from 658.5 to 654.4 MHz, the bench's trim
trials at tt). The ringdiv bench was not run on this drawing.

## Tried and not kept

The main pair in two fingers (finger height 3 µm, so 1 µm nfet fingers) would
bring the nfets' sigma down by a factor of 1.5 by the same model factors. In a
scratch drawing the tile grew to 57.18 µm tall and Magic's LU.2 rule (n
diffusion within 15 µm of a p tap) failed in 26 places, and every ring row
would need its bench again, so the fingers were left for the ring's drawing.

The buffers were swept on their own deck (`benches/phbuf.sp`) with mismatch on
every buffer device, 24 seeds, reading the spread of the I and Ib buffers'
rising edges at the samplers (scratch, schematic buffer, tt). Duty, power and
rise are the deck's without mismatch.

| buffer (W/L µm) | duty (%) | power (mW) | rise (ps) | edge sigma (ps) |
|---|---|---|---|---|
| drawn | 49.78 | 0.600 | 77.1 | 3.51 |
| xpair 1.5/0.3 | 52.80 | 0.608 | 77.2 | 3.58 |
| xpair 2.5/0.3 | 56.34 | 0.616 | 77.2 | 3.86 |
| xpair 0.6/0.3 | 48.35 | 0.596 | 77.1 | 3.50 |
| xp2 2.2/0.25, xn2 3.0/0.25 | 50.92 | 0.617 | 77.3 | 3.81 |
| xp2 2.6/0.15, xn2 3.6/0.15 | 54.22 | 0.618 | 74.8 | 3.42 |
| xn1 0.6/0.4 | 48.27 | 0.604 | 77.2 | 3.84 |
| xn1 1.2/0.2 | 50.69 | 0.597 | 77.1 | 3.50 |
| xn1 1.6/0.15, xp1 0.42/0.15 | 53.74 | 0.593 | 77.1 | 3.54 |
| as above, xp2 1.6/0.15, xn2 1.5/0.15 | 56.53 | 0.593 | 76.1 | 3.41 |
| stage 2 on the partner's first node, a fourth inverter, xp1 1.2/0.2, xn1 0.5/0.16, xpair 0.42/0.3 | 53.30 | 0.623 | 74.3 | 8.54 |

No sizing within the ring node's 0.32 µm² of gate and the 0.6 mW budget
moved the spread by more than 3 %. Each edge is still set by a device that
trips on the ring node's slow rise (about 4 mV/ps), so the buffers were left
as they are.

## Result

The quadrature bench over the 20 fixed seeds at tt on the extraction of the
drawing of be9f59a (`make layout`, then `signoff sim signoff/pasquad.toml quad
--corner tt --out build/x-quad`; 116 CPU minutes, 4.85 to 6.74 a sample) reads
a worst spacing error of 3.65 deg (sample 11, 1.02 to 3.65 deg, mean 2.13) and
a worst duty error of 1.86 % (sample 3). Both rows are met. Sample 11 went
from 4.24 to 3.65 deg and sample 8 from 1.92 to 1.38 deg. The ring's own
spacing (`ring_err_deg`) still reads 0.37 to 2.80 deg, because the main
nfets' fingering is unchanged. The spacings' means are +0.13, +0.28, −0.90 and
+0.49 deg and their sigmas 1.85, 1.63, 1.01 and 1.22 deg (I→Q, Q→Ib, Ib→Qb,
Qb→I). Every sample locked the VCO at 2.9856 to 2.9865 GHz.

The ringdiv bench at ss on the same extraction (`signoff sim
signoff/pasquad.toml ringdiv --corner ss`, 37.8 CPU minutes) keeps every ring
row where it stood. The figures before come from the run recorded in
`signoff/pending` for `ring_trim_span`:

| figure at ss | before | with stage 2 evened | limit |
|---|---|---|---|
| lock (GHz) | 2.666 to 3.225 | 2.655 to 3.221 | at most 2.93, at least 3.07 |
| held code (GHz) | 2.734 to 3.206 | 2.719 to 3.199 | at most 2.97, at least 3.03 |
| code 0 at the far condition (MHz) | 909.1 | 896.2 | at least 866 |
| code 0 and 127 at 85 C, 1.71 V (MHz) | 841.0, 354.8 | 830.2, 350.4 | |
| span | 2.37 | 2.37 | at least 2.5 (missed) |
| largest step (%) | 1.17 | 1.17 | at most 1.5 |
| overlap (%) | 13.4 | 12.8 | at least 1 |

At ff (`signoff sim signoff/pasquad.toml ringdiv --corner ff`, 59.4 CPU
minutes) the held code's low edge moves from 3.0285 to 3.0422 GHz
(`ring_hold_low`, at most 2.97, missed before and after), because the slower
ring trims to code 67 where it took 68. Every other ring row is met there:
lock 2.6175 to 3.84 GHz, held up to 3.735 GHz, span 2.73, step 1.16 %,
overlap 6.5 %, code 0 at the far condition 1172.3 MHz.

The ringdiv bench at tt, the loop and the crossings were not run on this
drawing.

## With the longer slow diode

The ring divider's slow diode was lengthened (5.56/0.35) for the trim span
and the held code at the same time. Its taller control strip and the stage-2
runs together were first run in the CI run of c426a3b, which read 4.02 deg in
sample 8 (at most 4), 3.88 in sample 1 and 3.78 in sample 19, with duty at
most 2.10 %. The row stands in `signoff/pending` with this figure. The shares
of the worst samples above still hold: the buffers' first stage and the
ring's main nfets, both drawn as narrow fingers, carry most of it.
