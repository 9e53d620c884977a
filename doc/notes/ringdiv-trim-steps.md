# Ring trim: MIM steps too coarse

The first trim used cap_mim_m3_1 banks on each of the eight ring nodes. The
smallest capacitor that the MIM rules allow (1 um square) is 2.6 fF, four to
eight times the 1.2 % step that the ring's 30-45 fF nodes need, and its edge
term moves it by about 30 % between the low and high capacitor corners. The
step then grew past 1.5 % at the slow corner while the half-span fell below
what the top bit needs at the fast corner, so no sizing met both at every corner.

The six lower bits now switch nfet gate capacitance on each node. The gate sits
on the node and the source and drain sit on the inverted trim bit: a cleared bit
holds the channel at vdd, so no channel can form, and a set bit lets the channel
invert over the upper part of the swing. The step follows the ring's own gate
load over process and temperature, which keeps the step between 1.1 % and 1.3 %
at every corner simulated. Bits 0 and 1 use a 0.42/0.22 unit; bits 2 to 5 use a
0.42/0.73 unit worth four small ones, because the off-state load per unit of step
falls with length. The carries between the two unit types see only the ratio
error of one long unit against four short ones, under 3 % over the corners.
