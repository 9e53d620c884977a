"""The logic bench's corner table: the plant at each corner, and the table's generator from the block benches' runs."""

import argparse
import math
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ROOT / "tests" / "cases" / "logic_corners.toml"
RUNS = ROOT / "build" / "signoff"
NAMES = ("tt", "ss", "ff")
F_REF = 93.75e6
TARGET_RING_HZ = 750e6
NOMINAL_FILTER_PF = 31.8
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
RING_ENDS = ("ring_code0_hz", "ring_code63_hz", "ring_code64_hz", "ring_code127_hz")
RING_KEYS = RING_ENDS + ("ring_trimmed_code", "ring_trimmed_hz")
KEYS = ("vdd_v",) + RING_KEYS + ("ring_lock_ghz", "vco_at_vmid_ghz", "vco_ends_ghz", "kvco_mhz_v", "icp_ua",
                                 "filter_total_pf")
ORIGIN = "origin"


class CornerError(ValueError):
    pass


def corner_figures(corner, path=CORNERS):
    table = tomllib.loads(Path(path).read_text())
    if corner not in table:
        raise CornerError(f"no corner {corner!r} in {path}")
    return table[corner]


def corner_parameters(corner, path=CORNERS):
    """The plant at a corner, from the block figures of the corner table."""
    return parameters_of(corner_figures(corner, path), f"corner {corner!r} of {path}")


def parameters_of(figures, where):
    # trim: each half of the top bit from its own end codes
    missing = [key for key in RING_ENDS if key not in figures]
    if missing:
        raise CornerError(f"{where} has no {', '.join(missing)}")
    ring = trim_half(figures["ring_code0_hz"], figures["ring_code63_hz"])
    ring += trim_half(figures["ring_code64_hz"], figures["ring_code127_hz"])
    low, high = (edge * 1e9 / 4 for edge in figures["ring_lock_ghz"])

    # bands: the bank adds equal capacitance a step
    vmid = figures["vdd_v"] / 2
    kvco = 1e6 * sum(figures["kvco_mhz_v"]) / 2
    if "vco_at_vmid_ghz" in figures:
        vco = [f * 1e9 for f in figures["vco_at_vmid_ghz"]]
    else:
        fastest = figures["vco_ends_ghz"][0] * 1e9 - kvco * (1.3 - vmid)
        slowest = figures["vco_ends_ghz"][1] * 1e9 + kvco * (vmid - 0.5)
        spread = ((fastest / slowest) ** 2 - 1) / 15
        vco = [fastest / math.sqrt(1 + spread * band) for band in range(16)]

    scale = figures["filter_total_pf"] / NOMINAL_FILTER_PF
    return {
        "f_ref_hz": F_REF, "ratio": 32, "ring_hz": ring,
        "ring_lock_hz": (high - low) / 2, "ring_shift_hz": (high + low) / 2 - figures["ring_trimmed_hz"],
        "vco_hz": vco, "kvco_hz_v": kvco, "vmid_v": vmid, "window_v": [0.5, 1.3],
        "icp_a": 1e-6 * sum(figures["icp_ua"]) / 2,
        "r1_ohm": 12e3, "c1_f": 30e-12 * scale, "c2_f": 1e-12 * scale, "r3_ohm": 1.5e3, "c3_f": 0.8e-12 * scale,
    }


def trim_half(fastest, slowest):
    """64 codes of one half of the top trim bit, each code loading the ring as 1 + slope * step."""
    if not 0 < slowest < fastest:
        raise CornerError(f"a trim half from {fastest / 1e6:g} to {slowest / 1e6:g} MHz does not slow as it rises")
    slope = (fastest / slowest - 1) / 63
    return [fastest / (1 + slope * step) for step in range(64)]


