"""Tuning-curve decks and readers for the VCO: frequency, swing, supply current and gm margin."""

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pasquad import calibration, measure, spice
from pasquad.waves import MeasurementError, read_figures, read_wrdata

BITS = 4
TOP_CODE = (1 << BITS) - 1
WINDOW = (0.5, 1.3)
STEPS_PER_CYCLE = 50
FASTEST_HZ = 3.6e9
SETTLE = 6e-9
STOP = 16e-9
SETTLED = 100e-9
SETTLED_STOP = 116e-9
TARGET_HZ = 3.0e9
COLD, HOT = -40.0, 85.0
NOMINAL_VDD = 1.8
LOW_VDD, HIGH_VDD = 1.71, 1.89
HOLD_VCTRLS = (0.3, 0.7, 1.1, 1.5)
# the points of one call are shared out over this many ngspice runs, side by side
RUNS = 4
PAIR = ("xvco.xm1.msky130_fd_pr__nfet_01v8_lvt", "xvco.xm2.msky130_fd_pr__nfet_01v8_lvt")


@dataclass(frozen=True)
class Point:
    code: int
    vctrl: float

    @property
    def name(self):
        return f"b{self.code:02d}_v{round(self.vctrl * 1000):04d}"


def bits(code):
    """Band pin levels, band0 first, for a code (higher code, more capacitance)."""
    if not 0 <= code <= TOP_CODE:
        raise MeasurementError(f"band code {code} outside 0..{TOP_CODE}")
    return [(code >> k) & 1 for k in range(BITS)]


def cells_around(vdd):
    """The VCO's real neighbours: the bias cell and the ring divider at trim 64, running."""
    trims = " ".join(f"trim{k}" for k in range(7))
    lines = [
        "* bias cell, its other outputs into their users' pmos diodes",
        "xbias on vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd_rest 0 bias",
    ]
    for pin in ("ib_cp", "ib_ota", "ib_cmp"):
        lines.append(f"xd_{pin} {pin} {pin} vdd_rest vdd_rest sky130_fd_pr__pfet_01v8 w=4 l=0.5 "
                     "ad=1.16 as=1.16 pd=8.58 ps=8.58")
    lines += [
        "* ring divider, trim code 64",
        f"xring lp lm {trims} ib_ring on ph0 ph90 ph180 ph270 vdd_rest 0 ringdiv",
    ]
    lines += [f"vtrim{k} trim{k} 0 {{{'vsup' if (64 >> k) & 1 else 0}}}" for k in range(7)]
    lines.append("* phase buffer inputs and wire (estimate)")
    lines += [f"cph{k} ph{k} 0 20f" for k in (0, 90, 180, 270)]
    return "\n".join(lines)


OUTSIDE = ["lp", "lm", "ct", "vctrl", "band0", "band1", "band2", "band3", "ib_vco", "on", "vdd_vco", "0"]


def deck(prelude, points, surroundings, folder, stop=STOP, margin=True, nodes=(), watched=(), condition=None,
         options=""):
    """One ngspice run that simulates every point, writing waves to NAME.txt and the ac probe to NAME.ac.

    The VCO has its own supply (vvco), so its current is read alone. The
    surroundings must sink ib_vco and may load lp and lm; they run from vdd_rest.
    At the watched points the vectors in nodes are also written, to NAME.nodes.
    A condition (temperature, supply) overrides the corner's own, and options
    go on an .options line (klu for the transients).
    """
    if not points:
        raise MeasurementError("no points to simulate")
    step = 1 / (FASTEST_HZ * STEPS_PER_CYCLE)
    first = points[0]
    lines = ["* vco tuning points", prelude]
    if options:
        lines.append(f".options {options}")
    if condition is None:
        lines.append(".param vsup={vdd}")
    else:
        lines += [f".temp {condition[0]:g}", f".param vsup={condition[1]:g}"]
    lines += [
        f".param vc={first.vctrl}",
        *[f".param b{k}={level}" for k, level in enumerate(bits(first.code))],
        "vvco vdd_vco 0 {vsup}",
        "vrest vdd_rest 0 {vsup}",
        "von on 0 {vsup}",
        f"xvco {' '.join(OUTSIDE)} vco",
        "xcoil lp lm ct 0 coil",
        "* control from the loop filter: its r3 and c3 less the pin (filter estimate)",
        "vctl ctl 0 {vc}",
        "rctl ctl vctrl 1.5k",
        "cctl vctrl 0 0.25p",
        "* band pins from logic drivers (driver estimate)",
        *[f"vband{k} bandsrc{k} 0 {{b{k}*vsup}}\nrband{k} bandsrc{k} band{k} 1k" for k in range(BITS)],
        "* start-up kick and differential probe",
        "ikick lm lp pulse(0 0.5m 0.1n 20p 20p 100p 1)",
        "iprobe lm lp dc 0 ac 1",
        surroundings,
        ".control",
        "set num_threads=1",
        spice.OP_FALLBACK,
    ]
    for point in points:
        lines.append(f"alterparam vc={point.vctrl:.6g}")
        lines += [f"alterparam b{k}={level}" for k, level in enumerate(bits(point.code))]
        lines.append("reset")
        if margin:
            lines += [
                "op",
                f"let gm1 = @m.{PAIR[0]}[gm]",
                f"let gm2 = @m.{PAIR[1]}[gm]",
                f"echo {point.name}_gm1 = $&gm1",
                f"echo {point.name}_gm2 = $&gm2",
                "ac lin 321 2.2g 3.8g",
                "let ydiff = 1/(v(lp)-v(lm))",
                f"wrdata {point.name}.ac real(ydiff) imag(ydiff)",
                "destroy all",
            ]
        lines += [
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata {point.name}.txt v(lp) v(lm) i(vvco)",
        ]
        if point in watched:
            lines.append(f"wrdata {point.name}.nodes " + " ".join(f"v({node})" for node in nodes))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    Path(folder).mkdir(parents=True, exist_ok=True)
    return "\n".join(lines) + "\n"


