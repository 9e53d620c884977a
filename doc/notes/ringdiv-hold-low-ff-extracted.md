# Ring divider: the held code's low edge at ff on the extraction

On the extracted ring (49 um headers) the ringdiv bench at ff trimmed the
ring at -40 C, 1.89 V to code 68, in the slow half, at 749.7 MHz. Held at
the other temperature, that code ran free at 795.8 MHz (85 C, 1.71 V) and
813.0 MHz (85 C, 1.89 V), 6.1 % and 8.4 % faster. The lowest injection still
divided by 4 there was 3.0285 GHz, so `ring_hold_low` (at most 2.97) is
missed at ff (`signoff sim signoff/pasquad.toml ringdiv --corner ff`, run
before the CI run on the redrawn ring). The other ring rows at ff were met
there (lock 2.6175 to 3.8288 GHz, span 2.74, step 1.17 %, overlap 6.9 %).

On the schematic with the wire targets the same search at ff ended at code 53,
in the fast half, whose drift to 85 C was -0.6 % and +2.3 %
(`doc/ringdiv.md`, drift table). The extraction moves the trim into the
slow half at ff, where the top bit's diode carries part of ib_ring and the
headers run at about half their current. That is where the drift grows, but
the share of the headers' bias point and of the slow diode's own temperature
slope was not separated.

Not fixed. The next runs are the free-running frequency of codes 60 and 68
at ff over temperature on the extraction, with the top bit's diode sized for
a drift equal to the fast half's, which also moves the overlap at ff.
