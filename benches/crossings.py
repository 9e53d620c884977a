"""Each block's shortest bench at the crossings of the specification's ranges, run once outside sign-off."""

import argparse
import csv
import json
import os
import re
import resource
import shutil
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import blocks
from pasquad import ringdiv, spice, vco
from pasquad.ringdiv import RingBench
from pasquad.waves import MeasurementError, read_figures

ROOT = spice.ROOT
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
OUTPUT = ROOT / "build" / "crossings"
DOCUMENT = ROOT / "doc" / "crossings.md"
COMMAND = "make crossings"
SEED = 1
PROCESSES = 2

# name: (process, vdd, temperature, resistors and capacitors)
CROSSINGS = {
    "slow_cold": ("ss", 1.71, -40, "high"),
    "fast_hot": ("ff", 1.71, 85, "low"),
    "slow_passives_low": ("ss", 1.71, 85, "low"),
    "fast_passives_high": ("ff", 1.89, -40, "high"),
}

DRAWN = {"ringdiv": ROOT / "build" / "extracted" / "ringdiv.spice"}

INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

RAMP = 100e-9
RAMP_STOP = 140e-9
LOCK_ENDS = (2.93e9, 3.07e9)
CODE0_LEAST_HZ = 866e6
SLOWEST_MOST_HZ = ringdiv.TARGET_HZ / 1.05
RESIDUAL_PCT = 1.1
FIRST_DECISION = 300e-9
START_NOTE = "started as the logic does: en low in the operating point, released with the code, VCO off"


def describe(name):
    process, vdd, temperature, passives = CROSSINGS[name]
    return f"{process}, {vdd:.2f} V, {temperature} C, R and C {passives}"


def header(process, vdd, temperature, passives, seed=SEED, kit=KIT):
    """The kit's section for the process with its resistor and capacitor corner swapped in, as signoff writes it."""
    if passives not in ("low", "high"):
        raise MeasurementError(f"no resistor and capacitor corner {passives!r}")
    lines = []
    for line in blocks.section(kit / "sky130.lib.spice", process):
        line = line.replace("parameters_res_nom", f"parameters_res_{passives}")
        line = line.replace("parameters_cap_nom", f"parameters_cap_{passives}")
        line = line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise MeasurementError(f"kit file missing: {line}")
        lines.append(line)
    text = "\n".join(lines)
    for part in (f"parameters_res_{passives}", f"parameters_cap_{passives}", f"res_{passives}__cap_{passives}"):
        if part not in text:
            raise MeasurementError(f"section {process} has no {part}")
    return f"* {process}\n{text}\n.option seed={seed}\n.temp {temperature}\n.param vdd={vdd}\n"


def library_cells():
    config = tomllib.loads((ROOT / "signoff" / "pasquad.toml").read_text())
    return config["library"]["cells"]


def cell_source(cell):
    """The netlist a crossing simulates: the drawn ring divider's extraction (make layout), the others' schematics."""
    if cell in DRAWN:
        path = DRAWN[cell]
        if not path.is_file():
            raise MeasurementError(f"no extraction of {cell} at {path}: run make layout first")
        return path
    return ROOT / "cells" / f"{cell}.spice"


def netlist(cells):
    return "".join(cell_source(cell).read_text().rstrip("\n") + "\n" for cell in cells)


def run_folder(path):
    """A run folder whose ngspice skips the model check, which the kit's ss nshort fails at -40 C (Dsub < 0)."""
    path = Path(path)
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(INIT)
    return path


class Crossing(spice.Corner):
    """A crossing written out as signoff would set a corner: header, netlist and run folder."""

    def __init__(self, name, folder):
        process, vdd, temperature, passives = CROSSINGS[name]
        self.name, self.vdd, self.temp, self.seed = name, vdd, float(temperature), str(SEED)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self.folder / "header.spice"
        self.netlist = self.folder / "cells.spice"
        self.header.write_text(header(process, vdd, temperature, passives))
        self.netlist.write_text(netlist(library_cells()))


