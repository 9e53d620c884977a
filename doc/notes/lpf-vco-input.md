# Loop filter C3 sized for a VCO input four times too small

The filter's C3 of 0.8 pF includes the VCO's control input. The filter was
first drawn with a 0.65 pF MIM, taking the VCO's input as 0.15 pF. The VCO's
input is 0.54-0.87 pF small-signal at its DC point and 0.47-0.78 pF averaged
while oscillating over the pump's window, 0.55 pF at vmid (VCO schematic, typical
corner, band 7). With the first C3 the third pole came down and cost about 5
degrees of phase margin at typical (filter bench with the first-cut gains).

C3's MIM is now 0.25 pF, so the sum is 0.8 pF at vmid. It still moves from about
0.72 to 1.03 pF over the window, because the varactor's own capacitance moves;
the model's phase margin at every corner has to be read with that range.
