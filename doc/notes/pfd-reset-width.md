# PFD: reset pulse width over the corners

The first cut set the reset delay with gates and an RC of res_high_po and
cap_mim_m3_1 behind an ordinary inverter. The pulse at zero phase error spread
1.7x between ss and ff (gate delays move 1.73x, the resistor and MIM together
1.72x), which cannot fit the 150 to 250 ps window at every corner, and the
inverter's pMOS threshold (0.8 V at ss cold, 0.3 V at ff hot with 1.71 V)
added 40 ps at ss cold alone.

Three changes fixed it. The delay's capacitor is an nMOS gate, whose
capacitance barely moves with the corner. The delay node falls, and the
receiving stage trips near the nMOS threshold, with its pMOS switched by the
nand's sharp edge instead of the slow node, so the lower supply of the slow
corner reaches the trip point sooner. The output start path carries two
inverters that stand for gates of the reset path, so that gate delay largely
cancels out of the width. The pulse now spans 173 to 207 ps over tt, ss and
ff, and 173 to 214 ps over the crossings.
