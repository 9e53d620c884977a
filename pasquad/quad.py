"""The quadrature bench: the ring at its trimmed code, injected by the VCO, read at the samplers' clock pins."""

import threading
from concurrent.futures import ThreadPoolExecutor
from itertools import count as numbering
from pathlib import Path

import numpy as np

from pasquad import calibration, measure, quadrature, ringdiv, spice, vco
from pasquad.spice import LOADS
from pasquad.waves import MeasurementError, read_wrdata

TARGET_HZ = 3.0e9
PHASES = (("i", "ph0"), ("q", "ph90"), ("ib", "ph180"), ("qb", "ph270"))
CELLS = ("bias", "vco", "coil", "lpf", "ringdiv", "phbuf", "tspc8", "quadmon")
TRIM_BITS = 7
TRIM_START = 64
# the trim search's guess from its first code: near 750 MHz at tt the period moves about 0.8 % of its own a code
TRIM_PERIOD_STEP = 0.008
# trim code each corner's search starts from: the middle of the codes its samples chose in the last runs (25 to 34 at tt)
TRIM_CODES = {"tt": 31}

# Each trim trial runs 28 ns after WAKE and is read over its last 10 ns. On the ring whose reset
# lifted its bias it read about 1.5 % below its settled frequency (doc/notes/quad-trim-trial-wake.md).
FREE_STEP, FREE_STOP, FREE_START = 20e-12, 28e-9, 18e-9

# Every run starts as the logic starts the ring: from its reset (en low in the operating point),
# released at RELEASE. The extracted ring's operating point with en high can be the common-mode
# state, which holds under mismatch (two of the 20 samples at tt). The reset leaves the ring's bias
# alone, so the ring runs from its first period; its windows start WAKE after the release.
RELEASE = 0.6e-9
WAKE = 30e-9
FREE_STOP, FREE_START = FREE_STOP + WAKE, FREE_START + WAKE

VCO_STEP = 1 / (vco.FASTEST_HZ * vco.STEPS_PER_CYCLE)
VCO_STOP, VCO_START = 12e-9, 5e-9
BAND_TRIALS = (4, 11)
VCTRL_SPAN = 0.15
VCO_TOLERANCE = 3e6

# Band each corner's samples chose in the last runs, with the span of its settled frequency at vmid
# over which the band trials still picked it. At tt their chord from band 4 to band 11 falls 26.7 MHz
# a band and passes 3.1 MHz above band 6's settled reading, so band 6 held from 2.9836 to 3.0102 GHz.
# The span kept here lies about 1.5 MHz inside.
BANDS = {"tt": (6, (2.985e9, 3.0085e9))}

# The tank is kicked around its running common mode (ct near 0.64 V at tt). A kick at 1.2 and
# 0.8 V left the varactor gates' coupling capacitors charged for a mean of 1.0 V, and the gates
# then settled through their 40 kohm resistors for about 100 ns, the VCO falling 15 MHz from its
# first cycles to the locked run's window. From this kick it is within about 1 MHz of its
# locked-run reading by 28 ns.
KICK = (0.84, 0.44)

# vctrl comes from trials read over the same settled part of the run as the locked run
SETTLED_STOP, SETTLED_START = 30e-9, 20e-9

# A 4 ps step puts about 20 points on each sampler edge. On the extraction (sample 1) it moved
# no spacing by more than 0.004 deg and no duty by more than 0.002 % against 2 ps, and read
# the VCO 1.1 MHz lower, the trapezoidal rule's own shortfall of (2 pi f h)^2 / 12.
LOCK_STEP = 4e-12
READ_START = 14e-9 + WAKE
READ_CYCLES = 8
LOCK_STOP = READ_START + (READ_CYCLES + 1.5) * 4 / TARGET_HZ
PINS = tuple(f"v(xload_{name}.pins)" for name, _ in PHASES)


def buffer_lines():
    """The four phase buffers, each from its ring node to its clock output, as in the top cell."""
    partners = {"i": "ib", "ib": "i", "q": "qb", "qb": "q"}
    lines = []
    for name, node in PHASES:
        lines += [f"xbuf_{name} {node} {name} tap_{name} first_{name} first_{partners[name]} vdd 0 phbuf",
                  f"cw_first_{name} first_{name} 0 2f"]
    return lines


