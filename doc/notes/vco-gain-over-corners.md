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

## What the loop's bandwidth shows of it

Above the filter's zero and below its upper pole the open loop falls as 1/f,
and its unity-gain frequency is about

    fc = Icp R1 Kvco / (2 pi N) . C1 / (C1 + C2 + C3)

so a change in Kvco shows in the bandwidth one for one, and Icp and R1 share
the rest. The model bench's first fits (doc/model.md, model fitted to the
schematic at each corner's own vctrl) give, as ratios to tt:

| corner | Kvco | Icp | R1 | Icp R1 | Icp R1 Kvco | unity gain, model fit |
|---|---|---|---|---|---|---|
| tt | 85.86 MHz/V | 0.588 mA | 11.87 kOhm | 1 | 1 | 2.594 MHz |
| ss | +9.3 % | -19.9 % | +16.7 % | -6.5 % | +2.2 % | -1.8 % |
| ff | -11.4 % | +24.2 % | -16.6 % | +3.5 % | -8.2 % | -4.1 % |

The pump's current follows VDD over a res_high_po of R1's type, so Icp R1
follows the supply (-5 % at 1.71 V, +5 % at 1.89 V). Because the gain rises
at the corner whose supply is low, Icp R1 cancels part of its spread. Of the gain's +9.3 % at ss, the bandwidth keeps
+2.2 % by this arithmetic, and of its -11.4 % at ff it keeps -8.2 %. The
capacitor ratio C1 / (C1 + C2 + C3) moves by under 0.4 %. The fitted model
moves less than the arithmetic (-1.8 % at ss, -4.1 % at ff), because the
crossover sits only 4 to 8 times above the zero (442 kHz at tt, 340 kHz at
ss, 597 kHz at ff), which lifts the loop gain most where the zero is highest.

With the filter's R3 and C3 read from the measured impedance, the model bench
gives 2.496 MHz at tt, 2.570 MHz at ss (+3.0 %) and 2.312 MHz at ff (-7.4 %),
against +2.2 % and -8.2 % by the arithmetic (`signoff sim
signoff/pasquad.toml model`, one corner at a time, model fitted to the
schematic; doc/notes/model-filter-fit-ff.md). The gain's spread is therefore
worth at most about 8 % of bandwidth at a corner, inside 1.9 to 3.1 MHz.
