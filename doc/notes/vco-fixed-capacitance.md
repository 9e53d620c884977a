# VCO: first cut oscillated far above band

The first VCO schematic oscillated at 7.66 GHz on code 0 and 4.52 GHz on code 15
(typical corner, tuning deck with stand-in ring loads). Only the band bank, the
varactor slices and the device parasitics loaded the tank, about 0.22 pF
differential, while 2 nH needs 1.2 pF at the top of the range.

The fix is a fixed differential MIM capacitance, two reversed 0.42 pF plates
between lp and lm (xc1, xc2). Its size was set last, to split the spare range
evenly between the slow corner's top band and the fast corner's bottom band.
