"""Closed loop at the corner that signoff set: settling run and the whole transistor deck's own lock point, then its ten cycles and phase step."""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pasquad import fit as fitting
from pasquad import loop, measure, model, spice
from pasquad.fit import pins
from pasquad.waves import MeasurementError, read_wrdata

F_VCO = 3.0e9
RATIO = 32
REF_PERIOD = RATIO / F_VCO
REF_EDGE = 200e-12
STEP_PRESET = 1.0e-9
SETTLE_STOP = 3.2e-6
WARMUP = 120e-9
WARM_CYCLES = 4
# vctrl that held the whole deck at 3 GHz with the pump off, less the fit's, in each corner's last runs
WARM_OFFSET = {"tt": 0.0661, "ss": 0.0644, "ff": 0.0772}
TEN_PRESET = 10e-12
TEN_CYCLES = 10
# The whole deck's lock point in each corner's last runs: codes, warm-up vctrl, way of starting
# (index into START), first fb edge after the warm-up, reference buffer delay and static phase
# error. The ten cycles and the step run start from it before the chain has found its own, and
# are kept only when the chain's lock point gives the same decks.
LOCK_POINT = {
    "tt": dict(band=6, trim=33, vctrl=1.05845, start=0, first=1.246607693559527e-07,
               delay=1.3183406990610806e-10, offset=-2.6807229371284734e-11),
    "ss": dict(band=2, trim=9, vctrl=0.925535, start=0, first=1.2476086977043916e-07,
               delay=1.5469667233158572e-10, offset=-2.994303176405572e-11),
    "ff": dict(band=9, trim=58, vctrl=0.919633, start=0, first=1.246133593021334e-07,
               delay=1.1158646876365679e-10, offset=-1.2502316004532835e-11),
}
# Phase errors (fb - ref) set at the reference after the pump turns on, each held for LOCK_BLOCK
# cycles, that find the whole deck's own lock point. The charge of one pulse takes about two
# cycles to spread from C2 and the VCO's input to C1, and the corner's R and C are not the nominal
# ones that the charge is read with, so only whole blocks are read. The first cycle is left out
# because the pump's enable still settles in it.
LOCK_LAGS = (40e-12, -40e-12, 40e-12)
LOCK_BLOCK = 4
# a sweep that rides on a warm-up is placed from the run before, and is read only when its
# first cycle lands this close to fb on ref
LOCK_PLACED = 30e-12
# The filter's voltages are read as their mean over nine VCO cycles, because vctrl carries the
# VCO's 6 GHz ripple (about 180 mV peak to peak at ff, 170 fC on the VCO's input).
SPAN = 3e-9
# The whole deck's phase step is 200 ps: its first pump pulse (0.12 pC) moves vcp by a fifth of
# what the settling run's 1 ns does, so vcp stays well inside the pump's window, and it is a
# few hundred times the reading's resolution and 20 times the ten cycles' preset, whose tail
# is still in the offset taken before the step.
STEP = 200e-12
RESPONSE = 2e-6
HOLD = 4
# the specification's line for settling on the whole deck, in CPU minutes a corner
SETTLE_BUDGET_MINUTES = 30
# the VCO's control input at its operating point, which is the whole of the filter's C3
VCO_INPUT = 0.96e-12
# Ways to start the whole deck, tried in turn until the operating point converges with the
# presets held (doc/notes/loop-operating-point-hang.md): the start-up kick on the VCO's outputs
# (V on lp, lm), whether the filter is preset at all three nodes or at C1 alone (R1 and R3 carry
# it to the others in DC), and a 1e12 ohm shunt on every node (1 pA/V) or none.
START = (((1.2, 0.8), True, None), ((1.2, 0.8), True, "1e12"), ((1.2, 0.8), False, None),
         ((1.2, 0.8), False, "1e12"), ((1.25, 0.75), True, "1e12"), ((1.15, 0.85), False, "1e12"),
         ((1.3, 0.7), True, None), ((1.1, 0.9), False, None), ((1.35, 0.65), False, "1e12"))
BEHAVIOURAL = spice.ROOT / "benches" / "behavioural"
TOP = spice.ROOT / "cells" / "pasquad.spice"


