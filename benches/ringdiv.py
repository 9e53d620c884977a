"""The ringdiv sign-off bench: trim by count, lock edges, drift at a held code, trim figures, the logic's start."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

from pasquad import ringdiv, spice
from pasquad.ringdiv import CODES, NOMINAL_VDD, START_CODES, RingBench
from pasquad.waves import MeasurementError

COLD, HOT = -40.0, 85.0
RUNS_AT_ONCE = 6
# lock edges at the trimmed code as a share of four times its free-running frequency, less one,
# from the last runs at each corner; a search starts from these and brackets the edge wherever it is
LOCK_HALF = {"tt": (-0.12399, 0.10467), "ss": (-0.11333, 0.07399), "ff": (-0.12663, 0.12578)}
DRAWN_LOCK_HALF = {"tt": (-0.12333, 0.106), "ss": (-0.11333, 0.07434), "ff": (-0.125, 0.12766)}
OTHER_LOCK_HALF = (-0.12, 0.10)
# the hold condition that gave each held-code edge in the last runs, and that edge's share;
# it is searched first, and every other condition is checked at its edge
HOLD_EDGE = {
    "tt": {-1: ((85.0, 1.8), -0.10505), 1: ((85.0, 1.71), 0.0771)},
    "ss": {-1: ((-40.0, 1.89), -0.15825), 1: ((-40.0, 1.71), 0.08421)},
    "ff": {-1: ((85.0, 1.89), -0.08626), 1: ((85.0, 1.71), 0.06623)},
}


def checked(corner):
    """The corner's temperature and supply, refused outside the specified ranges."""
    low, high = round(NOMINAL_VDD * 0.95, 3), round(NOMINAL_VDD * 1.05, 3)
    if not (COLD <= corner.temp <= HOT and low <= corner.vdd <= high):
        raise MeasurementError(f"corner at {corner.temp} C {corner.vdd} V is outside the specified ranges")
    return corner.temp, corner.vdd


def far_conditions(corner):
    """The other end of temperature and supply: trimmed hot runs cold, trimmed cold runs hot."""
    temp, _ = checked(corner)
    cold, hot = (COLD, round(NOMINAL_VDD * 1.05, 3)), (HOT, round(NOMINAL_VDD * 0.95, 3))
    if temp >= 50:
        return [cold]
    if temp <= 0:
        return [hot]
    return [cold, hot]


def same_supply_conditions(corner):
    """The other temperature extreme at the corner's own supply (both extremes from typical)."""
    temp, vdd = checked(corner)
    if temp >= 50:
        return [(COLD, vdd)]
    if temp <= 0:
        return [(HOT, vdd)]
    return [(COLD, vdd), (HOT, vdd)]


def edge_guesses(table, corner, free):
    """Where the low and high lock edges are expected, from the corner's share of the free-running rate."""
    return tuple(4 * free * (1 + half) for half in table.get(corner.name, OTHER_LOCK_HALF))


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def drawn():
    """The block alone: the logic's trim at the corner, then both lock edges at that code."""
    corner = spice.Corner()
    bench = RingBench(corner, drawn=True, klu=True)
    near = (corner.temp, corner.vdd)
    code = bench.search(near)
    say("trim_code", code)
    low, high = bench.lock_edges(near, code, edge_guesses(DRAWN_LOCK_HALF, corner, bench.free_running(near, code)))
    say("lock_lo_ghz", low / 1e9)
    say("lock_hi_ghz", high / 1e9)
    say("lock_margin_mhz", ringdiv.lock_margin(low, high) / 1e6)
    print(f"# runs started again from reset after a transient operating point: {bench.held_starts}", flush=True)
    print(f"# free-running runs extended because they had not settled: {bench.extended}", flush=True)
    print(f"# ngspice runs: {len(spice.USAGE)}", flush=True)
    say("cpu_min", cpu_minutes())