def result(crossing, block, figure, value, unit="", low=None, high=None, note=""):
    return {"crossing": crossing, "block": block, "figure": figure, "value": value, "unit": unit,
            "low": low, "high": high, "verdict": verdict(value, low, high), "note": note}


def verdict(value, low=None, high=None):
    """pass or miss against the bounds given; no bound, no verdict; no value is a miss."""
    if low is None and high is None:
        return "" if value is not None else "miss"
    if value is None or value != value:
        return "miss"
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "pass"


# the blocks' own decks

def held_mismatch_deck(text):
    """The pump's deck with only its held (dc) sweep over 0.5-1.3 V and its power, the pulsed, leakage,
    stopped and force runs taken out: they are 27 transients, minutes each at a crossing."""
    lines = text.splitlines()
    marks = ["foreach level 0.5 0.7 0.9 1.1 1.3", "print lock_offset_ps", "* leakage:", ".endc"]
    where = {}
    for mark in marks:
        found = [k for k, line in enumerate(lines) if line.strip().startswith(mark)]
        if len(found) != 1:
            raise MeasurementError(f"cp deck has {len(found)} lines starting {mark!r}")
        where[mark] = found[0]
    kept = lines[:where[marks[0]]] + lines[where[marks[1]] + 1:where[marks[2]]] + lines[where[marks[3]]:]
    return "\n".join(kept) + "\n"


# block: (deck, cells, edit, figures as (name, unit, low, high, note))
DECKS = {
    "bias": ("bias.sp", ["bias"], None,
             [("start_us", "us", None, 11.5, "last current within 10 % after the 10 us ramp, "
               "against the ramp and the logic's 1.5 us wait"),
              ("ib_cp_ua", "uA", None, None, ""), ("ib_vco_ua", "uA", None, None, ""),
              ("ib_ring_ua", "uA", None, None, ""), ("vmid_share", "", None, None, ""),
              ("power_mw", "mW", None, 0.6, "budget at tt")]),
    "cp": ("cp.sp", ["bias", "cp", "lpf"], held_mismatch_deck,
           [("dc_mismatch_pct", "%", None, 3.0, "held, 0.5-1.3 V in 0.1 V steps"),
            ("spread_pct", "%", None, None, "up current over the window"),
            ("power_mw", "mW", None, 2.5, "budget at tt")]),
    "lpf": ("lpf.sp", ["lpf"], None,
            [("fc_mhz", "MHz", 1.9, 3.1, "filter with the first-cut Icp and Kvco"),
             ("pm_deg", "deg", 55, None, "filter with the first-cut Icp and Kvco"),
             ("c_total_pf", "pF", None, None, "")]),
    "refbuf": ("refbuf.sp", ["refbuf", "pfd"], None,
               [("rise_pfd_ps", "ps", None, 100, "10-90 %"), ("fall_pfd_ps", "ps", None, 100, "90-10 %"),
                ("power_mw", "mW", None, 0.3, "budget at tt")]),
    "pfd": ("pfd.sp", ["bias", "refbuf", "pfd", "cp", "lpf"], None,
            [("up_width_ps", "ps", 150, 250, "in lock, the reset delay"),
             ("dn_width_ps", "ps", 150, 250, "in lock, the reset delay"),
             ("power_uw", "uW", None, 200, "budget at tt")]),
    "tspc8": ("tspc8.sp", ["tspc8", "pfd"], None,
              [("ratio_min_2000", "", 7.99, 8.01, "2.0 GHz clk, the fastest fb"),
               ("ratio_max_2000", "", 7.99, 8.01, "2.0 GHz clk, the fastest fb"),
               ("ratio_min_750", "", 7.99, 8.01, ""), ("ratio_max_750", "", 7.99, 8.01, ""),
               ("power_uw", "uW", None, 300, "budget at tt")]),
    "quadmon": ("quadmon_offset.sp", ["quadmon"], None,
                [("offset_mv", "mV", None, None, "comparator, ramps up and down"),
                 ("hysteresis_mv", "mV", None, None, "")]),
}

FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+(\S+)|meas\w*\s+\w+\s+(\S+).*failed!)")


def deck_figures(log, names):
    """Figures printed by a deck; a failed measure or a figure not printed fails."""
    failed = FAILED_MEASURE.findall(log)
    if failed:
        raise MeasurementError("measure failed: " + ", ".join(one or other for one, other in failed))
    return read_figures(log, names)


def block_deck(crossing, block):
    """One of the blocks' own decks at the crossing, with only that deck's cells."""
    deck, cells, edit, figures = DECKS[block]
    folder = run_folder(crossing.folder / block)
    shutil.copyfile(crossing.header, folder / "header.spice")
    (folder / "cells.spice").write_text(netlist(cells))
    text = (ROOT / "benches" / deck).read_text()
    log = spice.run(edit(text) if edit else text, block, folder)
    found = deck_figures(log, [figure[0] for figure in figures])
    rows = [result(crossing.name, block, name, found[name], unit, low, high, note)
            for name, unit, low, high, note in figures]
    if block == "quadmon":
        rows.append(result(crossing.name, block, "first_flip_ns", first_flip(log) * 1e9, "ns",
                           FIRST_DECISION * 1e9, None, "earliest trip, after the first clock edge"))
    return rows


def first_flip(log):
    """Earliest of the offset deck's two trip times: a trip before the first clock edge is no decision."""
    flips = [float(value) for value in re.findall(r"(?m)^flip\s*=\s*(\S+)", log)]
    if len(flips) != 2:
        raise MeasurementError(f"{len(flips)} trip times in the offset deck's log, 2 expected")
    return min(flips)


# vco: the range's ends, settled

def vco_end(crossing, which):
    code, vctrl = (vco.TOP_CODE, vco.WINDOW[0]) if which == "low" else (0, vco.WINDOW[1])
    point = vco.Point(code, vctrl)
    run_folder(crossing.folder / f"vco_{which}")
    found = vco.run_points(crossing, [point], f"vco_{which}", settle=vco.SETTLED, stop=vco.SETTLED_STOP)[point]
    label = f"band {code} at {vctrl} V, settled"
    limit = (None, 2.93) if which == "low" else (3.07, None)
    return [result(crossing.name, "vco", f"f{which}_ghz", found["frequency"] / 1e9, "GHz", *limit, label),
            result(crossing.name, "vco", f"swing_{which}_v", found["swing"], "V", 0.8, None, "differential peak"),
            result(crossing.name, "vco", f"power_{which}_mw", found["current"] * crossing.vdd * 1e3, "mW",
                   None, 12, "budget at tt")]


# ring divider: code 0, trim, lock edges, start from 0 V and from the logic's reset

def ramp_deck(deck, vdd, ramp=RAMP, stop=RAMP_STOP):
    """The free-running deck with every supply, enable and high trim pin ramped from 0 V."""
    rising = f"pwl(0 0 {ramp:g} {vdd})"
    lines, swapped = [], set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("vring", "vbuffer", "vaux") and words[3] == str(vdd):
            line = f"{' '.join(words[:3])} {rising}"
            swapped.add(words[0])
        elif words[:3] == ["ven", "en", "0"]:
            line = f"ven en 0 {rising}"
            swapped.add("ven")
        elif len(words) == 4 and words[0].startswith("vtrim") and words[3] == str(vdd):
            line = f"{' '.join(words[:3])} {rising}"
        elif words and words[0] == ".tran":
            line = f".tran {words[1]} {stop:g}"
            swapped.add(".tran")
        lines.append(line)
    missing = {"vring", "vbuffer", "vaux", "ven", ".tran"} - swapped
    if missing:
        raise MeasurementError(f"ring deck has no {', '.join(sorted(missing))} to ramp")
    return "\n".join(lines)