def front_end(corner, pump_at):
    """Reference, bias, PFD, pump and filter on transistors, wired as in the top cell.

    The pump is enabled at pump_at, between reference edges, as the logic does at
    acquisition, so the PFD has settled out of its power-up state by then.
    """
    return "\n".join([
        corner.prelude(),
        "vdd vdd 0 {vdd}",
        f"vref refsrc 0 pulse(0 {{vdd}} {{refdelay}} {REF_EDGE:g} {REF_EDGE:g} "
        f"{REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD:.6g})",
        "rref refsrc ref_in 50",
        "cpad ref_in 0 0.5p",
        "xrefbuf ref_in ref_pfd ref_clk vdd 0 refbuf",
        "cw_ref_clk ref_clk 0 20f",
        "xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias",
        "xpfd ref_pfd fb_pfd up upb dn dnb vdd 0 pfd",
        f"ven ensrc 0 pwl(0 0 {pump_at:.6g} 0 {pump_at + 100e-12:.6g} {{vdd}})",
        "ren ensrc cp_en 500",
        "xcp up upb dn dnb ib_cp ib_ota vmid 0 cp_en vcp vdd 0 cp",
        "xlpf vcp vctrl 0 lpf",
    ])


def settling_deck(corner, v0, coefficients, vlock):
    """Behavioural VCO and dividers fitted at this corner, the rest on transistors."""
    a = list(coefficients) + [0.0] * 4
    f0 = a[0]
    phase0 = -STEP_PRESET / REF_PERIOD

    # divider held low until a quarter cycle before its first edge after the second reference edge
    first = STEP_PRESET
    while first <= 2 * REF_PERIOD + REF_EDGE:
        first += REF_PERIOD
    start = first - REF_PERIOD / 4
    return "\n".join([
        "* pasquad loop settling run, behavioural vco and dividers",
        f".param refdelay={REF_PERIOD:.6g}",
        front_end(corner, 2.5 * REF_PERIOD),
        f".include {BEHAVIOURAL / 'vco_model.spice'}",
        f".include {BEHAVIOURAL / 'divider_model.spice'}",
        f"xvco vctrl theta 0 vco_model f0={f0:.9g} a1={a[1]:.6g} a2={a[2]:.6g} a3={a[3]:.6g} "
        f"v0={v0:.6g} cin={VCO_INPUT:g}",
        f"xdiv theta fb_pfd vdd 0 divider_model f0={f0:.9g} ratio={RATIO} phase0={phase0:.6g} "
        f"sharpness=100 rout=100 start={start:.6g}",
        f".ic v(theta)=0 v(vcp)={vlock:.6g} v(vctrl)={vlock:.6g} "
        f"v(xlpf.c1top)={vlock:.6g}",
        ".options method=trap",
        f".tran 50p {SETTLE_STOP:.6g} 0 50p",
        ".control",
        "set num_threads=1",
        spice.OP_FALLBACK,
        "run",
        "wrdata settle.txt v(ref_pfd) v(fb_pfd) v(vctrl)",
        "quit",
        ".endc",
        ".end",
    ])


