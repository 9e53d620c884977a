"""Closed loop at the corner that signoff set: settling run and the whole transistor deck's own lock point, then its ten cycles and phase step."""

import sys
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
TEN_PRESET = 10e-12
TEN_CYCLES = 10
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


def run_full(corner, name, start=None, timeout=1800, **deck):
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
    log = spice.run(full_deck(corner, title=name, start=start, **deck), name, folder, timeout=timeout)
    return read_wrdata(folder / "full.txt", FULL_WAVES), log.cpu_s, start


def edges(waves, name, vdd):
    t, v = waves[name]
    return measure.crossings(t, v, vdd / 2)


def warm_up(corner, band, trim, vfit, kvco):
    """vctrl that holds the whole transistor deck at 3 GHz with the pump off, from repeated pump-off runs.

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
    vctrl, start, before, own = vfit, None, None, None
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


def placement(corner, warm, lag):
    """Reference delay that puts fb lag behind ref at the pins when the pump turns on.

    Returns the delay, the index of the first reference edge after the pump
    turns on, the pump's enable time and the fb edge that the placement is
    taken from.
    """
    fb = edges(warm["waves"], "fb", corner.vdd)
    first = fb[fb > WARMUP - REF_PERIOD / 2][0]
    refdelay, index = reference_placement(first, refbuf_delay(corner, warm), lag)
    return refdelay, index, first - REF_PERIOD / 2, first


def own_lock(corner, band, trim, warm):
    """The whole deck's own static phase error (fb - ref) and the pump's net charge a cycle per second of it.

    The reference is placed for fb on ref at the pins, and after the first
    cycle with the pump on, its edges are moved so that fb lags them by each
    of LOCK_LAGS in turn for LOCK_BLOCK cycles. Every block gives its mean
    phase error at the pins and its net charge a cycle into the filter.
    """
    refdelay, index, pump_at, first = placement(corner, warm, 0.0)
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


def ten_cycles_and_step(corner, band, trim, warm, offset, respond):
    """Ten reference cycles on transistors from the warm-up's state, then, when respond, a reference phase step.

    offset is the whole deck's own static phase error (fb - ref). The
    reference is placed so that fb lags it by offset + TEN_PRESET when the pump
    turns on; the preset error is that departure from lock, which the pump's
    net charge over the ten cycles must reduce. The charge is read from
    before the pump turns on to the middle of the cycle after the tenth edge.
    HOLD cycles after the ten, every reference edge comes STEP later, and the
    run goes on for RESPONSE.
    """
    refdelay, index, pump_at, first = placement(corner, warm, offset + TEN_PRESET)
    step_edge = index + TEN_CYCLES + HOLD
    if respond:
        stop = first + (TEN_CYCLES + HOLD) * REF_PERIOD + RESPONSE + 1.5 * REF_PERIOD
        name, delay = "step", (lambda k: STEP if k >= step_edge else 0.0)
    else:
        stop = first + (TEN_CYCLES + 1.5) * REF_PERIOD
        name, delay = "ten", None
    waves, cpu, _ = run_full(corner, name, start=warm["start"], timeout=14400, band=band, trim=trim,
                               vctrl=warm["vctrl"], refdelay=refdelay, pump_at=pump_at, stop=stop,
                               delay=delay)
    ref = edges(waves, "ref", corner.vdd)
    fb = edges(waves, "fb", corner.vdd)
    ref = ref[ref < stop - REF_PERIOD / 2]
    later = ref[ref >= pump_at]
    if later.size < TEN_CYCLES + (HOLD if respond else 0) + 1:
        raise MeasurementError(f"{later.size} reference edges after the pump turned on")
    preset = float(measure.phase_errors(later[:1], fb)[0]) - offset
    ratio = loop.divide_ratio(ref, vco_edges(waves), pump_at, TEN_CYCLES)
    window = (later[0], later[TEN_CYCLES])
    charge = filter_charge(waves, (pump_at - SPAN / 2, later[TEN_CYCLES] - REF_PERIOD / 2))
    t, supply = waves["supply"]
    power = -measure.average_power(t, supply, corner.vdd, *window)
    figures = {"tran_ratio": ratio, "tran_sign": loop.correction_sign(preset, charge),
               "power_mw": power * 1e3, "ten_preset_ps": preset * 1e12, "ten_charge_fc": charge * 1e15,
               "cpu_s_per_ns": cpu / (stop * 1e9)}
    if respond:
        stepped = int(np.searchsorted(ref, pump_at)) + TEN_CYCLES + HOLD
        times, response, static = loop.step_response(ref, fb, stepped, STEP, before=HOLD)
        figures.update(times=times, response=response, step_offset_ps=static * 1e12)
    return figures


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


def main(respond):
    corner = spice.Corner()
    trim, _ = fitting.ring_trim(corner)
    with ThreadPoolExecutor(4) as pool:
        ring = pool.submit(fitting.ring_at_trim, corner, trim) if respond else None
        reset = pool.submit(fitting.reset_width, corner) if respond else None
        found = fitting.calibrate(corner, trim, every_band=False)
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
        whole = ten_cycles_and_step(corner, band, trim, warm, own["offset"], respond)
        settle_error, static, vsettled = settled.result()
        fit = fitted.result() if respond else None

    minutes, behavioural = settle_deck(whole["cpu_s_per_ns"])
    figures = {
        "settle_err_ps": settle_error * 1e12,
        "tran_ratio": whole["tran_ratio"],
        "tran_sign": whole["tran_sign"],
        "power_mw": whole["power_mw"],
        "settle_on_transistors": int(not behavioural),
        "deck_cpu_s_per_ns": whole["cpu_s_per_ns"],
        "whole_deck_settle_min": minutes,
        "band": band,
        "trim": trim,
        "vctrl_lock_v": vlock,
        "vctrl_settled_v": vsettled,
        "vctrl_warm_v": warm["vctrl"],
        "fit_shift_mhz": shift / 1e6,
        "static_phase_ps": static * 1e12,
        "deck_static_phase_ps": own["offset"] * 1e12,
        "deck_pump_gain_fc_ps": own["slope"] * 1e3,
        "warm_error_mhz": (warm["frequency"] - F_VCO) / 1e6,
        "ten_preset_ps": whole["ten_preset_ps"],
        "ten_charge_fc": whole["ten_charge_fc"],
        "start_way": START.index(warm["start"]),
        "warm_runs": warm["runs"],
        "lock_in_warm_up": int(swept),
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
