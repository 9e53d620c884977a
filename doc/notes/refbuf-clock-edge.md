# Reference buffer: edge of the logic clock at the slow corner

The first cut drove ref_clk from an inverter of 3 um / 1.5 um. Into 20 fF of
clock load its 10-90 % rise time was 115 ps at the slow corner and 122 ps at
ss cold, over the 100 ps limit. The logic output inverter is now 6 um / 3 um,
the pfd output 4 um / 2 um and the input inverter 3 um / 1.5 um. The slowest
edge is now 70 ps (ss cold).