def reference(corner, refdelay, stop, delay=None):
    """The reference source, 200 ps edges through 50 ohm; edge k comes delay(k) late when delay is given."""
    if delay is None:
        return (f"vref refsrc 0 pulse(0 {{vdd}} {{refdelay}} {REF_EDGE:g} {REF_EDGE:g} "
                f"{REF_PERIOD / 2 - REF_EDGE:.6g} {REF_PERIOD:.6g})")
    points = ["0 0"]
    for k in range(int((stop - refdelay) / REF_PERIOD) + 1):
        rise = refdelay + k * REF_PERIOD + delay(k)
        fall = rise + REF_PERIOD / 2
        points += [f"{rise:.10g} 0", f"{rise + REF_EDGE:.10g} {corner.vdd:g}",
                   f"{fall:.10g} {corner.vdd:g}", f"{fall + REF_EDGE:.10g} 0"]
    rows = [" ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    return "vref refsrc 0 pwl(" + "\n+ ".join(rows) + ")"


FULL_VECTORS = ("v(xtop.ref_pfd)", "v(xtop.fb_pfd)", "v(xtop.lp)", "v(xtop.lm)", "i(vdd)",
                "v(xtop.vcp)", "v(xtop.xlpf.c1top)", "v(xtop.vctrl)")
FULL_WAVES = ["ref", "fb", "lp", "lm", "supply", "vcp", "c1", "vctrl"]


def full_deck(corner, band, trim, vctrl, refdelay, pump_at, stop, title, start=START[0], probe=False,
              delay=None):
    """Every analog block on transistors through the top cell, pump enabled at pump_at.

    A probe deck stops after two steps and saves nothing: it only shows whether the
    operating point converges with the presets held.
    """
    step = 1 / (F_VCO * 50)
    kick, every_node, shunt = start
    preset = (f"v(xtop.vcp)={vctrl:.6g} v(xtop.vctrl)={vctrl:.6g} " if every_node else "")
    saved = "* probe: operating point only" if probe else "wrdata full.txt " + " ".join(FULL_VECTORS)
    codes = {**pins("band", band, 4), **pins("trim", trim, 7)}
    ports = (["ref_in", "mon_clk", "vdd", "vdd", "vdd", "cp_en", "0"] + [k for k in codes]
             + ["i", "q", "ib", "qb", "ref_clk", "fb_clk", "qsign", "vdd", "0"])
    return "\n".join([
        f"* pasquad loop, {title}",
        f".param refdelay={refdelay:.6g}",
        corner.prelude(spice.LOADS / "lanes.spice", TOP),
        "vdd vdd 0 {vdd}",
        reference(corner, refdelay, stop, delay),
        "rref refsrc ref_in 50",
        "cpad ref_in 0 0.5p",
        "* logic outputs through their drivers (driver estimate)",
        "vlanes vdd_lanes 0 {vdd}",
        f"vmon monsrc 0 pulse(0 {{vdd}} {REF_PERIOD * 32:.6g} 100p 100p {REF_PERIOD * 32:.6g} "
        f"{REF_PERIOD * 64:.6g})",
        "rmon monsrc mon_clk 500",
        f"ven ensrc 0 pwl(0 0 {pump_at:.6g} 0 {pump_at + 100e-12:.6g} {{vdd}})",
        "ren ensrc cp_en 500",
        *[f"v{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in codes.items()],
        f"xtop {' '.join(ports)} pasquad",
        *[f"xload_{out} {out} vdd_lanes 0 phase_load" for out in ("i", "q", "ib", "qb")],
        "cw_ref_clk ref_clk 0 20f",
        "cw_fb_clk fb_clk 0 20f",
        f".ic {preset}v(xtop.xlpf.c1top)={vctrl:.6g} "
        f"v(xtop.lp)={kick[0]:g} v(xtop.lm)={kick[1]:g} v(xtop.ph0)={corner.vdd:g} v(xtop.ph180)=0",
        ".options method=trap klu" + (f" rshunt={shunt}" if shunt else ""),
        # only the written vectors are kept: all 2800 of the deck would take 8 GB over the step run
        ".save " + " ".join(FULL_VECTORS),
        f".tran {step:.4g} {2 * step if probe else stop:.6g} 0 {step:.4g}",
        ".control",
        "set num_threads=1",
        spice.OP_FALLBACK,
        "run",
        saved,
        "quit",
        ".endc",
        ".end",
    ])


def run_full(corner, name, start=None, timeout=1800, cancel=None, queued=None, **deck):
    """Run the whole deck; without a given start, the first of START whose operating point holds.

    Returns the waves, the main run's ngspice CPU seconds and the start used.
    """
    folder = corner.folder / name
    if start is None:
        for trial, candidate in enumerate(START):
            try:
                spice.run(full_deck(corner, title=f"{name} probe", start=candidate, probe=True, **deck),
                          f"probe{trial}", folder)
            except spice.OperatingPointLost:
                continue
            start = candidate
            break
        else:
            raise MeasurementError(f"{name}: no way of starting gives an operating point with the presets")
    log = spice.run(full_deck(corner, title=name, start=start, **deck), name, folder, timeout=timeout, cancel=cancel,
                    queued=queued)
    return read_wrdata(folder / "full.txt", FULL_WAVES), log.cpu_s, start


def edges(waves, name, vdd):
    t, v = waves[name]
    return measure.crossings(t, v, vdd / 2)


def warm_up(corner, band, trim, vfit, kvco):
    """vctrl that holds the whole transistor deck at 3 GHz with the pump off, from repeated pump-off runs.

    The first run starts from the fit's vctrl moved by the corner's WARM_OFFSET.
    Each run moves vctrl by the frequency error over the gain (the fitted one,
    then the slope between the last two runs) until the VCO is within 0.15 MHz
    of 3 GHz over the WARM_CYCLES reference cycles after WARMUP. The way of
    starting is probed for on the first run only.

    The second run goes on past its frequency window with the pump on and the
    reference swept as own_lock sweeps it, placed from the first run
    (swept_deck). Returns the warm-up and the lock point of that sweep, or None
    when there was none or it could not be read.
    """
    stop = WARMUP + WARM_CYCLES * REF_PERIOD
    tried = []
    vctrl, start, before, own = vfit + WARM_OFFSET.get(corner.name, 0.0), None, None, None
    for attempt in range(4):
        deck = dict(band=band, trim=trim, vctrl=vctrl, refdelay=REF_PERIOD, pump_at=stop, stop=stop)
        sweep = swept_deck(corner, before, stop) if attempt == 1 else None
        if sweep:
            deck.update(sweep["deck"])
        try:
            waves, _, start = run_full(corner, f"warm{attempt}", start=start, **deck)
        except spice.OperatingPointLost:
            waves, _, start = run_full(corner, f"warm{attempt}", **deck)
        frequency = measure.frequency(vco_edges(waves, after=WARMUP, until=stop))
        warm = {"waves": waves, "vctrl": vctrl, "frequency": frequency, "stop": stop, "start": start,
                "runs": attempt + 1, "refdelay": deck["refdelay"], "pump_at": deck["pump_at"]}
        if sweep:
            own = swept_lock(corner, waves, sweep)
        if abs(frequency - F_VCO) < 0.15e6:
            return warm, own
        before = warm
        tried.append((vctrl, frequency))
        if len(tried) > 1 and tried[-1][0] != tried[-2][0]:
            slope = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            kvco = slope if slope > 0.5 * kvco else kvco
        vctrl += (F_VCO - frequency) / kvco
    raise MeasurementError(f"VCO still at {frequency / 1e9:.6f} GHz after {len(tried)} pump-off runs")


def swept_deck(corner, before, stop):
    """The lock sweep of own_lock after a warm-up's frequency window, placed from the warm-up before it.

    The next run is aimed at 3 GHz, so its fb edges are the earlier run's, carried
    on past that run's end at its own frequency and brought forward by the phase
    that 3 GHz gains over it. The placement only needs to be good to a few tens of
    picoseconds, because the lock point is read from the phase errors measured at
    the pins.
    """
    fb = edges(before["waves"], "fb", corner.vdd)
    fb = fb[(fb > WARMUP - REF_PERIOD / 2) & (fb < before["pump_at"])]
    if not fb.size:
        raise MeasurementError("warm-up with no fb edge after its settling")
    later = fb[-1] + RATIO / before["frequency"] * np.arange(1, 5)
    later -= (F_VCO - before["frequency"]) / F_VCO * later
    first = later[later - REF_PERIOD / 2 >= stop][0]
    refdelay, index = reference_placement(first, refbuf_delay(corner, before), 0.0)
    lags = [0.0] + [lag for lag in LOCK_LAGS for _ in range(LOCK_BLOCK)]
    sweep = {index + k: -lag for k, lag in enumerate(lags)}
    pump_at = first - REF_PERIOD / 2
    deck = dict(refdelay=refdelay, pump_at=pump_at, stop=first + (len(lags) + 0.5) * REF_PERIOD,
                delay=lambda k: sweep.get(k, 0.0))
    return {"deck": deck, "pump_at": pump_at, "cycles": len(lags)}


def swept_lock(corner, waves, sweep):
    """The lock point of a warm-up's sweep, or None when its first cycle lands more than LOCK_PLACED off."""
    try:
        own = lock_reading(corner, waves, sweep["pump_at"], sweep["cycles"])
    except MeasurementError as error:
        print(f"lock point not read from the warm-up: {error}", flush=True)
        return None
    if abs(own["placed"]) > LOCK_PLACED:
        print(f"lock point not read from the warm-up: first cycle {own['placed'] * 1e12:.1f} ps off", flush=True)
        return None
    return own


def refbuf_delay(corner, warm):
    """Median delay from the reference source's mid-edge to ref at the pins, over the edges before the pump turns on."""
    ref = edges(warm["waves"], "ref", corner.vdd)
    ref = ref[ref < warm["pump_at"]]
    if not ref.size:
        raise MeasurementError("no reference edge before the pump turns on")
    late = (ref - warm["refdelay"] - REF_EDGE / 2 + REF_PERIOD / 2) % REF_PERIOD - REF_PERIOD / 2
    return float(np.median(late))


def reference_placement(fb_edge, delay, lag):
    """Reference delay that puts ref at the pins lag ahead of fb_edge, and the index of that reference edge."""
    placed = fb_edge - lag - delay - REF_EDGE / 2
    refdelay = placed - REF_PERIOD * np.floor(placed / REF_PERIOD - 1)
    return refdelay, int(round((placed - refdelay) / REF_PERIOD))


def lock_edge(corner, warm):
    """The warm-up's first fb edge after WARMUP, which the whole deck's runs are placed from, and the reference buffer's delay."""
    fb = edges(warm["waves"], "fb", corner.vdd)
    fb = fb[fb > WARMUP - REF_PERIOD / 2]
    if not fb.size:
        raise MeasurementError("warm-up with no fb edge after its settling")
    return float(fb[0]), refbuf_delay(corner, warm)


def placement(first, delay, lag):
    """Reference delay that puts fb lag behind ref at the pins when the pump turns on, half a cycle before first.

    Returns the delay, the index of the first reference edge after the pump turns on
    and the pump's enable time.
    """
    refdelay, index = reference_placement(first, delay, lag)
    return refdelay, index, first - REF_PERIOD / 2


def own_lock(corner, band, trim, warm):
    """The whole deck's own static phase error (fb - ref) and the pump's net charge a cycle per second of it.

    The reference is placed for fb on ref at the pins, and after the first
    cycle with the pump on, its edges are moved so that fb lags them by each
    of LOCK_LAGS in turn for LOCK_BLOCK cycles. Every block gives its mean
    phase error at the pins and its net charge a cycle into the filter.
    """
    first, delay = lock_edge(corner, warm)
    refdelay, index, pump_at = placement(first, delay, 0.0)
    lags = [0.0] + [lag for lag in LOCK_LAGS for _ in range(LOCK_BLOCK)]
    sweep = {index + k: -lag for k, lag in enumerate(lags)}
    cycles = len(lags)
    stop = first + (cycles + 0.5) * REF_PERIOD
    waves, _, _ = run_full(corner, "lock", start=warm["start"], timeout=7200, band=band, trim=trim,
                           vctrl=warm["vctrl"], refdelay=refdelay, pump_at=pump_at, stop=stop,
                           delay=lambda k: sweep.get(k, 0.0))
    return lock_reading(corner, waves, pump_at, cycles)


def lock_reading(corner, waves, pump_at, cycles):
    """Lock point of a sweep whose pump turns on at pump_at, and the first cycle's phase error (placed)."""
    ref = edges(waves, "ref", corner.vdd)
    fb = edges(waves, "fb", corner.vdd)
    ref = ref[ref >= pump_at]
    if ref.size < cycles + 1:
        raise MeasurementError(f"{ref.size} reference edges after the pump turned on, {cycles + 1} needed")
    errors, charges = [], []
    for start in range(1, cycles, LOCK_BLOCK):
        errors.append(float(np.mean(measure.phase_errors(ref[start:start + LOCK_BLOCK], fb))))
        window = (ref[start] - REF_PERIOD / 2, ref[start + LOCK_BLOCK] - REF_PERIOD / 2)
        charges.append(filter_charge(waves, window) / LOCK_BLOCK)
    zero, slope = loop.lock_point(errors, charges)
    return {"offset": zero, "slope": slope, "errors": errors, "charges": np.asarray(charges),
            "placed": float(measure.phase_errors(ref[:1], fb)[0])}


def whole_decks(band, trim, vctrl, start, first, delay, offset, respond):
    """The whole deck's ten cycles and, when respond, its step run, as run_full's arguments.

    Both repeat the warm-up from its start. For the ten cycles the reference is
    placed so that fb lags it by offset + TEN_PRESET when the pump turns on, a
    departure from lock that the pump's net charge over the ten cycles must
    reduce. The step run places it at offset, reads the static error over the
    HOLD cycles after the first (the pump's enable still settles in it), then
    moves every reference edge STEP later and goes on for RESPONSE.
    """
    codes = dict(band=band, trim=trim, vctrl=vctrl, start=start)
    refdelay, _, pump_at = placement(first, delay, offset + TEN_PRESET)
    decks = {"ten": dict(codes, refdelay=refdelay, pump_at=pump_at, stop=first + (TEN_CYCLES + 1.5) * REF_PERIOD)}
    if respond:
        refdelay, index, pump_at = placement(first, delay, offset)
        stepped = index + 1 + HOLD
        decks["step"] = dict(codes, refdelay=refdelay, pump_at=pump_at,
                             stop=first + (1 + HOLD) * REF_PERIOD + RESPONSE + 1.5 * REF_PERIOD,
                             delay=lambda k: STEP if k >= stepped else 0.0)
    return decks


def start_whole(corner, decks, pool, started):
    """Start each of decks' runs on pool, and return once each has its place in the queue for a core.

    Returns each run's deck text and future. Every run's future and cancel event is
    added to started, so that a failed bench can stop what it no longer needs.
    """
    runs = {}
    for name, deck in decks.items():
        cancel, queued = threading.Event(), threading.Event()
        future = pool.submit(run_full, corner, name, timeout=14400, cancel=cancel, queued=queued, **deck)
        started.append((future, cancel))
        runs[name] = (full_deck(corner, title=name, **deck), future, cancel)
        while not (queued.wait(0.2) or future.done()):
            pass
    return runs


def whole_runs(corner, decks, ahead, pool, started):
    """Each deck's waves and CPU seconds, from the run started ahead where its deck is the same, else run now."""
    wanted = {}
    for name, deck in decks.items():
        text = full_deck(corner, title=name, **deck)
        if name in ahead and ahead[name][0] == text:
            print(f"whole deck {name}: the run started from the corner's last lock point is kept", flush=True)
            wanted[name] = ahead[name][1]
            continue
        if name in ahead:
            print(f"whole deck {name}: the run started from the corner's last lock point is stopped, "
                  f"its deck differs from the chain's", flush=True)
            ahead[name][2].set()
            try:
                ahead[name][1].result()
            except MeasurementError:
                pass
        wanted[name] = start_whole(corner, {name: deck}, pool, started)[name][1]
    return {name: future.result()[:2] for name, future in wanted.items()}


def ten_reading(corner, waves, deck, offset):
    """Divide ratio, the pump's correction sign and power over the ten cycles, with their preset and charge."""
    ref, fb = edges(waves, "ref", corner.vdd), edges(waves, "fb", corner.vdd)
    pump_at, stop = deck["pump_at"], deck["stop"]
    ref = ref[ref < stop - REF_PERIOD / 2]
    later = ref[ref >= pump_at]
    if later.size < TEN_CYCLES + 1:
        raise MeasurementError(f"{later.size} reference edges after the pump turned on")
    preset = float(measure.phase_errors(later[:1], fb)[0]) - offset
    ratio = loop.divide_ratio(ref, vco_edges(waves), pump_at, TEN_CYCLES)
    charge = filter_charge(waves, (pump_at - SPAN / 2, later[TEN_CYCLES] - REF_PERIOD / 2))
    t, supply = waves["supply"]
    power = -measure.average_power(t, supply, corner.vdd, later[0], later[TEN_CYCLES])
    return {"tran_ratio": ratio, "tran_sign": loop.correction_sign(preset, charge),
            "power_mw": power * 1e3, "ten_preset_ps": preset * 1e12, "ten_charge_fc": charge * 1e15}


def step_reading(corner, waves, deck):
    """The phase error's response to the reference step, and the static error before it."""
    ref, fb = edges(waves, "ref", corner.vdd), edges(waves, "fb", corner.vdd)
    ref = ref[ref < deck["stop"] - REF_PERIOD / 2]
    stepped = int(np.searchsorted(ref, deck["pump_at"])) + 1 + HOLD
    times, response, static = loop.step_response(ref, fb, stepped, STEP, before=HOLD)
    return {"times": times, "response": response, "step_offset_ps": static * 1e12}


def vco_edges(waves, after=0.0, until=np.inf):
    t, lp = waves["lp"]
    found = measure.differential_crossings(t, lp, waves["lm"][1])
    return found[(found > after) & (found <= until)]


def filter_charge(waves, window):
    """Net charge into the loop filter over the window, from its capacitors' voltages (nominal values).

    Each voltage is its mean over SPAN about either end of the window, so the
    ends must fall between pump pulses.
    """
    capacitance = {"vcp": 0.7e-12, "c1": 30e-12, "vctrl": VCO_INPUT}
    total = 0.0
    for name, farads in capacitance.items():
        t, v = waves[name]
        start, stop = (measure.mean_over(t, v, end - SPAN / 2, end + SPAN / 2) for end in window)
        total += farads * (stop - start)
    return total


def settling(corner, v0, coefficients, vlock):
    """Largest phase error over the last 200 cycles, the static error over the last 20, and the final vctrl."""
    folder = corner.folder / "settle"
    spice.run(settling_deck(corner, v0, coefficients, vlock), "settle", folder)
    waves = read_wrdata(folder / "settle.txt", ["ref", "fb", "vctrl"])
    ref = edges(waves, "ref", corner.vdd)
    fb = edges(waves, "fb", corner.vdd)
    t, vctrl = waves["vctrl"]
    static = float(np.mean(measure.phase_errors(ref[-20:], fb)))
    return loop.settle_error(ref, fb), static, float(vctrl[-1])


def settle_deck(cpu_s_per_ns):
    """CPU minutes that the whole deck would take over the settling run's span, and whether that is over the line.

    The rate is ngspice's own CPU on the whole deck's longest run, so the choice does not
    follow the machine's load.
    """
    if not cpu_s_per_ns > 0:
        raise MeasurementError(f"whole deck at {cpu_s_per_ns!r} s of CPU a simulated ns")
    minutes = cpu_s_per_ns * (SETTLE_STOP + WARMUP) * 1e9 / 60
    return minutes, minutes > SETTLE_BUDGET_MINUTES


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def chain(corner, respond, whole_pool, started):
    """The fit's searches, the warm-up and lock point, the settling run and the whole deck's runs."""
    ahead = {}
    last = LOCK_POINT.get(corner.name)
    if last:
        # the whole deck's runs take the first cores, because the step run sets the bench's time
        ahead = start_whole(corner, whole_decks(**dict(last, start=START[last["start"]]), respond=respond),
                            whole_pool, started)
    trim, _ = fitting.ring_trim(corner, fitting.TRIMS.get(corner.name))
    with ThreadPoolExecutor(4) as pool:
        # the ring's lock and the PFD are read only with the step response, so the band runs take the cores first
        found = fitting.calibrate(corner, trim, every_band=False, predicted=fitting.BANDS.get(corner.name))
        ring = pool.submit(fitting.ring_at_trim, corner, trim) if respond else None
        reset = pool.submit(fitting.reset_width, corner) if respond else None
        band = found.band
        vfit, kvco_fit = fitting.operating_point(found.curve)
        warm, own = warm_up(corner, band, trim, vfit, kvco_fit)
        swept = own is not None

        # the tuning curve through the whole deck's own pump-off reading: the settling run's VCO and the fit's point
        curve, shift = fitting.moved(found.curve, warm["vctrl"], warm["frequency"])
        vlock, kvco = fitting.operating_point(curve)
        settled = pool.submit(settling, corner, *curve, vlock)
        fitted = (pool.submit(fitting.fit_corner, corner, trim, band, vlock, kvco, found.offset_hz, ring, reset)
                  if respond else None)
        own = own or own_lock(corner, band, trim, warm)
        first, delay = lock_edge(corner, warm)
        point = dict(band=band, trim=trim, vctrl=float(warm["vctrl"]), start=START.index(warm["start"]),
                     first=first, delay=delay, offset=float(own["offset"]))
        print(f"lock point: {point!r}", flush=True)
        decks = whole_decks(**dict(point, start=warm["start"]), respond=respond)
        runs = whole_runs(corner, decks, ahead, whole_pool, started)
        whole = ten_reading(corner, runs["ten"][0], decks["ten"], own["offset"])
        if respond:
            whole.update(step_reading(corner, runs["step"][0], decks["step"]))
        longest = "step" if respond else "ten"
        whole["cpu_s_per_ns"] = runs[longest][1] / (decks[longest]["stop"] * 1e9)
        settle_error, static, vsettled = settled.result()
        return dict(whole=whole, own=own, warm=warm, swept=swept, band=band, trim=trim, settle_error=settle_error,
                    static=static, vsettled=vsettled, fit=fitted.result() if respond else None, shift=shift,
                    vlock=vlock)


def main(respond):
    corner = spice.Corner()
    whole_pool, started = ThreadPoolExecutor(2), []
    try:
        found = chain(corner, respond, whole_pool, started)
    finally:
        for future, cancel in started:
            if not future.done():
                cancel.set()
        whole_pool.shutdown()
    whole, own, warm, fit = found["whole"], found["own"], found["warm"], found["fit"]

    minutes, behavioural = settle_deck(whole["cpu_s_per_ns"])
    figures = {
        "settle_err_ps": found["settle_error"] * 1e12,
        "tran_ratio": whole["tran_ratio"],
        "tran_sign": whole["tran_sign"],
        "power_mw": whole["power_mw"],
        "settle_on_transistors": int(not behavioural),
        "deck_cpu_s_per_ns": whole["cpu_s_per_ns"],
        "whole_deck_settle_min": minutes,
        "band": found["band"],
        "trim": found["trim"],
        "vctrl_lock_v": found["vlock"],
        "vctrl_settled_v": found["vsettled"],
        "vctrl_warm_v": warm["vctrl"],
        "fit_shift_mhz": found["shift"] / 1e6,
        "static_phase_ps": found["static"] * 1e12,
        "deck_static_phase_ps": own["offset"] * 1e12,
        "deck_pump_gain_fc_ps": own["slope"] * 1e3,
        "warm_error_mhz": (warm["frequency"] - F_VCO) / 1e6,
        "ten_preset_ps": whole["ten_preset_ps"],
        "ten_charge_fc": whole["ten_charge_fc"],
        "start_way": START.index(warm["start"]),
        "warm_runs": warm["runs"],
        "lock_in_warm_up": int(found["swept"]),
    }
    print_figures(figures)
    for error, charge in zip(own["errors"], own["charges"]):
        print(f"lock point block: fb - ref {error * 1e12:.3f} ps, net charge {charge * 1e15:.3f} fC a cycle",
              flush=True)
    print(f"settle_deck_choice: {'behavioural VCO and dividers' if behavioural else 'whole transistor deck'} "
          f"({minutes:.1f} CPU min over the settling span against {SETTLE_BUDGET_MINUTES})", flush=True)
    print("settle_err_ps: settling run with the behavioural VCO and dividers fitted at this corner; "
          "tran_ratio, tran_sign, power_mw and the step response: every block on transistors", flush=True)
    try:
        if not behavioural:
            raise MeasurementError(f"the whole deck would settle in {minutes:.1f} CPU min: settle it on transistors")
        if not respond:
            print("no step response: --ten (make ten) stops the whole deck after the ten cycles")
            return
        print_figures({"step_offset_ps": whole["step_offset_ps"], "fit_vctrl_v": fit.vctrl_v,
                       "kvco_mhz_v": fit.kvco_hz_v / 1e6, "ring_corner_mhz": fit.ring_corner_hz / 1e6})
        np.savetxt(corner.folder / "step_response.txt", np.column_stack([whole["times"], whole["response"]]),
                   header=f"time after the {STEP:g} s reference step (s), "
                          f"fb - ref less {whole['step_offset_ps']:.4g} ps (s)")
        modelled = np.asarray(model.step_response(fit, whole["times"], STEP), float)
        print_figures({"step_err_pct": loop.step_error(whole["times"], whole["response"], modelled, STEP, RESPONSE)})
    finally:
        print_figures({"cpu_min": spice.cpu_minutes()})
        print(f"ngspice cpu by part (min): {spice.usage_by_part(corner.folder)}", flush=True)


if __name__ == "__main__":
    try:
        main(respond="--ten" not in sys.argv[1:])
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
