# Ring divider layout: shorts from the added hold devices

The resized ring adds three holds (xholdp1 on ph225, xholdp2 on ph270,
xholdn3 on ph315), so the drawing got a hold slot beside each node of every
tile, filled where the cell has a device. A scratch copy of the cell with the
three devices gave three faults in turn, each found by `make layout`.

| fault | cause | fix |
|---|---|---|
| ph0 and ph270 shorted to the substrate | the pfet hold in the a slot lay outside the core's nwell, which began at the a inverter | the core's nwell covers the a slot |
| ph270 shorted to vdd | the b hold's supply contact sat 0.35 um above the bottom of its diffusion, which for a 0.84 um device is on the b node's metal 1 track | the supply contact sits at the top of the hold's diffusion and the b track 0.2 um above the bottom of the narrowest p finger, which must be at least 0.72 um |
| ph90 to ph315 and ph0 to ph225 | the a hops cross the vertical channel on metal 2 at the a track's level, right over the target tile's via from its a slot to the a track | the slot's drain joins the a inverter's drain on metal 1 inside the tile, with no via at the a track's level |

With the three fixes the scratch cell matches, DRC is clean in Magic and the
committed cell, which has not got the three devices yet, still matches.