def oscillation(t, plus, minus, start=SETTLE):
    """Frequency (Hz) and differential peak (V) of a settled oscillation after start.

    Fails when the nodes do not oscillate, when too few cycles fall after start,
    or when the amplitude still moves by more than 3 % between the window's halves.
    """
    t = np.asarray(t, float)
    diff = np.asarray(plus, float) - np.asarray(minus, float)
    inside = t >= start
    if inside.sum() < 10:
        raise MeasurementError("waveform ends before the settling time")
    t, diff = t[inside], diff[inside]
    edges = measure.crossings(t, diff, 0.0, rising=True)
    if edges.size < 12:
        raise MeasurementError(f"{edges.size} rising edges after {start:g} s: not oscillating")
    peaks = np.array([diff[(t >= a) & (t < b)].max() for a, b in zip(edges[:-1], edges[1:])])
    troughs = np.array([-diff[(t >= a) & (t < b)].min() for a, b in zip(edges[:-1], edges[1:])])
    if peaks.min() < 0.05:
        raise MeasurementError(f"differential peak {peaks.min():.3g} V: not oscillating")
    half = peaks.size // 2
    early, late = peaks[:half].mean(), peaks[half:].mean()
    if abs(late - early) > 0.03 * late:
        raise MeasurementError(f"amplitude still moving: {early:.3f} V then {late:.3f} V")
    swing = 0.5 * (peaks.mean() + troughs.mean())
    return measure.frequency(edges), swing


def read_point(folder, point, vdd, start=SETTLE, stop=None):
    """{frequency, swing, current} of one point's waves (Hz, V differential peak, A from the VCO supply).

    With stop, only the waves up to stop are read, as if the run had ended there.
    """
    waves = read_wrdata(Path(folder) / f"{point.name}.txt", ["lp", "lm", "supply"])
    t, lp = waves["lp"]
    _, lm = waves["lm"]
    _, supply = waves["supply"]
    if stop is not None:
        kept = t <= stop * (1 + 1e-9)
        t, lp, lm, supply = t[kept], lp[kept], lm[kept], supply[kept]
    frequency, swing = oscillation(t, lp, lm, start)
    edges = measure.differential_crossings(t, lp, lm)
    edges = edges[edges >= start]
    current = -measure.average_power(t, supply, 1.0, edges[0], edges[-1])
    if current <= 0:
        raise MeasurementError(f"{point.name}: supply current {current:g} A is not drawn")
    return {"frequency": frequency, "swing": swing, "current": current}


def gm_margin(frequency, conductance, susceptance, gm_pair):
    """Startup margin: the pair's negative conductance over the tank's loss at resonance.

    conductance and susceptance are Re and Im of the differential admittance
    with the pair biased at its balanced point; gm_pair holds the two devices' gm.
    The pair presents -(gm1 + gm2)/4 across lp and lm, so the loss is the measured
    conductance plus that.
    """
    frequency = np.asarray(frequency, float)
    conductance = np.asarray(conductance, float)
    susceptance = np.asarray(susceptance, float)
    change = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if change.size != 1:
        raise MeasurementError(f"{change.size} resonances in the probe's sweep")
    k = change[0]
    share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    at_resonance = conductance[k] + share * (conductance[k + 1] - conductance[k])
    negative = sum(gm_pair) / 4
    if negative <= 0:
        raise MeasurementError("the pair has no gm")
    loss = at_resonance + negative
    if loss <= 0:
        raise MeasurementError(f"tank loss {loss:g} S is not positive")
    return negative / loss