def trim_step_hz(ring, code):
    """The larger frequency step from a code to its neighbours inside its half."""
    neighbours = [other for other in (code - 1, code + 1) if other // 64 == code // 64 and 0 <= other < 128]
    return max(abs(ring[code] - ring[other]) for other in neighbours)


# the generator

def printed(log):
    """The figures a bench printed as `name = number`; a name printed twice keeps its last value."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def newest_run(bench, corner, runs=RUNS):
    """The newest log of `bench` at `corner` under the sign-off folders, or None."""
    logs = [log for log in Path(runs).glob(f"*/spec/{bench}/{corner}/command.log") if log.stat().st_size]
    return max(logs, key=lambda log: log.stat().st_mtime) if logs else None


def netlist(log):
    """What the run simulated: the ring divider's extraction where its netlist says so, else the schematic."""
    cells = Path(log).parent / "cells.spice"
    if not cells.is_file():
        return "netlist not kept"
    return "ring divider extracted" if "extracted by" in cells.read_text(errors="replace") else "schematic"


def run_name(log, root=ROOT):
    """The run's folder, commit, time and netlist.

    A runs tree gathered from elsewhere gives each run's own folder and commit in
    a file `origin` (one line: folder, commit) at the top of the run's tree.
    """
    when = datetime.fromtimestamp(Path(log).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    origin = Path(log).parents[3] / ORIGIN
    if origin.is_file():
        fields = origin.read_text().split()
        if len(fields) != 2:
            raise CornerError(f"{origin} should hold a folder and a commit")
        where, commit = fields
        return f"{where} at {commit} of {when} ({netlist(log)})"
    try:
        where = Path(log).resolve().relative_to(root)
    except ValueError:
        where = Path(log)
    return f"{where.parent}, commit not recorded, of {when} ({netlist(log)})"


def from_runs(ringdiv, vco, model):
    """Table entries from the figures of each bench, and which bench gave each.

    ringdiv is None where no ringdiv run was found; vco and model are empty where none was.
    """
    found, given = {}, {}
    ringdiv_ran = ringdiv is not None
    ringdiv = ringdiv or {}

    def take(key, value, bench):
        found[key], given[key] = value, bench

    # the ring's trim from one ringdiv run, its trimmed code with the ends it is checked against
    if ringdiv_ran:
        printed_by_ringdiv = {"trim_code": "ring_trimmed_code", "trim_residual_pct": "ring_trimmed_hz",
                              "trim_fast_mhz": "ring_code0_hz", "trim_code63_mhz": "ring_code63_hz",
                              "trim_code64_mhz": "ring_code64_hz", "trim_slow_mhz": "ring_code127_hz"}
        missing = [name for name in printed_by_ringdiv if name not in ringdiv]
        if missing:
            raise CornerError(f"the ringdiv run printed no {', '.join(missing)}")
        take("ring_trimmed_code", int(ringdiv["trim_code"]), "ringdiv")
        take("ring_trimmed_hz", TARGET_RING_HZ * (1 + ringdiv["trim_residual_pct"] / 100), "ringdiv")
        for name in ("trim_fast_mhz", "trim_code63_mhz", "trim_code64_mhz", "trim_slow_mhz"):
            take(printed_by_ringdiv[name], ringdiv[name] * 1e6, "ringdiv")
    if {"lock_lo_ghz", "lock_hi_ghz"} <= ringdiv.keys():
        take("ring_lock_ghz", [ringdiv["lock_lo_ghz"], ringdiv["lock_hi_ghz"]], "ringdiv")
    elif {"ring_centre_mhz", "ring_lock_mhz"} <= model.keys():
        centre, half = model["ring_centre_mhz"], model["ring_lock_mhz"]
        take("ring_lock_ghz", [4 * (centre - half) / 1e3, 4 * (centre + half) / 1e3], "model")

    if {"fmax_ghz", "fmin_ghz"} <= vco.keys():
        take("vco_ends_ghz", [vco["fmax_ghz"], vco["fmin_ghz"]], "vco")
    if {"kvco_min_mhz_v", "kvco_max_mhz_v"} <= vco.keys():
        take("kvco_mhz_v", [vco["kvco_min_mhz_v"], vco["kvco_max_mhz_v"]], "vco")
    elif "kvco_mhz_v" in model:
        take("kvco_mhz_v", [model["kvco_mhz_v"], model["kvco_mhz_v"]], "model")

    if {"icp_up_ua", "icp_down_ua"} <= model.keys():
        take("icp_ua", [model["icp_up_ua"], model["icp_down_ua"]], "model")
    if {"c1_pf", "c2_pf", "c3_pf"} <= model.keys():
        take("filter_total_pf", model["c1_pf"] + model["c2_pf"] + model["c3_pf"], "model")
    return found, given


def corner_entry(previous, runs, names):
    """One corner's entries and its source line; runs and names are by bench, a run's figures or {}."""
    found, given = from_runs(runs.get("ringdiv"), runs.get("vco", {}), runs.get("model", {}))
    entry = {key: previous[key] for key in KEYS if key in previous}
    entry.update(found)
    if "vco_ends_ghz" in given and "vco_at_vmid_ghz" in entry:
        del entry["vco_at_vmid_ghz"]

    missing = [key for key in KEYS if key not in entry and key != "vco_at_vmid_ghz" and key != "vco_ends_ghz"]
    if missing or not ({"vco_at_vmid_ghz", "vco_ends_ghz"} & entry.keys()):
        raise CornerError(f"no value for {missing or 'the bands'}, from a run or the previous table")
    kept = [key for key in KEYS if key in entry and key not in given and key != "vdd_v"]
    used = [f"{bench} {names[bench]}" for bench in ("ringdiv", "vco", "model") if bench in given.values()]
    source = "runs: " + ("; ".join(used) if used else "none found")
    if kept:
        source += "; kept from the previous table, no run printed them: " + ", ".join(kept)
    if kept:
        entry["kept_from"] = previous.get("kept_from", previous.get("source", "no source given"))
    return entry, source


def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def quoted(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def render(entries):
    lines = ["# Generated by `python -m benches.logic_corners` from the printed figures of the ringdiv, vco and",
             "# model benches' newest runs under build/signoff, or under the runs tree given with --runs;",
             "# regenerate it rather than editing it.",
             "# benches/logic_corners.py builds the plant's 128 trim and 16 band frequencies from these figures."]
    for corner, (entry, source) in entries.items():
        lines += ["", f"[{corner}]", f"source = {quoted(source)}"]
        if "kept_from" in entry:
            lines.append(f"kept_from = {quoted(entry['kept_from'])}")
        for key in KEYS:
            if key in entry:
                value = entry[key]
                text = "[" + ", ".join(number(v) for v in value) + "]" if isinstance(value, list) else number(value)
                lines.append(f"{key} = {text}")
    return "\n".join(lines) + "\n"


def generate(path=CORNERS, runs=RUNS):
    previous = tomllib.loads(Path(path).read_text())
    entries = {}
    for corner in NAMES:
        figures, names = {}, {}
        for bench in ("ringdiv", "vco", "model"):
            log = newest_run(bench, corner, runs)
            if log is not None:
                figures[bench], names[bench] = printed(log), run_name(log)
        entries[corner] = corner_entry(previous.get(corner, {}), figures, names)
    text = render(entries)
    written = tomllib.loads(text)
    for corner in NAMES:
        parameters_of(written[corner], f"corner {corner!r} of the new table")
    Path(path).write_text(text)
    return entries


def main(argv=None):
    arguments = argparse.ArgumentParser(description="rewrite the logic bench's corner table from the block benches' runs")
    arguments.add_argument("--table", default=str(CORNERS))
    arguments.add_argument("--runs", default=str(RUNS))
    options = arguments.parse_args(argv)
    try:
        entries = generate(options.table, options.runs)
    except (CornerError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"corner table not written: {error}", file=sys.stderr)
        return 1
    for corner, (entry, source) in entries.items():
        ring, code = corner_parameters(corner, options.table)["ring_hz"], entry["ring_trimmed_code"]
        print(f"{corner}: {source}")
        print(f"{corner}: code {code} at {ring[code] / 1e6:.1f} MHz in the table, {entry['ring_trimmed_hz'] / 1e6:.1f} MHz "
              f"in the run, a step of {trim_step_hz(ring, code) / 1e6:.2f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