def start_row(name, code, start):
    """The row of one start as the logic does it: 1 when the ring runs, 0 when it stays latched; a failed
    run is a missed row, so the ring's other rows are kept."""
    try:
        value, note = int(start() is not None), START_NOTE
    except MeasurementError as error:
        value, note = None, f"failed: {error}"
    return result(name, "ringdiv", f"start_code{code}", value, "", 1, 1, note)


def ring(crossing):
    bench = RingBench(crossing, run_folder(crossing.folder / "ringdiv"))
    near = (crossing.temp, crossing.vdd)
    name = crossing.name

    fastest = bench.free_running(near, 0)
    slowest = bench.free_running(near, 127)
    code = bench.search(near)
    free = bench.free_running(near, code)
    rows = [result(name, "ringdiv", "code0_mhz", fastest / 1e6, "MHz", CODE0_LEAST_HZ / 1e6, None,
                   "free-running, fastest code"),
            result(name, "ringdiv", "code127_mhz", slowest / 1e6, "MHz", None, SLOWEST_MOST_HZ / 1e6,
                   "free-running, slowest code"),
            result(name, "ringdiv", "trim_code", code, "", 1, 126, "the logic's count, not at an end"),
            result(name, "ringdiv", "trim_residual_pct", 100 * (free / ringdiv.TARGET_HZ - 1), "%",
                   -RESIDUAL_PCT, RESIDUAL_PCT, "against 750 MHz")]

    # the rows' two ends, not bisected edges: a lock run costs about 1.5 CPU minutes here;
    # the starts from the logic's reset, one short run each, go beside them
    with ThreadPoolExecutor(3 + len(ringdiv.START_CODES)) as pool:
        budget = pool.submit(buffer_rows, name, bench, code)
        starts = [pool.submit(start_row, name, c, lambda c=c: bench.logic_start(near, c))
                  for c in ringdiv.START_CODES]
        low, high = pool.map(lambda injection: bench.locked(near, code, injection), LOCK_ENDS)
    rows += [result(name, "ringdiv", "holds_2p93", int(low), "", 1, 1, "divides by 4 at 2.93 GHz, trim code"),
             result(name, "ringdiv", "holds_3p07", int(high), "", 1, 1, "divides by 4 at 3.07 GHz, trim code")]
    rows += budget.result()
    rows += [run.result() for run in starts]

    saved = ("v(ph0)", "v(ph180)")
    (t, plus), (_, minus) = bench.simulate(ramp_deck(bench.deck(near, code, saved=saved), crossing.vdd), saved)
    ramped = ringdiv.started_frequency(t, plus, minus, RAMP)
    rows.append(result(name, "ringdiv", "ramp_start", int(ramped is not None), "", 1, 1,
                       f"toggles after a 0 V ramp over {RAMP * 1e9:g} ns, no kick"))
    if ramped is not None:
        rows.append(result(name, "ringdiv", "ramp_mhz", ramped / 1e6, "MHz", None, None,
                           f"{RAMP * 1e9:g}-{RAMP_STOP * 1e9:g} ns after the start; kicked {free / 1e6:.1f} MHz"))
    return rows


# phase buffers: the ring locked at 3.0 GHz at its trim code, the four buffers and the lanes' loads

DUTY_ERROR_PCT = 3.0
EDGE_PS = 80
BUFFER_MW = 0.6


def buffer_figures(name, budget):
    """Rows of the buffers' budget run (ring power, buffer power, rise, fall, duty error): duty, edges and power."""
    _, buffer_power, rise, fall, duty_error = budget
    return [result(name, "phbuf", "sampler_duty_err_pct", duty_error, "%", None, DUTY_ERROR_PCT,
                   "worst |duty - 50 %| of the four sampler pins, no mismatch"),
            result(name, "phbuf", "sampler_rise_ps", rise * 1e12, "ps", None, EDGE_PS, "10-90 % at I's samplers"),
            result(name, "phbuf", "sampler_fall_ps", fall * 1e12, "ps", None, EDGE_PS, "90-10 % at I's samplers"),
            result(name, "phbuf", "power_mw", buffer_power * 1e3, "mW", None, BUFFER_MW, "each buffer, budget at tt")]


