# VCO: gain moves between corners

Over vmid +- 0.35 V on the band nearest 3 GHz, the gain is 81.8 to 87.3 MHz/V
at typical, 80.0 to 95.6 MHz/V at slow and 74.5 to 80.7 MHz/V at fast
(vco bench, schematic, ring divider stand-in). Each corner holds its own
spread (+-3.2 %, +-8.9 % and +-4.0 %), but against the typical mid value of
84.5 MHz/V the corners reach -12 % and +13 %.

Two causes were found by running the typical process hot and cold. The
accumulation onset of the pfet varactor moves by about -1.5 mV/K, which shifts
the flat region by about 0.1 V at each temperature extreme while the window
(vmid +- 0.35 V) and the slice biases move only with vdd. The tail current
follows VDD/R, so the swing is 0.94 V at slow and 1.34 V at fast; a smaller
swing sharpens each slice's profile and raises the peak gain.

Not fixed. A ladder that tracks the onset (taps above a diode-connected device
fed from the V/R current) was considered; it needs about 0.2 V of headroom
above the top tap, which the slow corner does not have. The loop's budget for
Icp R1 Kvco (+-15 %) still holds, because Icp R1 moves with vdd (-5 % at slow,
+5 % at fast) against the gain's +13 % and -12 %.
