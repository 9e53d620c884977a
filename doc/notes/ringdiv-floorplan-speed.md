# Ring divider too slow with the floorplan's wiring

The earlier wire estimates (6 fF on each phase node) came from a 14 x 24 um
floorplan that could not hold the cell's resistors and transistors, and the
ringdiv bench left out the 3 fF that the top puts on each of the ring's output
pins. The floorplan was redone from real footprints (`doc/ringdiv.md`,
Floorplan): every phase node now sees 10 fF in all, 7 fF inside the cell
plus the top's 3 fF on ph0, ph90, ph180 and ph270, and 10 fF inside the cell
on the four inner nodes, whose dummy loads sit at the same distance as the
real phase buffers.

Cause: with 10 fF the header-only ring of the last sizing ran code 0 at
745 MHz at ss, -40 C, 1.71 V with R and C high (792.7 MHz with the old 6 fF
and the top's 3 fF, 709 MHz with 12 fF), against at least 866 MHz, and at
844 MHz at the far extreme of ss (-40 C, 1.89 V). The speed is lost where the
pfets' threshold is highest and the supply lowest.

## Sizing runs

Scratch runs on the ringdiv bench's free-running deck (schematic, the cell with
10 fF on each phase node and the bench's 3 fF, one 28 ns run a point). Code 0
at ss, -40 C, 1.71 V (slow-cold), ring power of code 0 free-running at tt
(close to the power at lock, since the stage current is set by the header),
and the top bit's frequency ratio (code 0 over code 64) at ss and ff:

| variant | slow-cold (MHz) | tt power (mW) | top bit ss, ff | note |
|---|---|---|---|---|
| last sizing | 745 | 1.35 | | |
| ring diode 0.8 um (header ratio 25) | latched | | | common-mode state at slow-cold |
| main nfets 1.5 um, cross pair 0.25 | 733 | 1.24 | 1.32, 1.64 | best speed per power of the small changes |
| the same, header 34 um on the 1 um diode | 852 | 1.46 | 1.14, 1.35 | header no longer limits: the top bit loses its range |
| the same, header split 22 + 14 um, 14 um switched by trim6 | 856 | 1.48 | 1.12, 1.21 | the pfets, not the header, set the speed |
| diode 2 um, header 40 um, main pfets 6 um | 890 | 1.60 | 1.38, 1.62 | header kept in saturation by a low overdrive |
| diode 2.5, header 46, pfets 6, nfets 1.75 | 867 | 1.52 | 1.36, 1.57 | ss span 2.35 |
| the same, bank 1.1x, header 48, slow diode 1.2x | 853 | 1.54 | 1.48, 1.74 | ff overlap 1.0 % |
| the same, header 52, slow diode 1.15x | latched | 1.60 | | common-mode state at slow-cold |
| cross nfets 0.7 um against the latch | 798 | 1.56 | | too slow |
| diode 2.5, header 50, nfets 2, cross nfet 0.5, bank 1.1x, slow diode 1.1x | 886 | 1.64 | 1.46, 1.73 | kept, slow diode then 1.05x |

Three things limited the search. The top bit cuts the header's current, so it
only moves the frequency while the header limits the stage; a larger header
gives speed cheaply but takes the top bit's range away, most at ss. A header
kept in saturation (a wider diode for a lower overdrive, stronger main pfets)
keeps the top bit's ratio nearly equal at ss and ff, which the trim's span at
ss and overlap at ff both need. And a strong pull-up against weak cross nfets
lets the ring settle in its common-mode state at slow-cold (both outputs of
alternate stages high), which three of the sizings did from the bench's reset.

Fix: the kept sizing (`cells/ringdiv.spice`) reaches about 880 MHz at
slow-cold (scratch run on the final cell), and 953 MHz at the far extreme of ss
on the ringdiv bench, with the trim's span and overlap met at ss and ff. Two
further repairs came out of the bench runs. Stage 2 is now held in reset as
well, against the common-mode latch (`ringdiv-common-mode-latch.md`). And the
bank's bit 2, made 8 % narrow for a 1.54 % carry from code 67 to 68 at ss,
moved the carries into bits 3 and 5 to 1.76 % (ss) and 1.80 % (ff), so bit 2
went back to full width and bits 0 and 1 were made 5 % wider instead; the long
units weigh more in the slow half than the short ones. The bench's figures are
in `doc/ringdiv.md`.

## Not met

The ring draws about 1.63 mW at tt with code 0 free-running (scratch), over
its 1.5 mW budget. Every sizing that reached 866 MHz at slow-cold with the
trim's rows met drew 1.52 mW or more. With 12 fF on each phase node
(DR-24's 80 um routes) the kept sizing would run about 5 % slower, near
840 MHz at slow-cold, so the margin for the drawn ring's wiring asked for is
not there within the power budget. The common-mode latch is avoided by the
reset's start in these runs, not by construction.

The first drawing of this sizing (layout work, Magic extraction, C only, a
72 x 87.5 um block) put 18 to 23 fF on each phase node, about 20 fF on each
header top and 12 fF on each header gate, about twice this floorplan's
estimates. With those figures in place of the estimates the ring ran code 0
at 699 MHz at slow-cold and 763 MHz at the far extreme of ss, drawing 1.60 mW at
tt (scratch runs, schematic). ring_fast_far will not be met on that drawing
without a faster ring, which would cost about a quarter more power, or a
tighter drawing.