def deck(corner, setting, control):
    """One sample's circuit at a setting (trim code, band, vctrl, VCO on), with the given control lines.

    Every run of a sample expands the same instances in the same order, so that each
    device draws the same mismatch from the header's seed in every run; the setting
    changes only .param values and the start-up kick.
    """
    code, band, vctrl, vco_on = setting
    if not 0 <= code < 1 << TRIM_BITS:
        raise MeasurementError(f"trim code {code} outside 0..{(1 << TRIM_BITS) - 1}")
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    bands = " ".join(f"band{bit}" for bit in range(vco.BITS))
    params = ([f"t{bit}={code >> bit & 1}" for bit in range(TRIM_BITS)]
              + [f"b{bit}={level}" for bit, level in enumerate(vco.bits(band))]
              + [f"vc={vctrl:.6g}", f"vco_on={int(vco_on)}"])
    kick = f".ic v(lp)={KICK[0]:g} v(lm)={KICK[1]:g}" if vco_on else ""
    lines = [
        "* quadrature bench",
        corner.prelude(LOADS / "lanes.spice"),
        ".param " + " ".join(params),
        "vdd vdd 0 {vdd}",
        "",
        "* logic outputs",
        *[f"vtrim{bit} trim{bit} 0 {{t{bit}*vdd}}" for bit in range(TRIM_BITS)],
        *[f"vband{bit} band{bit} 0 {{b{bit}*vdd}}" for bit in range(vco.BITS)],
        "vvco_en vco_en 0 {vco_on*vdd}",
        f"vring_en ring_en 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + 50e-12:g} {{vdd}})",
        "vmon mon_clk 0 0",
        "",
        "* bias, with diodes for the pump's outputs",
        "xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias",
        *[f"xuser_{pin} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_cp", "ib_ota")],
        "",
        "* control voltage: a bench source on the filter's pump node through 6 kohm",
        "vcontrol control 0 {vc}",
        "xpump control vcp 0 sky130_fd_pr__res_high_po w=1.41 l=24.8",
        "xlpf vcp vctrl 0 lpf",
        "",
        "* oscillator, ring divider, phase buffers",
        f"xvco lp lm ct vctrl {bands} ib_vco vco_en vdd 0 vco",
        "xcoil lp lm ct 0 coil",
        f"xring lp lm {trims} ib_ring ring_en ph0 ph90 ph180 ph270 vdd 0 ringdiv",
        *buffer_lines(),
        "",
        "* feedback divider, monitor, lanes",
        "xdiv tap_i fb_pfd fb_clk vdd 0 tspc8",
        "xmon i ib q qb mon_clk ib_cmp qsign vdd 0 quadmon",
        *[f"xload_{name} {name} vdd 0 phase_load" for name, _ in PHASES],
        "",
        "* wire estimates of the top cell",
        "cw_lp lp 0 10f",
        "cw_lm lm 0 10f",
        *[f"cw_{node} {node} 0 3f" for _, node in PHASES],
        "cw_tap_i tap_i 0 6f",
        "cw_fb_pfd fb_pfd 0 6f",
        "cw_fb_clk fb_clk 0 20f",
        "cw_vctrl vctrl 0 10f",
        *[f"cw_{pin} {pin} 0 20f" for pin in ("ib_cp", "ib_vco", "ib_ring", "ib_ota", "ib_cmp", "vmid")],
        "",
        "* start-up kicks",
        kick,
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        spice.OP_FALLBACK,
        *control,
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def band_between(low_code, low_hz, high_code, high_hz, target_hz=TARGET_HZ):
    """The band nearest the target, interpolated between two band trials at one vctrl (higher code, slower)."""
    if high_code <= low_code or not high_hz < low_hz:
        raise MeasurementError("band trials must run slower at the higher code")
    code = low_code + (low_hz - target_hz) / (low_hz - high_hz) * (high_code - low_code)
    return int(np.clip(np.rint(code), 0, vco.TOP_CODE))