def read_margin(folder, point, log):
    """gm margin of one point from its .ac file and the gm lines in the run.s log."""
    names = [f"{point.name}_gm1", f"{point.name}_gm2"]
    gm = read_figures(log, names)
    path = Path(folder) / f"{point.name}.ac"
    if not path.is_file():
        raise MeasurementError(f"{path}: no probe file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable probe sweep ({error})") from error
    if data.shape[1] != 4 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {data.shape} is not a probe sweep")
    return gm_margin(data[:, 0], data[:, 1], data[:, 3], [gm[name] for name in names])


def band_ranges(low, high):
    """fmin, fmax and the least overlap of adjacent bands, from each band's frequency at both window ends.

    low[code] and high[code] are frequencies at the window's low and high control
    voltage. The overlap of two bands is the common part of their ranges
    (negative for a gap); the least one over every adjacent pair is returned.
    """
    codes = sorted(low)
    if codes != list(range(TOP_CODE + 1)) or sorted(high) != codes:
        raise MeasurementError("every band needs both window ends")
    ranges = [(min(low[c], high[c]), max(low[c], high[c])) for c in codes]
    overlaps = [min(a[1], b[1]) - max(a[0], b[0]) for a, b in zip(ranges[:-1], ranges[1:])]
    return low[TOP_CODE], high[0], min(overlaps)


def nearest_band(at_vmid, target=3.0e9):
    """The code whose frequency at vmid is nearest the target (the lower code on a tie)."""
    if not at_vmid:
        raise MeasurementError("no band frequencies")
    return min(sorted(at_vmid), key=lambda code: abs(at_vmid[code] - target))


def slopes(vctrl, frequency):
    """Local gains (Hz/V) between neighbouring control voltages, in order of voltage."""
    order = np.argsort(vctrl)
    vctrl = np.asarray(vctrl, float)[order]
    frequency = np.asarray(frequency, float)[order]
    if vctrl.size < 3:
        raise MeasurementError("a tuning curve needs three points")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("repeated control voltage")
    return np.diff(frequency) / np.diff(vctrl)


def kvco_points(vmid, half=0.35, step=0.1):
    """Control voltages over vmid +- half, every step, both ends included."""
    count = int(round(2 * half / step))
    if not math.isclose(count * step, 2 * half):
        raise MeasurementError("half-range is not a whole number of steps")
    return [round(vmid - half + k * step, 6) for k in range(count + 1)]


def devices(cell_text, cell="vco"):
    """(name, drain, gate, source, body) of every kit MOS in a subcircuit, with its port list."""
    ports, found, inside = None, [], False
    for line in cell_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0].lower().startswith("x") and len(words) > 5 and "fet_01v8" in words[5]:
            found.append(tuple(words[:5]))
    if ports is None or not found:
        raise MeasurementError(f"no devices of {cell} found")
    return ports, found


def nets(ports, outside, instance="xvco"):
    """Map a cell's net to the deck's vector name: ports to the nets they are wired to."""
    wiring = dict(zip(ports, outside))
    return lambda net: wiring.get(net, f"{instance}.{net}")


def stress(waves, rows, name_of):
    """Largest |Vds|, |Vgs| or |Vgd| over every device and time, with the device and terminal pair.

    waves maps a deck vector name to its values ("0" is ground); rows come from devices().
    """
    def value(net):
        key = name_of(net)
        if key == "0":
            return 0.0
        if key not in waves:
            raise MeasurementError(f"no wave for net {net} ({key})")
        return np.asarray(waves[key], float)

    worst = (-1.0, "", "")
    for name, drain, gate, source, _ in rows:
        d, g, s = value(drain), value(gate), value(source)
        for pair, difference in (("ds", d - s), ("gs", g - s), ("gd", g - d)):
            peak = float(np.max(np.abs(difference)))
            if peak > worst[0]:
                worst = (peak, name, pair)
    return worst


CELL = spice.ROOT / "cells" / "vco.spice"
# this process's runs by folder: a lock, the decks and their joined log once done
FOLDERS = {}
FOLDERS_GUARD = threading.Lock()


