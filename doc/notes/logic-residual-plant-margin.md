# Residual plant's band margin

On the corner table regenerated from the extracted ring's runs, the logic
case acquisition_slips_once kept band 8 instead of band 7. Its plant put
band 7 at +28 MHz and band 8 at -40 MHz from 3 GHz. That is 258.4 and
252.6 counts in the 256-cycle final window, so the two bands were only one
count apart in the rule's distance. A window opening at one fb_clk phase read
259 and 253, and band 8 won by the rule, as the RTL should.

The residual plant now places band 7's neighbours 24 MHz farther off than
band 7 (two final counts), so the case's premise no longer rests on the
window's phase. The case's checks are unchanged. The logic bench passes 27
of 27, and the strict-compare fault is caught with 15 failures
(`signoff sim signoff/pasquad.toml logic --corner tt`, model).
