# Phase margin under 55° with the VCO's measured input

The model bench's code, run at tt under the header and netlist of
`signoff sim signoff/pasquad.toml model --corner tt` (trim 32, band 6), fitted
C3 at 1.21 pF and gave a unity-gain frequency of 2.594 MHz with 54.4° of phase
margin (model fitted to the schematic). `signoff sim signoff/pasquad.toml
model --corner ss` printed 2.548 MHz and 51.6° (C3 1.26 pF), and the ff fit
2.488 MHz and 56.4° (C3 1.19 pF). The specification asks for at least 55° at
every corner.

Cause: the filter was sized for 0.8 pF at vctrl in all, taking the VCO's
control input as 0.55 pF at vmid. The loop settles at 0.74 V on band 6, where
the VCO's input reads 0.96 pF at its DC point, and the filter's MIM adds
0.25 pF. Below the R3 C3 pole C3 adds to C2, so the filter's zero-to-pole
spread 1 + C1/(C2 + C3) falls from 17.7 (0.8 pF) to 14.6 and with it the greatest phase the filter can
give. The dividers' 538 ps delay costs 0.5° and the injection lock's 77 MHz
corner 1.9°, both as planned.

With Icp scaled to put the crossover at 2.5 MHz at tt (0.563 mA) the margin is
54.9° at tt, 52.3° at ss and 56.6° at ff. At tt, halving R3 gives 55.7° at
2.5 MHz, taking the 0.25 pF MIM out of C3 gives 57.2° (0.550 mA for
2.5 MHz), and both together 57.7°. Without the MIM and with that pump
(scale 0.936 on today's Icp) ss gives 2.47 MHz and 54.7°, ff 2.39 MHz and
58.6°, so ss needs a little more than the MIM alone (a smaller C2 or R3 as
well).

Fix: in the filter, not in the model. The filter's C3 MIM is to be removed (the
VCO's own input is then C3) and Icp re-centred for 2.5 MHz. The model reads the
VCO's input at its DC point, about 10 % above its average while oscillating,
so the margin given here is the lower estimate.

Status: `pasquad:spec:phase_margin` stands in `signoff/pending` with the
figures of each corner.

## Fix

The filter's C3 MIM was removed, so C3 is the VCO's own input (0.96 pF at tt
as the model bench reads it), and C2 went from 1.0 to 0.7 pF. With the fitted
values of the first runs the model put the pump scale for 2.5 MHz at 0.913 of
the old Icp, 0.537 mA at tt, which is the pump's current after its own
re-centring (0.536 mA), so the pump was left as it is.

`signoff sim signoff/pasquad.toml model --corner tt,ss,ff` on the changed
filter (model fitted to the schematic): tt 2.520 MHz and 59.7°, ss 2.590 MHz
and 57.5°, lock time 31.1 µs at both. At ff the bench stopped at the filter
fit (`model-filter-fit-ff.md`).
