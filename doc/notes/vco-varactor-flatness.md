# VCO: gain ripple with 0.3 V slice spacing

Four equal varactor slices biased 0.3 V apart gave a gain of 69 to 84 MHz/V
over vmid +- 0.35 V at typical (band 6), a spread of +-9.6 % against the
budget of +-4 %. Each slice was simulated alone: at the bench's swing its
gain profile is about 0.9 V wide (the gate swings about 0.5 V peak), so four
slices 0.3 V apart add up to a single hump rather than a plateau. Weighting the
outer slices cannot flatten such a hump, because the window's edge gains as
much from the outer slices as the centre does.

The slice biases were spread to 0.21, 0.45, 0.68 and 0.92 of vdd (0.42 V apart
at typical) and the outer slices made 1.5 times the inner ones, with their
coupling capacitors scaled alike. The spread at typical is now +-3.2 % (81.8 to
87.3 MHz/V on band 7).
