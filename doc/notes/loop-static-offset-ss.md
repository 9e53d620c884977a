# Loop: static phase offset at ss follows the settled vctrl

The loop bench's settling run gave a static phase offset of -27.6 ps at ss
(budget 15 ps), while the PFD bench, with vcp held at vdd/2, gives -8.1 ps
there (doc/notes/pfd-static-offset.md). A negative offset is fb early.

## Runs

A scratch copy of the settling deck was run at ss (schematic reference
buffer, bias, PFD, pump and filter, the behavioural VCO and divider of
benches/behavioural). The VCO model was set to 3.0 GHz at the chosen vctrl
with 80 MHz/V, so the loop settles at that vctrl whatever the corner's tuning
curve. The loop's static offset does not depend on the gain. The run starts
20 ps from lock with the filter preset at that vctrl. The offset is the mean
of the last 20 reference cycles, as in the bench.

| settled vctrl (V) | largest step (ps) | length (us) | static offset (ps) |
|---|---|---|---|
| 0.600 | 50 | 3.2 | -9.0 |
| 0.855 | 50 | 1.6 | -7.7, still moving by -0.5 ps in 100 ns |
| 0.855 | 10 | 1.6 | -11.2, still moving by -0.5 ps in 100 ns |
| 0.926 | 50 | 3.2 | -14.7 |
| 1.050 | 50 | 3.2 | -28.3 (-28.1 at 2.4 us) |
| 1.050 | 20 | 2.4 | -23.5 |
| 1.050 | 10 | 2.4 | -22.2 |
| 1.200 | 50 | 3.2 | -34.1 |

The PFD bench at ss with its vcp source moved from vdd/2 to 1.05 V gives
-9.8 ps (-8.1 ps at 0.855 V), with 203.5 ps up and down pulses on either side.

## Cause

The extra offset grows with the settled vctrl, from about 1 ps at 0.6 V to
26 ps at 1.2 V, and the settling run's -27.6 ps is what this deck gives at
about 1.05 V. The bench does not keep its settled vctrl at ss, and the model
bench settles there at 0.926 V (band 3), so the band the loop bench's search
leaves at ss decides most of the figure. Holding vcp at 1.05 V moves the PFD
bench by only 1.7 ps, so the pump's DC up and down mismatch and its idle
current at that vcp are not the cause. What the held bench leaves out is the
filter's ripple: in the loop vcp moves during each pulse, and at ss, 1.71 V,
the up source's pfet has about 0.6 V left above 1.05 V, so its current falls
while vcp rises during the pulse and the loop settles with fb early to make up
the charge. A copy of the PFD bench at ss with the filter in place of the held
source (filter preset at the vctrl, charge still read through a 0 V source)
confirms it: -15.2 ps at 0.855 V and -24.5 ps at 1.05 V, against -8.1 ps and
-9.8 ps held. The ripple alone costs 7 ps at mid-supply and 15 ps at 1.05 V.
The sweep's own net charge also moves the filter over its 17 cycles, and
these figures include that.

The settling run's 50 ps largest step adds to the offset too. At 1.05 V and
2.4 us it reads -28.1 ps against -23.5 ps with a 20 ps step and -22.2 ps with
a 10 ps step, so about 6 ps of the figure is the step. At 0.855 V the 50 ps
step read 3.5 ps less than the 10 ps step, but neither run had settled.

At 1.05 V the -27.6 ps of the settling run is thus about 8 ps of PFD and pump
(the PFD bench), about 6 ps of time step and about 14 ps that grows with the
settled vctrl.

## Status

Not fixed, because neither cause has a small fix. The first needs headroom for
the pump's up source at ss, a change to the pump, or a band search that leaves
the loop lower in the window. The second needs the settling run's largest step
cut to 10 ps, which made this deck 3.8 times slower (152 s against 40 s a
simulated us on one thread). With the 50 ps step the 15 ps budget holds at ss
only where the loop settles at or below about 0.93 V.