def band_holds(span, settled_hz, vctrl):
    """True when a predicted band's two settled trials, at vmid +- VCTRL_SPAN, keep it without the band trials.

    The trials straddle vmid, so their mean reads the band at vmid as the band trials
    would. It must lie in the span (Hz) over which the band trials picked the band, and
    the band must reach the target at a vctrl inside the pump's window.
    """
    low, high = span
    if not low < high:
        raise MeasurementError(f"band span {low:g} to {high:g} Hz is empty")
    if len(settled_hz) != 2 or not np.all(np.isfinite(settled_hz)) or not np.isfinite(vctrl):
        raise MeasurementError("a band is judged from two finite settled trials")
    middle = sum(settled_hz) / 2
    return bool(low <= middle <= high and vco.WINDOW[0] <= vctrl <= vco.WINDOW[1])


def step_trial(known, code, threshold_hz):
    """A step trial of the trim search answered from codes already run: True fast, False slow, None unknown.

    A higher code runs slower, so a code is at least as fast as any higher code already
    found fast, and slower than the threshold when a lower code already is.
    """
    if any(other >= code and hz >= threshold_hz for other, hz in known.items()):
        return True
    if any(other <= code and hz < threshold_hz for other, hz in known.items()):
        return False
    return None


def crossing_code(known, threshold_hz):
    """The code where the trim curve, straight in period between the two codes nearest the threshold, reaches it.

    From a single code the period is taken to move by TRIM_PERIOD_STEP of its own a code.
    """
    if len(known) == 1:
        (code, hz), = known.items()
        return code - (1 - hz / threshold_hz) / TRIM_PERIOD_STEP
    fast = [code for code, hz in known.items() if hz >= threshold_hz]
    slow = [code for code, hz in known.items() if hz < threshold_hz]
    if fast and slow:
        pair = (max(fast), min(slow))
    elif len(known) >= 2:
        pair = tuple(sorted(known, key=lambda code: abs(1 / known[code] - 1 / threshold_hz))[:2])
    else:
        raise MeasurementError("no trim code to place the threshold from")
    (low, low_hz), (high, high_hz) = sorted((code, known[code]) for code in pair)
    if not high_hz < low_hz:
        raise MeasurementError(f"trim code {high} runs no slower than code {low}")
    return low + (1 / threshold_hz - 1 / low_hz) / (1 / high_hz - 1 / low_hz) * (high - low)


def monotonic(known):
    """True when every code already run is slower than each lower one."""
    frequencies = [known[code] for code in sorted(known)]
    return all(later < earlier for earlier, later in zip(frequencies, frequencies[1:]))


def numerical_share(step, frequency_hz=TARGET_HZ):
    """The share of a tank's frequency that the trapezoidal rule keeps at a fixed step, atan(x)/x with x = pi f h."""
    x = np.pi * frequency_hz * step
    return float(np.arctan(x) / x)


def corrected_vctrl(vctrl, frequency_hz, slope_hz_per_v, target_hz=TARGET_HZ):
    """vctrl moved along the measured tuning slope so that a reading of frequency_hz becomes target_hz."""
    if not (np.isfinite(frequency_hz) and np.isfinite(slope_hz_per_v) and slope_hz_per_v > 0):
        raise MeasurementError(f"no correction from {frequency_hz:g} Hz on a slope of {slope_hz_per_v:g} Hz/V")
    corrected = vctrl + (target_hz - frequency_hz) / slope_hz_per_v
    if not vco.WINDOW[0] <= corrected <= vco.WINDOW[1]:
        raise MeasurementError(f"{target_hz / 1e9:g} GHz needs {corrected:.3f} V, outside the pump's window")
    return corrected


def ring_edges(t, nodes):
    """Each phase's rising edges at the ring, where its node crosses its pair's other node (ph0 with ph180, ph90 with ph270)."""
    pairs = {"i": ("ph0", "ph180"), "q": ("ph90", "ph270"), "ib": ("ph180", "ph0"), "qb": ("ph270", "ph90")}
    missing = sorted({node for pair in pairs.values() for node in pair} - set(nodes))
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    return {name: measure.differential_crossings(t, nodes[plus], nodes[minus]) for name, (plus, minus) in pairs.items()}


