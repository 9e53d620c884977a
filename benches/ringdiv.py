"""The ringdiv sign-off bench: trim by count, lock edges, drift at a held code, trim figures."""

import sys
from concurrent.futures import ThreadPoolExecutor

from pasquad import ringdiv, spice
from pasquad.ringdiv import CODES, NOMINAL_VDD, RingBench
from pasquad.waves import MeasurementError


def far_conditions(corner):
    """The other end of temperature and supply: trimmed hot runs cold, trimmed cold runs hot."""
    cold, hot = (-40.0, round(NOMINAL_VDD * 1.05, 3)), (85.0, round(NOMINAL_VDD * 0.95, 3))
    if corner.temp >= 50:
        return [cold]
    if corner.temp <= 0:
        return [hot]
    return [cold, hot]


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    corner = spice.Corner()
    bench = RingBench(corner)
    near = (corner.temp, corner.vdd)

    code = bench.search(near)
    free = bench.free_running(near, code)
    say("trim_code", code)
    say("trim_residual_pct", 100 * (free / ringdiv.TARGET_HZ - 1))

    with ThreadPoolExecutor(2) as pool:
        frequencies = dict(zip(CODES, pool.map(lambda c: bench.free_running(near, c), CODES)))
    step, span, overlap = ringdiv.trim_figures(frequencies)
    say("trim_fast_mhz", frequencies[0] / 1e6)
    say("trim_slow_mhz", frequencies[127] / 1e6)
    say("trim_step_max_pct", step)
    say("trim_span", span)
    say("trim_overlap_pct", overlap)

    low, high = bench.lock_edges(near, code)
    say("lock_lo_ghz", low / 1e9)
    say("lock_hi_ghz", high / 1e9)
    say("centre_shift_pct", ringdiv.centre_shift(low, high, free))

    ring_power, buffer_power, rise, fall = bench.budget_run(code)
    say("ring_power_mw", ring_power * 1e3)
    say("phbuf_power_mw", buffer_power * 1e3)
    say("sampler_rise_ps", rise * 1e12)
    say("sampler_fall_ps", fall * 1e12)

    far_low, far_high, far_fast, far_slow = [], [], [], []
    for condition in far_conditions(corner):
        low, high = bench.lock_edges(condition, code)
        far_low.append(low)
        far_high.append(high)
        with ThreadPoolExecutor(2) as pool:
            fast, slow = pool.map(lambda c: bench.free_running(condition, c), (0, 127))
        far_fast.append(fast)
        far_slow.append(slow)
        print(f"# far {condition[0]:g} C {condition[1]:g} V: lock {low / 1e9:.4f}-{high / 1e9:.4f} GHz, "
              f"free {bench.free_running(condition, code) / 1e6:.1f} MHz at code {code}", flush=True)
    say("far_lock_lo_ghz", max(far_low) / 1e9)
    say("far_lock_hi_ghz", min(far_high) / 1e9)
    say("far_fast_mhz", min(far_fast) / 1e6)
    say("far_slow_mhz", max(far_slow) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"ringdiv bench failed: {error}", file=sys.stderr)
        sys.exit(1)
