# Quadrature bench: the VCO at the edge of its acceptance

Over the 20 fixed seeds every sample locked the VCO at 2.9856 to 2.9865 GHz,
while the bench accepted 15 MHz around 3.0 GHz. A sample was 0.6 to 1.5 MHz
from failing the bench, and the ring's spacing was read with its injection
0.47 % below 3.0 GHz.

## Cause

vctrl was interpolated between two trials that ran 12 ns and were read from
5 ns, and the locked run is read from 44 ns. The VCO does not hold its
frequency between those times. The tank was kicked by presets of 1.2 and 0.8 V
on lp and lm, so the operating point charged the coupling capacitors of the
varactor gates (xc31 to xc38 in the VCO) for a tank mean of 1.0 V. Running, the
tank sits near ct, about 0.64 V at tt. The gates therefore start displaced and
settle through their 40 kohm resistors (xr31 to xr38) over about 100 ns, and
the frequency falls with them. The trials read the first cycles and the locked
run read the middle of the fall, about 2 MHz within its own window.

Sample 1's trial deck (band 6 at 0.75 V, ring free at code 64, 5.6 ps steps),
run again for 60 and 120 ns as scratch runs, gives the VCO frequency by window:

| kick on lp, lm (V) | 5 to 12 ns (GHz) | 20 to 30 ns | 44 to 56.7 ns | 100 to 120 ns |
|---|---|---|---|---|
| 1.2, 0.8 (before) | 2.99294 | 2.98453 | 2.97739 | 2.97233 |
| 0.97, 0.57, around ct's operating point | 2.98368 | 2.97791 | 2.97454 | |
| 0.84, 0.44, around ct running (kept) | 2.97834 | 2.97414 | 2.97285 | |

A second, smaller part is numerical. At a fixed step h the trapezoidal rule
keeps the share atan(x)/x of a tank's frequency, with x = pi f h. Sample 1's
locked run read 2.98603, 2.98494 and 2.98365 GHz at 2, 4 and 5.6 ps, where
that share predicts differences of 1.07 and 2.39 MHz against 2 ps (1.09 and
2.38 measured). The trials at 5.6 ps read 2.7 MHz below the tank's own
frequency.

## Fix

- The tank is kicked around its running common mode (0.84 and 0.44 V), and from
  28 ns the VCO stays within about 1 MHz of its frequency in the locked run's
  window.
- The chosen band's two trials at vmid ± 0.15 V run 30 ns and are read from
  20 ns. They aim at 3.0 GHz scaled by the trapezoidal share at their 5.6 ps
  against the locked run's 4 ps, so that the locked run reads 3.0 GHz.
- The locked run's own frequency must lie within 3 MHz of 3.0 GHz. Otherwise
  vctrl is moved once along the slope of the two trials and the locked run is
  repeated. A sample still outside 3 MHz fails the bench.

Sample 1 then locks at 2.99815 GHz from its first locked run (vctrl 1.0348 V
against 0.8312 V before), 1.85 MHz below the target. Its worst spacing moves
from 3.88 to 3.90 deg because the ring is no longer injected 0.47 % low
(`doc/quad.md`).
