# Bias: ib_ring branch

The ring needs a stage current of 20 uA at 27 C that falls gently with
temperature and does not follow the supply by more than about 1 %. The
constant-gm output rose 0.27 %/K and moved 4.5 % from 1.71 V to 1.89 V
(bias bench on scratch headers, tt). Of that, about 2 % is the core itself,
through the channel-length modulation of its L = 2 um devices, and the rest is
the output device as the pin follows vdd. The core also serves ib_ota and
ib_cmp, so it was left as drawn and ib_ring was given its own reference.

A self-biased threshold reference (nMOS over a resistor, with a pMOS mirror
stacked on an nMOS follower) did not start. The kit's pfet_01v8 needs about
1.2 V of gate voltage at 10 uA, so the stack needed more than 1.71 V and the
loop settled with the follower in its linear region at 0.24 uA. The gate-source
voltage is now forced across the resistor by an amplifier and a pMOS pass
device, as the V/R reference does, with the diode biased from the core.

With a plain L = 2 um output the current still moved 1.9 % over the supply
range, all but 0.2 % of it in the output as its drain followed the pin. An
L = 8 um output left 1.05 %. A cascode whose gate comes from a long diode holds
the output's drain near 0.2 V and brought the whole range to 0.45 % at tt, ss
and ff.

After en, the amplifier's 2.2 uA tail had to slew the pass device's gate by
about 1.1 V across the 1.6 pF compensation capacitor. ib_ring took 1.7 us to
reach 90 % at ss, -40 C, beyond the logic's 1.5 us wait after bias_en. A
smaller capacitor (0.8 pF) with a 5 uA tail settled in 0.44 us but undershot
by half the peak after a 0.3 uA step at the resistor's top, so the loop was
left as it was and a kick was added instead: a 10 uA core unit pulls the gate
down until the resistor's top rises, then a small release device turns it off.
ib_ring now settles within 1 % in 0.39 us at ss, -40 C.
