# Pump: dump node recovery after a one-sided pulse

With the dump buffer at 6 uA a branch and a 1 pF dump capacitor, the pulsed
mismatch at the slow corner reached 5.3 % at vcp = 1.3 V, although the held
currents matched within 0.5 %. During a one-sided pulse the idle source keeps
charging the dump node, which moves by Icp times the pulse width over the dump
capacitance (90 mV for 200 ps). The buffer needed more than one reference
period to bring it back, and while the up switches change over, the dump
node's offset draws charge from vcp through the two pMOS switches.

The buffer's branch currents were tripled, three buffers now drive the dump
node in parallel and the dump capacitor is 2 pF. The dump node now recovers
within a period and the pulsed mismatch is within 2 % at every corner.

The pulsed figure is also sensitive to the simulator's step. At a 10 ps
maximum step the charge per pulse scattered by about 1.5 % from one level to
the next, so the bench runs at 5 ps and integrates over quiet windows that
start between pulses.