def run_points(corner, points, name, margin=False, watched=(), surroundings=None, settle=SETTLE, stop=STOP,
               condition=None, runs=RUNS, options="", short=False):
    """Simulate points at a spice.Corner and read each: frequency, swing, current, and margin or stress if asked.

    The varactor's coupling capacitors charge to the swing with a time constant
    of about 36 ns (typical), which lowers the frequency by about 7 MHz: the
    default window reads a few MHz high, and SETTLED to SETTLED_STOP reads the
    settled oscillator. A condition (temperature, supply) runs the points away
    from the corner's own. The points are shared out over at most runs ngspice
    runs. With short, a longer run also gives each point's reading over the
    short window, SETTLE to STOP (result["short"], with its stress over the
    same span), which is the short run's own reading to the last digit.

    A folder's decks are run once: a call that asks for the same decks, done or
    still running, waits for them and reads their files. A call with other decks
    waits for the folder and runs its own there.
    """
    ports, rows = devices(CELL.read_text())
    name_of = nets(ports, OUTSIDE)
    nodes = sorted({name_of(net) for row in rows for net in row[1:4]} - {"0"})
    folder = corner.folder / name
    vdd = corner.vdd if condition is None else condition[1]
    around = cells_around(vdd) if surroundings is None else surroundings
    groups = [points[k::runs] for k in range(min(runs, len(points)))]
    parts = [name] if len(groups) == 1 else [f"{name}_{k}" for k in range(len(groups))]
    decks = [(part, deck(corner.prelude(), group, around, folder, stop=stop, margin=margin, nodes=nodes,
                         watched=watched, condition=condition, options=options))
             for group, part in zip(groups, parts)]
    with FOLDERS_GUARD:
        entry = FOLDERS.setdefault(folder, [threading.Lock(), None, ""])
    with entry[0]:
        if entry[1] != decks:
            entry[1] = None
            with ThreadPoolExecutor(len(decks)) as pool:
                entry[2] = "\n".join(pool.map(lambda item: spice.run(item[1], item[0], folder), decks))
            entry[1] = decks
        log = entry[2]

        # read under the folder's lock, which a call with other decks waits for
        results = {}
        for point in points:
            result = read_point(folder, point, vdd, start=settle)
            if margin:
                result["margin"] = read_margin(folder, point, log)
            if short:
                result["short"] = read_point(folder, point, vdd, start=SETTLE, stop=STOP)
            if point in watched:
                waves = read_wrdata(folder / f"{point.name}.nodes", nodes)
                settled = {key: value[waves[key][0] >= settle / 2] for key, (_, value) in waves.items()}
                result["stress"] = stress(settled, rows, name_of)
                if short:
                    span = {key: value[(time >= SETTLE / 2) & (time <= STOP * (1 + 1e-9))]
                            for key, (time, value) in waves.items()}
                    result["short"]["stress"] = stress(span, rows, name_of)
            results[point] = result
    return results


def tuning_curve(corner, band, vctrls, name="tuning"):
    """Frequency (Hz) at each control voltage on one band, with the VCO's real neighbours."""
    points = [Point(band, round(vctrl, 6)) for vctrl in vctrls]
    results = run_points(corner, points, name)
    return [results[point]["frequency"] for point in points]


def hold_pairs(temp, vdd):
    """Pairs of (temperature, supply) at which a part is calibrated and then run, in either order.

    The first pair holds the supply and swaps the temperature extreme; the second
    is the far extreme, which swaps the supply's end too. A corner on a
    temperature extreme is one end of both pairs. At the typical corner the
    nominal supply is held, and the far pair is cold with the high supply
    against hot with the low one.
    """
    other = HIGH_VDD if vdd < NOMINAL_VDD else LOW_VDD
    if temp >= HOT:
        return [((HOT, vdd), (COLD, vdd)), ((HOT, vdd), (COLD, other))]
    if temp <= COLD:
        return [((COLD, vdd), (HOT, vdd)), ((COLD, vdd), (HOT, other))]
    return [((COLD, vdd), (HOT, vdd)), ((COLD, HIGH_VDD), (HOT, LOW_VDD))]


def control_for(vctrls, frequencies, target_hz):
    """Control voltage at which a rising tuning curve reaches target_hz; its end segments extend past its ends."""
    order = np.argsort(vctrls)
    vctrl = np.asarray(vctrls, float)[order]
    frequency = np.asarray(frequencies, float)[order]
    if vctrl.size < 2 or not np.all(np.isfinite(frequency)):
        raise MeasurementError("a tuning curve needs two finite points")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("tuning curve does not rise with the control voltage")
    if target_hz < frequency[0]:
        k = 0
    elif target_hz > frequency[-1]:
        k = vctrl.size - 2
    else:
        return float(np.interp(target_hz, frequency, vctrl))
    slope = (frequency[k + 1] - frequency[k]) / (vctrl[k + 1] - vctrl[k])
    return float(vctrl[k] + (target_hz - frequency[k]) / slope)