def buffer_rows(name, bench, code):
    """The buffers' rows from one locked run; a failed run is a row, so the ring's rows are kept."""
    try:
        return buffer_figures(name, bench.budget_run(code))
    except MeasurementError as error:
        return [result(name, "phbuf", "run", None, "", None, None, f"failed: {error}")]


# runs and reports

TASKS = ["ringdiv", "vco_low", "vco_high", *DECKS]


def job(crossing, task):
    if task == "ringdiv":
        return ring(crossing)
    if task.startswith("vco_"):
        return vco_end(crossing, task.removeprefix("vco_"))
    return block_deck(crossing, task)


def attempt(crossing, task):
    """Rows of one task, kept in its own file so that a later report finds them; a failure is a row."""
    block = task.split("_")[0]
    try:
        rows = job(crossing, task)
    except (MeasurementError, OSError) as error:
        rows = [result(crossing.name, block, "run", None, "", None, None, f"failed: {error}")]
    (OUTPUT / crossing.name / f"{task}.json").write_text(json.dumps(rows))
    return rows


def collect(names=CROSSINGS, tasks=TASKS):
    rows = []
    for name in names:
        for task in tasks:
            path = OUTPUT / name / f"{task}.json"
            if path.is_file():
                rows += json.loads(path.read_text())
            else:
                rows.append(result(name, task.split("_")[0], "run", None, "", None, None, f"{task} not run"))
    return rows


def gate(limit):
    """Route every ngspice call through one semaphore, so that at most `limit` run at once."""
    lock = threading.BoundedSemaphore(limit)
    simulate = spice.run

    def gated(*args, **kwargs):
        with lock:
            return simulate(*args, **kwargs)

    spice.run = gated


def write_csv(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fields = ["crossing", "block", "figure", "value", "unit", "low", "high", "verdict", "note"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if row[key] is None else row[key] for key in fields})


def number(value):
    if value is None:
        return "none"
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3e}"


def bounds(row):
    low, high = row["low"], row["high"]
    if low is None and high is None:
        return ""
    if low is not None and high is not None:
        return f"= {number(low)}" if low == high else f"{number(low)} to {number(high)}"
    return f"at least {number(low)}" if low is not None else f"at most {number(high)}"


def table(rows):
    """One line a figure, a column a crossing, and the crossings where it missed."""
    names = list(CROSSINGS)
    lines = ["| block | figure | unit | limit | " + " | ".join(names) + " | verdict | note |",
             "|---|---|---|---|" + "---|" * len(names) + "---|---|"]
    figures = {}
    for row in rows:
        figures.setdefault((row["block"], row["figure"]), {})[row["crossing"]] = row
    for (block, figure), found in figures.items():
        first = next(iter(found.values()))
        cells = []
        for name in names:
            row = found.get(name)
            cells.append("" if row is None else number(row["value"]) + (" (miss)" if row["verdict"] == "miss" else ""))
        missed = [name for name in names if name in found and found[name]["verdict"] == "miss"]
        judged = any(found[name]["verdict"] for name in found)
        verdict = f"miss at {', '.join(missed)}" if missed else ("pass" if judged else "")
        notes = sorted({found[name]["note"] for name in found})
        note = first["note"] if len(notes) == 1 else "; ".join(f"{name}: {found[name]['note']}" for name in found)
        lines.append(f"| {block} | {figure} | {first['unit']} | {bounds(first)} | " + " | ".join(cells)
                     + f" | {verdict} | {note} |")
    return "\n".join(lines)


