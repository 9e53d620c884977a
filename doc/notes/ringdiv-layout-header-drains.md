# Ring divider layout: header drains and bias resistor length

The first redrawn block failed LVS with 45 pfets against the schematic's 41
and four extra nets. The header row is wider than the p row beneath it, and
the top node's li rail ended at the last p source, so the header's rightmost
drain columns reached no rail. Magic split each header into two devices, one
of them with a floating drain.

Fix: the top rail runs to the header's last drain column as well as the last
p source.

With that fixed, LVS compared the bias resistors at 19.68 um against 20 um.
Each resistor is drawn as two legs in series, and each leg's body had been
drawn 0.16 um short on the assumption that the extraction adds that length
per leg. It does not, and LVS merges the legs before it compares the length.

Fix: each leg's body is half the cell's l. Both were found by `make layout`
(the extraction's match) before the first commit of the drawing.
