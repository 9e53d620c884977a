# VCO: the bench over its CPU budget

The `vco` bench is allowed 5 CPU minutes a corner. Before any cut it used
19.7 CPU minutes at tt (`signoff sim signoff/pasquad.toml vco --corner tt` on
commit 5a542d8, schematic with the ring divider's extraction). After three
attempts it uses 12.0 to 13.3 CPU minutes a corner, which is still over the
budget.

## Cause

Every reading is a transient at 50 steps a cycle of 3.6 GHz (5.6 ps), and a
16 ns point costs 8 to 10 s of CPU. About 70 % of that is device evaluation
(2217 equations and 3.15 Newton iterations a time point in a typical point with
KLU), mostly in the ring divider's extraction, which holds 340 of the deck's
476 devices. The rows need at least these runs, whatever the bench's order:

| reading | runs | CPU at tt, ba81400 (min) |
|---|---|---|
| vco_low and vco_high: the settled ends, 116 ns each | 2 | 2.40 |
| vco_overlap: both window ends of every band, 16 ns each | 30 short and the 2 settled | 4.97 |
| vco_hold_low and vco_hold_high: band searches at four conditions and a curve for each hold | 10 codes and 12 points | 3.74 |
| the band nearest 3 GHz and its Kvco sweep | 3 codes and 8 points | 1.86 |

The overlap's points and the settled ends alone come to about 7.4 CPU minutes,
so the budget cannot be met with the present deck and step.

## Attempts

| attempt | change | cpu_min at tt | rows at tt, ss and ff |
|---|---|---|---|
| before | 5a542d8 | 19.71 | as the CI run of c426a3b |
| 1 | runs side by side, each point once (the settled ends give their short readings), band searches from a bracket that stop within 16 rounds, only the codes either side of 3 GHz at vmid, `.options klu` | 13.14 | every printed figure equal at tt |
| 2 | each hold curve at 0.7 and 1.1 V, and at 0.3 or 1.5 V only where a target lies beyond them (ba81400) | 13.29 (hold curves 2.10 against 2.63) | every printed figure equal at tt, and the ss and ff rows equal to the CI run of c426a3b to its printed digits |
| 3 | the short points read over 6 to 12 ns or 6 to 14 ns instead of 6 to 16 ns | about 11 (12 ns, estimated) | not taken |

Attempt 1 was run just before its commit (89297e2), in a form that waited for
the settled runs before starting the searches, and printed the same figures as
the committed bench.
Attempt 2's total is no lower than attempt 1's, although its hold curves took
0.5 CPU minutes less, because the same runs took up to a fifth more CPU from
one loaded run to the next (the settled ends 1.98 and 2.40 minutes).

Attempt 3 was read from the stored waves of attempt 1's run at tt, cut at the
earlier stop. With the maximum step fixed, a run's first 16 ns equal those of
a longer run to the last digit, so the cut waves are what the shorter runs
would give. The frequencies rise by up to 0.45 MHz, because the varactor
coupling settles over the window, and the rows move as follows.

| stop (ns) | vco_overlap (MHz) | vco_hold_low (V) | vco_hold_high (V) |
|---|---|---|---|
| 16 | 32.270 | 0.2446 | 1.6659 |
| 14 | 32.247 | 0.2449 | 1.6666 |
| 12 | 32.279 | 0.2452 | 1.6676 |
| 11 | 32.280 | 0.2455 | 1.6680 |

At 12 ns the hold's greatest control voltage moves by 1.7 mV, more than its
1 mV resolution. At 14 ns it moves by 0.7 mV at tt, close to the resolution
with ss and ff unread, for about 1 CPU minute. Neither stop brings the bench near 5 minutes,
so the 16 ns window was kept.

## Fix

None within the budget. The bench's time is set by the number of 16 ns points
that the rows need and by the extracted ring's device count at the fixed step.
Meeting 5 CPU minutes needs a deck about three times faster, or a budget of
about 14 CPU minutes a corner on a loaded machine.

## Merged fingers

The extracted ring's identical parallel fingers are now written once with
their count where the corner has no mismatch (`doc/bench-time.md`). `signoff
sim signoff/pasquad.toml vco --corner tt` on 812c068, beside the model,
ringdiv and loop benches at tt and nothing else, took 10.5
CPU minutes against 14.6 in the CI run of b6a65ce, with every printed figure
the same to its last digit. The budget of 5 is still missed.