def spending(spent):
    if not spent:
        return "No timing of the run was kept."
    return (f"The last whole run took "
            f"{spent['cpu_minutes']:.1f} CPU minutes of ngspice and {spent['wall_minutes']:.1f} minutes "
            f"of wall time, with at most {PROCESSES} ngspice runs at once.")


def document(rows, spent):
    crossings = "\n".join(f"| {name} | {describe(name)} |" for name in CROSSINGS)
    codes = ", ".join(map(str, ringdiv.START_CODES[:-1])) + f" and {ringdiv.START_CODES[-1]}"
    misses = [row for row in rows if row["verdict"] == "miss"]
    missed = "\n".join(f"- {row['crossing']}, {row['block']} {row['figure']}: {number(row['value'])} "
                       f"{row['unit']} ({bounds(row) or 'no figure'}). {row['note']}".rstrip() for row in misses)
    return f"""*Generated by `{COMMAND}` (`benches/crossings.py`) from its last run. Edit the script, not this file.*

# Crossings of the corners

Each block's shortest bench is run once at the crossings of the
specification's supply, temperature and process ranges, outside sign-off, on
the blocks' schematics and the ring divider's extraction (`make layout`). The kit's section for the process is read with its resistor and
capacitor corner swapped in, as signoff's header does for its own corners,
with seed {SEED}, one ngspice thread a run and at most {PROCESSES} runs at once.

| crossing | process, supply, temperature, passives |
|---|---|
{crossings}

The kit's slow nMOS short-channel models fail ngspice's parameter check at
-40 °C (a negative Dsub), so every crossing run skips that check, as the
blocks' own decks do.

## Benches

| block | bench | figures |
|---|---|---|
| bias | `benches/bias.sp`, supply from 0 V over 10 us | start-up time, currents, power |
| cp | `benches/cp.sp`, its held sweep and power only | up/down mismatch with one side held on, 0.5-1.3 V in 0.1 V steps |
| lpf | `benches/lpf.sp` | unity-gain frequency and margin with the first-cut Icp and Kvco |
| refbuf | `benches/refbuf.sp` | ref_pfd edges, power |
| pfd | `benches/pfd.sp` | up and dn width in lock (the reset delay), power |
| tspc8 | `benches/tspc8.sp` | ratio at a 2.0 GHz clock (the fastest fb) and at 750 MHz |
| quadmon | `benches/quadmon_offset.sp` | the comparator's offset and hysteresis |
| vco | `pasquad.vco.run_points`, settled window | lowest band at 0.5 V, highest band at 1.3 V |
| ringdiv | `pasquad.ringdiv.RingBench` | codes 0 and 127, the logic's trim, ÷4 at 2.93 and 3.07 GHz at that code, start from a 0 V ramp, start from the logic's reset at codes {codes} |
| phbuf | `pasquad.ringdiv.RingBench.budget_run` | duty at the four sampler pins, I's edges and each buffer's power, the ring locked at 3.0 GHz at its trim code |

The pump's pulsed sweep, leakage, stopped and force runs are 27 transients
that take over ten minutes a crossing, so only the held sweep runs here. The
ring's lock is tested at the two ends of the VCO's required range (the
limits of ring_lock_low and ring_lock_high) rather than bisected to its
edges, because each lock run takes one to two CPU minutes at a crossing.
The ring's start from 0 V brings every supply, en and the high trim pins up
together over {RAMP * 1e9:g} ns with no kick, with the injection at its DC
bias. It counts as a start when the ring toggles at least eight times in the
{(RAMP_STOP - RAMP) * 1e9:g} ns that follow. Its frequency there is not yet
the kicked one, because the bias cell is still coming up, so the run shows
that the ring does not latch, not that it has settled in its own mode.

The ring's start from the logic's reset is the control logic's own: the
supplies up, en held low through the operating point with the code already on
the trim pins and the injection at its DC bias (the VCO off), then en raised
in {ringdiv.START_RISE * 1e9:g} ns at {ringdiv.START_EDGE * 1e9:g} ns. It runs at codes {codes}: the
trim's two ends and the logic's first trial between them.
A row is 1 when the ring toggles at least {ringdiv.START_LEAST} times in the last
{ringdiv.START_WINDOW * 1e9:g} ns of a {ringdiv.START_STOP * 1e9:g} ns run, and 0 when it stays in
its common-mode latch (stages 0 and 2 with both outputs low, 1 and 3 both
high). The run ends well inside the eight reference cycles (about 85 ns)
that the logic waits before it counts. The deck carries the top cell's wires
on the phase nodes and taps, which decide between a start and a latch. A run
whose operating point needs ngspice's transient fallback fails, because there
is no other start to fall back to.

The phase buffers are run inside the ring's task, because they need the
trim code that the logic's count finds there.

The comparator's offset and hysteresis are read from its two ramps, and
count only when both trips come after the first clock edge at
{FIRST_DECISION * 1e9:g} ns. An earlier trip is the latch settling from its
operating point, not a decision.

Limits are the specification's rows (vco_low, vco_high, ring_lock_low,
ring_lock_high, and bw and phase_margin for the filter with its first-cut
gains), the architecture's budgets (power, edges, mismatch, reset delay, VCO
swing, the buffers' edges; power budgets are set at tt and shown here for
scale), the specification's duty row (±3 %, before mismatch) and the design
review (code 0 at least {CODE0_LEAST_HZ / 1e6:.0f} MHz, slowest code at most
{SLOWEST_MOST_HZ / 1e6:.1f} MHz, the trim's residual within
±{RESIDUAL_PCT:g} %). The bias cell must be up within the logic's 1.5 us wait
after the 10 us ramp.

## Results

{spending(spent)} Every figure is from the blocks' schematics with the ring divider
extracted. Each run's deck and log
are kept in `build/crossings/`, and the figures in `build/crossings/results.csv`.

{table(rows)}

## Misses

{missed or "None."}
"""


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--crossing", nargs="+", choices=sorted(CROSSINGS), default=list(CROSSINGS))
    parser.add_argument("--task", nargs="+", choices=TASKS, default=TASKS)
    parser.add_argument("--report", action="store_true", help="only write the table from the kept results")
    options = parser.parse_args(argv)

    timing = OUTPUT / "timing.json"
    if not options.report:
        gate(PROCESSES)
        started = time.monotonic()
        jobs = []
        for name in options.crossing:
            crossing = Crossing(name, OUTPUT / name)
            for task in options.task:
                (crossing.folder / f"{task}.json").unlink(missing_ok=True)
                jobs.append((crossing, task))

        # the ring's runs follow one another, so its chains start first
        jobs.sort(key=lambda item: TASKS.index(item[1]))
        # enough threads that the ring's pair of lock runs never waits on a thread
        with ThreadPoolExecutor(2 * PROCESSES + 2) as pool:
            list(pool.map(lambda item: attempt(*item), jobs))

        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        if options.crossing == list(CROSSINGS) and options.task == TASKS:
            timing.write_text(json.dumps({"cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
                                          "wall_minutes": (time.monotonic() - started) / 60}))

    rows = collect()
    spent = json.loads(timing.read_text()) if timing.is_file() else None
    write_csv(rows, OUTPUT / "results.csv")
    DOCUMENT.write_text(document(rows, spent))
    for row in rows:
        print(f"{row['crossing']:20s} {row['block']:8s} {row['figure']:18s} {number(row['value']):>10s} "
              f"{row['unit']:4s} {bounds(row):22s} {row['verdict']:5s} {row['note']}")
    if spent:
        print(f"cpu {spent['cpu_minutes']:.1f} min, wall {spent['wall_minutes']:.1f} min")
    misses = sum(row["verdict"] == "miss" for row in rows)
    if misses:
        print(f"{misses} figures missed or not measured", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