def main():
    corner = spice.Corner()
    bench = RingBench(corner, klu=True)
    near = (corner.temp, corner.vdd)
    far = far_conditions(corner)
    holds = far + [condition for condition in same_supply_conditions(corner) if condition not in far]

    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        # the trim's codes run while the search goes on; it waits for any of them that it needs
        trim = {c: pool.submit(bench.free_running, near, c) for c in CODES}
        code = bench.search(near)
        free = bench.free_running(near, code)
        say("trim_code", code)
        say("trim_residual_pct", 100 * (free / ringdiv.TARGET_HZ - 1))

        # every edge search starts where the last runs at the corner found its edge
        budget = pool.submit(bench.budget_run, code)
        near_edges = [pool.submit(bench.lock_edge, near, code, direction, guess)
                      for direction, guess in zip((-1, 1), edge_guesses(LOCK_HALF, corner, free))]
        ends = {condition: [pool.submit(bench.free_running, condition, c) for c in (0, 127)] for condition in far}
        for condition in holds:
            pool.submit(bench.free_running, condition, code)

        def hold_edge(direction, near_edge):
            first, half_range = HOLD_EDGE.get(corner.name, {}).get(direction, (None, None))
            if first not in holds:
                first, half_range = None, near_edge.result() / (4 * free) - 1
            return bench.worst_edge(holds, code, direction, half_range, first)
        hold_edges = [pool.submit(hold_edge, direction, near_edge) for direction, near_edge in zip((-1, 1), near_edges)]
        # queued last: each is one short run that no other figure waits for
        starts = {(condition, c): pool.submit(bench.logic_start, condition, c)
                  for condition in [near] + far for c in START_CODES}

        frequencies = {c: run.result() for c, run in trim.items()}
        step, span, overlap = ringdiv.trim_figures(frequencies)
        say("trim_fast_mhz", frequencies[0] / 1e6)
        say("trim_slow_mhz", frequencies[127] / 1e6)
        say("trim_code63_mhz", frequencies[63] / 1e6)
        say("trim_code64_mhz", frequencies[64] / 1e6)
        say("trim_step_max_pct", step)
        say("trim_span", span)
        say("trim_overlap_pct", overlap)

        low, high = (run.result() for run in near_edges)
        say("lock_lo_ghz", low / 1e9)
        say("lock_hi_ghz", high / 1e9)
        say("centre_shift_pct", ringdiv.centre_shift(low, high, free))

        ring_power, buffer_power, rise, fall, duty_error = budget.result()
        say("ring_power_mw", ring_power * 1e3)
        say("phbuf_power_mw", buffer_power * 1e3)
        say("sampler_rise_ps", rise * 1e12)
        say("sampler_duty_err_pct", duty_error)
        say("sampler_fall_ps", fall * 1e12)

        for runs in ends.values():
            for run in runs:
                run.result()
        (hold_low, own_low), (hold_high, own_high) = (run.result() for run in hold_edges)
        for condition in holds:
            kind = "far" if condition in far else "same supply"
            sides = [f"{own[condition] / 1e9:.4f} GHz" if own[condition] else f"not searched (locks at {worst / 1e9:.4f} GHz"
                     " or lies beyond it)" for own, worst in ((own_low, hold_low), (own_high, hold_high))]
            ends_text = "".join(f", {bench.free_running(condition, c) / 1e6:.1f} MHz at code {c}" for c in (0, 127)
                                if condition in ends)
            print(f"# {kind} {condition[0]:g} C {condition[1]:g} V: low edge {sides[0]}, high edge {sides[1]}, "
                  f"free {bench.free_running(condition, code) / 1e6:.1f} MHz at code {code}{ends_text}", flush=True)
        latched = 0
        for (condition, c), run in starts.items():
            started = run.result()
            latched += started is None
            print(f"# start from the logic's reset at {condition[0]:g} C {condition[1]:g} V, code {c}: "
                  + ("latched" if started is None else f"{started / 1e6:.1f} MHz"), flush=True)

    # hold over both kinds; the trim's ends at the far extreme only
    say("far_lock_lo_ghz", hold_low / 1e9)
    say("far_lock_hi_ghz", hold_high / 1e9)
    say("far_fast_mhz", min(bench.free_running(condition, 0) for condition in far) / 1e6)
    say("far_slow_mhz", max(bench.free_running(condition, 127) for condition in far) / 1e6)
    say("start_latched", latched)

    print(f"# runs started again from reset after a transient operating point: {bench.held_starts}", flush=True)
    print(f"# free-running runs extended because they had not settled: {bench.extended}", flush=True)
    print(f"# ngspice runs: {len(spice.USAGE)}", flush=True)
    say("cpu_min", cpu_minutes())


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--drawn", action="store_true",
                        help="the ring divider's netlist alone, with its neighbours from cells/")
    try:
        drawn() if parser.parse_args().drawn else main()
    except MeasurementError as error:
        print(f"ringdiv bench failed: {error}", file=sys.stderr)
        sys.exit(1)
