# VCO: gate voltage of the top varactor slice

With source and drain of every slice on a 0.3 V ladder tap, the top slice's
gate (biased at 0.9 of vdd, with the tank's swing coupled on top) reached about
2.3 V at the fast corner, 1.98 V from its source against the 1.95 V limit.

The two upper slices now tie source and drain to their well (vctrl), so their
gate-source voltage is the gate-well voltage, 1.79 V at most at the fast corner
with vctrl at 0.5 V. The two lower slices tie source and drain to vss: their
gates never fall far enough below it to form a channel, which would add
capacitance at the wrong end of the window, and their gate voltage stays below
1.6 V. The 0.3 V tap and its decoupling capacitor were removed.