def read_locked(t, injp, injn, pins, vdd, start=READ_START):
    """Spacing errors and duties of the four phases at the sampler pins, once each divides the injection by 4.

    pins maps i, q, ib, qb to their voltages. Returns, read after start, the VCO's
    frequency (Hz), the spacing errors (deg, i-q, q-ib, ib-qb, qb-i), the duties (%),
    and the worst spacing error and duty error, each with the one that sets it.
    """
    missing = [name for name, _ in PHASES if name not in pins]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    injection = measure.differential_crossings(t, injp, injn)
    edges = {name: measure.crossings(t, pins[name], vdd / 2) for name, _ in PHASES}
    for name, _ in PHASES:
        if not measure.locked(injection, edges[name], 4, (start, t[-1])):
            raise MeasurementError(f"{name} does not divide the injection by 4 after {start:g} s")
    duties = {name: quadrature.duty_percent(t, pins[name], vdd / 2, start) for name, _ in PHASES}
    return {
        "frequency": measure.frequency(injection[injection >= start]),
        "errors": quadrature.spacing_errors_deg(edges, start),
        "duties": duties,
        "worst_spacing": quadrature.spacing_error_deg(edges, start),
        "worst_duty": quadrature.duty_error_pct(duties),
    }


class QuadBench:
    """One sample's runs, all of one deck: trim trials, VCO setting trials and the locked run."""

    def __init__(self, corner, folder=None):
        self.corner = corner
        self.folder = Path(folder or corner.folder)
        text = corner.netlist.read_text().lower()
        for cell in CELLS:
            if f".subckt {cell} " not in text:
                raise MeasurementError(f"{corner.netlist}: no {cell}")
        self.names = numbering()
        self.guard = threading.Lock()
        self.free = {}

    def simulate(self, setting, tran, saved, prefix):
        with self.guard:
            name = f"{prefix}{next(self.names)}"
        control = [tran, "run", f"wrdata {name}.txt " + " ".join(saved)]
        spice.run(deck(self.corner, setting, control), name, self.folder)
        waves = read_wrdata(self.folder / f"{name}.txt", [f"w{k}" for k in range(len(saved))])
        return [waves[f"w{k}"] for k in range(len(saved))]

    def free_running(self, code):
        """The ring's own frequency at a trim code, VCO off."""
        if code not in self.free:
            (t, plus), (_, minus) = self.simulate((code, 0, 0.0, False), f"tran {FREE_STEP:g} {FREE_STOP:g} 0 {FREE_STEP:g}",
                                                  ("v(ph0)", "v(ph180)"), "free")
            self.free[code] = ringdiv.ring_frequency(t, plus, minus, FREE_START)
        return self.free[code]

    def trim(self, start=TRIM_START):
        """The logic's trim search, each trial counted from the free-running ring's frequency.

        The start code is run first. A step trial is taken from the codes already run
        where the trim curve's order settles it (step_trial). Otherwise the code that
        the curve puts nearest the threshold is run on the trial's side, so that from a
        start near the threshold the kept code and its neighbour are usually the next
        two runs. The final counts always come from their own runs. Codes found out of
        order fall back to the logic's own trials.
        """
        threshold = 8 * calibration.REF_HZ
        self.free_running(start)

        def trial(code, window):
            if window != calibration.STEP_WINDOW:
                return calibration.count(self.free_running(code) / 8, window)
            for _ in range(TRIM_BITS):
                answer = step_trial(self.free, code, threshold)
                if answer is not None:
                    return window if answer else window - 1
                if not self.free or not monotonic(self.free):
                    break
                guess = int(np.floor(crossing_code(self.free, threshold)))
                nearest = int(np.clip(guess if guess >= code else guess + 1, 0, (1 << TRIM_BITS) - 1))
                if nearest in self.free:
                    break
                self.free_running(nearest)
            return calibration.count(self.free_running(code) / 8, window)

        decision = calibration.decide(trial, TRIM_BITS)
        if not monotonic(self.free):
            code, _ = calibration.search(lambda code: self.free_running(code) / 8, TRIM_BITS)
            return code
        return decision.code

    def oscillator(self, band, vctrl, stop=VCO_STOP, start=VCO_START):
        """The VCO's frequency at a band and vctrl, read from start, with the ring at the search's first trial."""
        (t, plus), (_, minus) = self.simulate((TRIM_START, band, vctrl, True),
                                              f"tran {VCO_STEP:.4g} {stop:g} 0 {VCO_STEP:.4g}",
                                              ("v(lp)", "v(lm)"), "vco")
        return vco.oscillation(t, plus, minus, start)[0]

    def setting(self, predicted=None):
        """A band and vctrl for 3.0 GHz: the band at vmid +- VCTRL_SPAN, settled.

        The band is the predicted one, (band, span) as in BANDS, while its settled trials
        hold it (band_holds). Otherwise, or with none predicted, two bands at vmid choose
        it (band_between), and its settled trials are run unless they already were. The
        settled trials aim at the frequency that reads as the target at the locked run's
        finer step. Returns the band, the vctrl, the tuning slope between the settled
        trials (Hz/V) and every trial as {(band, vctrl): Hz}.
        """
        vmid = round(self.corner.vdd / 2, 6)
        target = TARGET_HZ * numerical_share(VCO_STEP) / numerical_share(LOCK_STEP)
        trials = {}
        with ThreadPoolExecutor(2) as pool:
            def run(points, stop=VCO_STOP, start=VCO_START):
                trials.update(zip(points, pool.map(lambda point: self.oscillator(*point, stop, start), points)))
                return points

            def settled(band):
                points = [(band, round(vmid + sign * VCTRL_SPAN, 6)) for sign in (-1, 1)]
                return run(points, SETTLED_STOP, SETTLED_START)

            def control(points):
                return vco.control_for([point[1] for point in points], [trials[point] for point in points], target)

            band, second = None, None
            if predicted is not None:
                band, span = predicted
                second = settled(band)
                if not band_holds(span, [trials[point] for point in second], control(second)):
                    band = None
            if band is None:
                low, high = run([(code, vmid) for code in BAND_TRIALS])
                band = band_between(low[0], trials[low], high[0], trials[high])
                if second is None or second[0][0] != band:
                    second = settled(band)
        vctrl = control(second)
        if not vco.WINDOW[0] <= vctrl <= vco.WINDOW[1]:
            raise MeasurementError(f"band {band} needs {vctrl:.3f} V for {TARGET_HZ / 1e9:g} GHz, outside the pump's window")
        slope = (trials[second[1]] - trials[second[0]]) / (second[1][1] - second[0][1])
        return band, vctrl, slope, trials

    def centred(self, code, band, vctrl, slope):
        """The locked run with the VCO within VCO_TOLERANCE of the target, vctrl corrected once from its own frequency.

        The settled trials run with the ring free at code 64, and the locked ring loads the
        tank a little differently. Returns the reading, the vctrl that made it, and the
        first run's vctrl and frequency.
        """
        reading = self.locked(code, band, vctrl)
        first = (vctrl, reading["frequency"])
        if abs(reading["frequency"] - TARGET_HZ) > VCO_TOLERANCE:
            vctrl = corrected_vctrl(vctrl, reading["frequency"], slope)
            reading = self.locked(code, band, vctrl)
        return reading, vctrl, first

    def locked(self, code, band, vctrl):
        """The locked run, read at the sampler pins (read_locked), and the ring's own worst spacing from its pairs' crossings."""
        nodes = [node for _, node in PHASES]
        saved = ("v(lp)", "v(lm)") + PINS + tuple(f"v({node})" for node in nodes)
        waves = self.simulate((code, band, vctrl, True), f"tran {LOCK_STEP:g} {LOCK_STOP:.6g} 0 {LOCK_STEP:g}",
                              saved, "locked")
        t = waves[0][0]
        pins = {name: waves[2 + k][1] for k, (name, _) in enumerate(PHASES)}
        reading = read_locked(t, waves[0][1], waves[1][1], pins, self.corner.vdd)
        ring = {node: waves[6 + k][1] for k, node in enumerate(nodes)}
        reading["ring_worst_spacing"] = quadrature.spacing_error_deg(ring_edges(t, ring), READ_START)
        return reading
