"""Quadrature spacing and duty at the samplers, before any trim, for the sample that signoff set."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

from pasquad import quad, spice
from pasquad.waves import MeasurementError


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    corner = spice.Corner()
    bench = quad.QuadBench(corner)

    # the VCO's setting goes beside the trim search, whose trials wait for each other
    with ThreadPoolExecutor(1) as pool:
        setting = pool.submit(bench.setting, quad.BANDS.get(corner.name))
        code = bench.trim(quad.TRIM_CODES.get(corner.name, quad.TRIM_START))
        band, vctrl, slope, trials = setting.result()
    say("trim_code", code)
    say("ring_free_mhz", bench.free_running(code) / 1e6)
    print(f"# trim runs: {len(bench.free)}, codes {sorted(bench.free)}", flush=True)
    say("band", band)
    print("# vco trials: " + ", ".join(f"band {b} at {v:.3f} V {f / 1e9:.4f} GHz"
                                       for (b, v), f in sorted(trials.items())), flush=True)

    reading, vctrl, (first_vctrl, first_hz) = bench.centred(code, band, vctrl, slope)
    print(f"# first locked run at {first_vctrl:.4f} V: {first_hz / 1e9:.5f} GHz", flush=True)
    say("vctrl_v", vctrl)
    frequency = reading["frequency"]
    say("vco_ghz", frequency / 1e9)
    if abs(frequency - quad.TARGET_HZ) > quad.VCO_TOLERANCE:
        raise MeasurementError(f"VCO at {frequency / 1e9:.4f} GHz in the locked run, "
                               f"more than {quad.VCO_TOLERANCE / 1e6:g} MHz from {quad.TARGET_HZ / 1e9:g} GHz")
    for name, error in reading["errors"].items():
        say(f"spacing_{name.replace('-', '_')}_deg", 90 + error)
    for name, duty in reading["duties"].items():
        say(f"duty_{name}_pct", duty)

    worst_spacing, spacing_name = reading["worst_spacing"]
    worst_duty, duty_name = reading["worst_duty"]
    say("err_deg", worst_spacing)
    say("duty_err_pct", worst_duty)
    print(f"# worst spacing {spacing_name}, worst duty {duty_name}", flush=True)
    say("ring_err_deg", reading["ring_worst_spacing"][0])
    print(f"# ngspice cpu by part (min): {spice.usage_by_part(corner.folder)}", flush=True)
    say("cpu_min", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"quad bench failed: {error}", file=sys.stderr)
        sys.exit(1)