def hold(calibrated_hz, residual_hz, vctrls, frequencies):
    """Lowest and highest control voltage that keep the target where the part runs.

    calibrated_hz is the chosen band's frequency at vmid where the band was
    chosen, and the part's own band may sit up to residual_hz above or below the
    target there. The band's tuning curve where the part runs (vctrls,
    frequencies) is shifted by the same amount, so the part needs the control
    voltage at which the curve reaches calibrated_hz - residual_hz (its band
    fast) or calibrated_hz + residual_hz (its band slow).
    """
    if residual_hz < 0:
        raise MeasurementError(f"negative residual {residual_hz:g} Hz")
    return (control_for(vctrls, frequencies, calibrated_hz - residual_hz),
            control_for(vctrls, frequencies, calibrated_hz + residual_hz))


def condition_name(condition):
    temp, vdd = condition
    return f"{'m' if temp < 0 else 'p'}{abs(temp):g}c_{round(vdd * 1000)}mv"


def band_search(simulate, guess, rounds=TOP_CODE + 1):
    """The logic's band search at vmid (calibration.decide), simulating only the codes around its answer.

    simulate(codes) gives {code: frequency (Hz)} for a list of codes. A higher
    code runs slower, so the binary steps keep the slowest code that still
    counts the window, whichever trials they take, and only that code and its
    slower neighbour need simulating. The walk starts at guess and guess + 1
    and moves one code a round. A trial that was not simulated is counted at
    its nearest simulated code on its own side of the target, which its count
    passes or fails alike. Returns the chosen code, its judged neighbour and
    every simulated frequency.
    """
    known = {}

    def fast(code):
        window = calibration.STEP_WINDOW
        return calibration.count(known[code] / calibration.DIVIDE, window) >= window

    start = min(max(guess, 0), TOP_CODE - 1)
    wanted = [start, start + 1]
    for _ in range(rounds):
        missing = sorted(set(wanted) - known.keys())
        if missing:
            found = simulate(missing)
            if sorted(found) != missing:
                raise MeasurementError(f"band search asked for codes {missing}, got {sorted(found)}")
            known.update(found)
        codes = sorted(known)
        if any(known[b] >= known[a] for a, b in zip(codes, codes[1:])):
            raise MeasurementError("band frequencies do not fall as the code rises: "
                                   + ", ".join(f"{c} {known[c] / 1e9:.4f} GHz" for c in codes))
        faster = [code for code in codes if fast(code)]
        kept = max(faster) if faster else 0
        if faster and kept < TOP_CODE and kept + 1 not in known:
            wanted = [kept + 1]
        elif not faster and 0 not in known:
            wanted = [codes[0] - 1]
        else:
            neighbour = kept + 1 if kept < TOP_CODE else kept - 1
            if neighbour in known:
                break
            wanted = [neighbour]
    else:
        raise MeasurementError(f"band search unfinished after {rounds} rounds")

    slow = kept + 1 if faster else 0

    def counts_of(code, window):
        stand_in = code if code in known else kept if code < kept else slow
        return calibration.count(known[stand_in] / calibration.DIVIDE, window)

    decision = calibration.decide(counts_of, BITS, final_window=calibration.BAND_FINAL_WINDOW)
    if decision.kept != kept:
        raise MeasurementError(f"band search kept {decision.kept}, the walk {kept}")
    neighbour = next(code for code in decision.counts if code != decision.code)
    return decision.code, neighbour, known


def crossing(frequencies, target_hz=TARGET_HZ):
    """The slowest code at or above target_hz in {code: frequency}, or -1 when every code is below it."""
    above = [code for code, frequency in frequencies.items() if frequency >= target_hz]
    return max(above) if above else -1


def hold_outer(calibrated_hz, residual_hz, inner, vctrls=HOLD_VCTRLS):
    """The outer control voltages of a hold curve that hold() reads, given its inner points.

    inner maps each of vctrls[1:-1] to its frequency. A target inside the
    inner span is read between inner points, and one beyond it from the outer
    segment on its side, whether inside that segment or extended past its end.
    """
    if sorted(inner) != sorted(vctrls[1:-1]):
        raise MeasurementError(f"inner points {sorted(inner)} are not {sorted(vctrls[1:-1])}")
    targets = (calibrated_hz - residual_hz, calibrated_hz + residual_hz)
    outer = []
    if min(targets) < inner[vctrls[1]]:
        outer.append(vctrls[0])
    if max(targets) > inner[vctrls[-2]]:
        outer.append(vctrls[-1])
    return outer
