# Pump: switch devices

The first netlist drew the up switches as pfet_01v8_lvt at L = 0.15 um, and
ngspice stopped with "could not find a valid modelname": the kit's lvt pMOS
starts at L = 0.35 um. A pfet_01v8 switch is no substitute, because its 1.0 to
1.2 V threshold would cut the up path off below vcp of about 0.5 V. The up
switches are lvt at L = 0.35 um, 60 um wide, which drop 40 mV at 0.6 mA in
the linear region and work as cascodes at the low end of the window. Their
gate load (about 0.2 pF each) is the reason the pump has its own switch
drivers.
