# Ring hold at the same supply

The hold rows first held the trimmed code only at the far extreme, which pairs
-40 C with 1.89 V and 85 C with 1.71 V. On this ring the supply moves the
frequency the same way as temperature does at a fixed supply, so the two partly
cancel there. The ringdiv bench now also holds the code at the other
temperature extreme with the corner's own supply (both extremes at typical),
and the hold rows read the worse of all of them.

Ringdiv bench, schematic, current sizing (code found at the corner):

| corner | code | hold condition | free-running at the code (MHz) | lock (GHz) |
|---|---|---|---|---|
| tt | 32 | -40 C, 1.89 V | 711.7 | 2.6025 to 3.3900 |
| tt | 32 | 85 C, 1.71 V | 760.1 | 2.7825 to 3.2775 |
| tt | 32 | -40 C, 1.80 V | 652.0 | 2.3363 to 3.1350 |
| tt | 32 | 85 C, 1.80 V | 813.8 | 3.0112 to 3.5118 |
| ss | 15 | -40 C, 1.89 V | 690.8 | 2.4975 to 3.4013 |
| ss | 15 | -40 C, 1.71 V | 559.8 | 1.9228 to 2.8072 |
| ff | 49 | 85 C, 1.71 V | 786.2 | 2.9025 to 3.3487 |
| ff | 49 | 85 C, 1.89 V | 884.1 | 3.3199 to 3.7708 |

At a fixed supply the held code runs 26 % slower at -40 C than at 85 C (ss),
and raising the supply from 1.71 V to 1.89 V makes it about 24 % faster. The
far extreme hides most of the temperature drift, and the same-supply holds miss
ring_hold_high at ss and ring_hold_low at tt and ff.

Cause: the header's current follows ib_ring, which rises with temperature, and
the fully-on pull-ups that counter it are too small to cancel it at a fixed
supply. They follow the supply instead. Making them larger (attempt 1 in
`ringdiv-wire-estimates.md`) cut the same-supply drift at ss to -8.6 % but
raised the far drift to +15 %. With a supply sensitivity near 24 %, no split of
the current between header and fully-on path keeps both holds inside a lock
range of about 9 % either side of the centre. A fix needs a stage current that
follows neither temperature nor supply, or a wider lock range. Not found yet.
