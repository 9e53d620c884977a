"""What the loop model takes at a corner, measured through the corner's header and netlist."""

import math
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from pasquad import calibration, loop, measure, model, spice, vco
from pasquad.ringdiv import RingBench, ring_frequency
from pasquad.waves import MeasurementError, read_wrdata

F_REF = 93.75e6
RATIO = 32
PERIOD = 1 / F_REF
TRIM_BITS = 7
LOCK_STEPS = (0.08, 0.16, 0.24, 0.32, 0.40)
LOCK_RESOLUTION = 120e6
# lock edges (Hz) that each corner's search ended at in its last runs, on the drawn ring
LOCK_EDGES = {"tt": (2.58e9, 3.30e9), "ss": (2.70e9, 3.18e9), "ff": (2.58e9, 3.42e9)}
# trim and band that each corner's searches kept in their last runs
TRIMS = {"tt": 33, "ss": 9, "ff": 58}
BANDS = {"tt": 6, "ss": 2, "ff": 9}
# a trial of the trim search is read from the trim table only this far from its decision
TABLE_MARGIN = 0.01
# a binary step of the band search is read from the band table only this far from 3 GHz
BAND_MARGIN = 0.005
# bands run for the band table: every bit alone, the rest from their sums in 1/f^2
BAND_BASIS = (0, 1, 2, 4, 8)
WIDTH = 250e-12
LONGER = 200e-12
DRIVER = """.subckt driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver"""
USERS = """xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xlring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


@dataclass
class LoopFit:
    corner: str
    icp_up_a: float
    icp_down_a: float
    reset_s: float
    leak_a: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    kvco_hz_v: float
    vctrl_v: float
    ratio: int
    divider_delay_s: float
    ring_lock_hz: float
    ring_corner_hz: float
    f_ref_hz: float
    vmid_v: float = math.nan
    ring_centre_hz: float = math.nan
    ring_free_hz: float = math.nan
    vco_offset_hz: float = math.nan
    ring_low_hz: float = math.nan
    ring_high_hz: float = math.nan


def ring_bench(corner, folder):
    """The ringdiv bench's decks in folder, solved with KLU (a free-running run at ff read
    755.0127924 MHz either way and took 21 % less CPU, an injected run 27 % less)."""
    return RingBench(corner, folder, klu=True)


# pump and PFD

def pump_deck(corner, vctrl):
    """Bias, pump and filter with vcp held at vctrl; pulses through two inverters, as the PFD drives them."""
    width = f"{WIDTH:g}"
    return "\n".join([
        "* pump currents at the operating point",
        corner.prelude(),
        f".param wup={width} wdn={width} hold={vctrl:.6g}",
        "vsupply vdd 0 {vdd}",
        "vpump vddcp 0 {vdd}",
        "ven en 0 {vdd}",
        "vforce force 0 0",
        "xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias",
        USERS,
        f"vupsrc upsrc 0 pulse(0 {{vdd}} 1n 50p 50p {{wup}} {PERIOD:.6g})",
        f"vupbsrc upbsrc 0 pulse({{vdd}} 0 1n 50p 50p {{wup}} {PERIOD:.6g})",
        f"vdnsrc dnsrc 0 pulse(0 {{vdd}} 1n 50p 50p {{wdn}} {PERIOD:.6g})",
        f"vdnbsrc dnbsrc 0 pulse({{vdd}} 0 1n 50p 50p {{wdn}} {PERIOD:.6g})",
        DRIVER,
        "xdrvup upsrc up vdd 0 driver",
        "xdrvupb upbsrc upb vdd 0 driver",
        "xdrvdn dnsrc dn vdd 0 driver",
        "xdrvdnb dnbsrc dnb vdd 0 driver",
        "xdut up upb dn dnb ib_cp ib_ota vmid force en vcp vddcp 0 cp",
        "xfilter vcp vctrl 0 lpf",
        "vhold vcp 0 dc {hold}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "option method=trap",
        *[line for widths, name in (((width, width), "base"), ((f"{WIDTH + LONGER:g}", width), "up"),
                                    ((width, f"{WIDTH + LONGER:g}"), "down"))
          for line in (f"alterparam wup={widths[0]}", f"alterparam wdn={widths[1]}", "reset",
                       f"tran 5p {1e-9 + 3 * PERIOD:.6g} 0 5p",
                       f"meas tran q_{name} integ i(vhold) from={1e-9 + PERIOD - 0.4e-9:.6g} "
                       f"to={1e-9 + 3 * PERIOD - 0.4e-9:.6g}",
                       f"echo charge_{name} = $&q_{name}")],
        "alter ven dc=0",
        "op",
        "let leak = i(vhold)",
        "echo leak = $&leak",
        ".endc",
        ".end",
    ])


def pump_currents(corner, vctrl):
    """Up and down currents (A) from the extra charge of a 200 ps longer pulse, and the leakage (A, into vcp)."""
    folder = Path(corner.folder) / "pump"
    log = spice.run(pump_deck(corner, vctrl), "pump", folder)
    found = spice_figures(log, ["charge_base", "charge_up", "charge_down", "leak"])
    return pump_reading(found)


def pump_reading(found):
    """(up, down, leak) from the charges of two periods into the held vcp (positive into the held source)."""
    up = (found["charge_up"] - found["charge_base"]) / (2 * LONGER)
    down = -(found["charge_down"] - found["charge_base"]) / (2 * LONGER)
    if not up > 0 or not down > 0:
        raise MeasurementError(f"pump currents up {up:g} A, down {down:g} A: not pumping")
    return up, down, found["leak"]


def spice_figures(log, names):
    """`name = value` lines that the deck echoed; a missing or unreadable one fails."""
    found = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                found[words[0].strip()] = float(words[1])
            except ValueError as error:
                raise MeasurementError(f"unreadable figure: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not in the log: {', '.join(missing)}")
    return found


def pfd_deck(corner):
    """Reference buffer into both PFD inputs at zero phase error, loaded by the pump and filter."""
    return "\n".join([
        "* pfd reset width, inputs in phase",
        corner.prelude(),
        "vsupply vdd 0 {vdd}",
        f"vsource source 0 pulse(0 {{vdd}} 1n 250p 250p {PERIOD / 2 - 250e-12:.6g} {PERIOD:.6g})",
        "rsource source pad 50",
        "cpad pad 0 0.5p",
        "xrefbuf pad ref ref_clk vdd 0 refbuf",
        "cref ref_clk 0 20f",
        "rfbsource source fbpad 50",
        "cfbpad fbpad 0 0.5p",
        "xfbbuf fbpad fb fb_clk vdd 0 refbuf",
        "cfb fb_clk 0 20f",
        "xdut ref fb up upb dn dnb vdd 0 pfd",
        "xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias",
        USERS,
        "vforce force 0 0",
        "xpump up upb dn dnb ib_cp ib_ota vmid force vdd vcp vdd 0 cp",
        "xfilter vcp vctrl 0 lpf",
        ".options klu",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran 2p {1e-9 + 3 * PERIOD:.6g} 0 2p",
        "wrdata pfd.txt v(up) v(dn)",
        ".endc",
        ".end",
    ])


def pulse_widths(t, v, level, after):
    """Widths of the high pulses that start after `after`."""
    rising = measure.crossings(t, v, level, True)
    falling = measure.crossings(t, v, level, False)
    widths = []
    for start in rising[rising > after]:
        later = falling[falling > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise MeasurementError("no whole pulse")
    return np.array(widths)


def reset_width(corner):
    """Mean width (s) of the up and dn pulses when both inputs arrive together."""
    folder = Path(corner.folder) / "pfd"
    spice.run(pfd_deck(corner), "pfd", folder)
    waves = read_wrdata(folder / "pfd.txt", ["up", "dn"])
    after = 1e-9 + PERIOD / 2
    widths = [pulse_widths(*waves[name], corner.vdd / 2, after) for name in ("up", "dn")]
    return float(np.mean(np.concatenate(widths)))


# filter

def filter_deck(corner, band, vctrl):
    """AC current into vcp with the VCO's control input on vctrl, biased at the operating point."""
    levels = [(band >> k) & 1 for k in range(vco.BITS)]
    return "\n".join([
        "* loop filter impedance with the vco input",
        corner.prelude(),
        "vsupply vdd 0 {vdd}",
        "xbias vdd vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd 0 bias",
        "xlring ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
        "xlcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        *[f"xl{pin} {pin} {pin} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          for pin in ("ib_cp", "ib_ota")],
        *[f"vband{k} band{k} 0 {{{'vdd' if level else 0}}}" for k, level in enumerate(levels)],
        "xvco lp lm ct vctrl band0 band1 band2 band3 ib_vco vdd vdd 0 vco",
        "xcoil lp lm ct 0 coil",
        "* the pump's output held at the operating point through a resistor that no frequency here sees",
        f"vhold hold 0 dc {vctrl:.6g}",
        "rhold hold vcp 1e12",
        "iin 0 vcp dc 0 ac 1",
        "xfilter vcp vctrl 0 lpf",
        ".control",
        "set num_threads=1",
        spice.OP_FALLBACK,
        "ac dec 50 1k 1g",
        "wrdata filter.txt real(v(vcp)) imag(v(vcp)) real(v(vctrl)) imag(v(vctrl)) "
        "real(v(xfilter.c1top)) imag(v(xfilter.c1top))",
        ".endc",
        ".end",
    ])


def filter_values(f, vcp, vctrl, c1top):
    """R1, C1, C2, R3, C3 from the impedance at vcp (1 A in) and the voltages inside the filter.

    R1 C1 comes from vcp over C1's top plate, which is exact for that branch. The
    VCO's input is not a bare capacitor, because its varactor slices hang on a
    resistor ladder, so the branch through R3 is read from the impedance itself.
    Its time constant is searched for, from a quarter of the R3 C3 that vcp over
    vctrl gives up to a tenth of R1 C1, and at each trial the three capacitances
    are fitted for the least largest relative error up to 30 MHz (Lawson's
    reweighted least squares). Fails when the best lumped network still misses
    the measured impedance by more than 3 % up to 30 MHz.
    """
    f, vcp, vctrl, c1top = (np.asarray(x) for x in (f, vcp, vctrl, c1top))
    if not (f.ndim == vcp.ndim == vctrl.ndim == c1top.ndim == 1):
        raise MeasurementError("filter sweep is not one column a quantity")
    if not (f.size == vcp.size == vctrl.size == c1top.size) or f.size < 20:
        raise MeasurementError("filter sweep too short or unequal")
    if not np.all(np.isfinite(np.concatenate([f, vcp, vctrl, c1top]).astype(complex).view(float))):
        raise MeasurementError("filter sweep holds nan or inf")
    if not f[0] > 0 or not np.all(np.diff(f) > 0):
        raise MeasurementError("filter sweep frequencies do not rise from above 0")
    s = 2j * np.pi * f
    first = (f >= 1e4) & (f <= 1e7)
    third = (f >= 3e5) & (f <= 3e7)
    band = f <= 3e7
    if np.count_nonzero(first) < 5 or np.count_nonzero(third) < 5 or np.count_nonzero(band) < 20:
        raise MeasurementError("filter sweep does not cover 10 kHz to 30 MHz")
    tau1 = float(np.median(((vcp / c1top - 1) / s)[first].real))
    seen = float(np.median(((vcp / vctrl - 1) / s)[third].real))
    if not seen > 0 or not tau1 > 10 * seen:
        raise MeasurementError(f"filter time constants R1 C1 {tau1:g} s and R3 C3 {seen:g} s: "
                               "the zero must lie well below the third pole")

    admittance = 1 / vcp[band]
    s = s[band]

    def admittances(tau3):
        return np.stack([s, s / (1 + s * tau1), s / (1 + s * tau3)], axis=1)

    def capacitances(tau3):
        """C2, C1, C3 with the least largest miss at this R3 C3, and that miss."""
        columns = admittances(tau3) / admittance[:, None]
        weights = np.full(admittance.size, 1 / admittance.size)
        best = (math.inf, None)
        for _ in range(100):
            root = np.sqrt(weights)
            rows = columns * root[:, None]
            solution, *_ = np.linalg.lstsq(np.concatenate([rows.real, rows.imag]),
                                           np.concatenate([root, np.zeros_like(root)]), rcond=None)
            ratio = columns @ solution
            miss = float(np.max(np.abs(1 / ratio - 1)))
            if miss < best[0]:
                best = (miss, solution)
            error = np.abs(ratio - 1)
            if not error.sum() > 1e-12:
                break
            weights = weights * error / np.sum(weights * error)
        return best

    # R3 C3 of the branch: a grid in log, then golden section about its best point
    grid = np.geomspace(seen / 4, tau1 / 10, 81)
    misses = [capacitances(tau)[0] for tau in grid]
    best = int(np.argmin(misses))
    if best in (0, grid.size - 1):
        raise MeasurementError(f"no best R3 C3 between {grid[0]:g} and {grid[-1]:g} s")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(50):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if capacitances(math.exp(left))[0] < capacitances(math.exp(right))[0]:
            high = right
        else:
            low = left
    tau3 = math.exp(0.5 * (low + high))
    miss, solution = capacitances(tau3)
    if miss > misses[best]:
        tau3, (miss, solution) = grid[best], capacitances(grid[best])
    c2, c1, c3 = (float(x) for x in solution)
    if min(c1, c2, c3) <= 0:
        raise MeasurementError(f"filter fit gives C1 {c1:g}, C2 {c2:g}, C3 {c3:g} F")
    if miss > 0.03:
        raise MeasurementError(f"lumped filter misses the impedance by {100 * miss:.1f} %")
    return {"r1_ohm": tau1 / c1, "c1_f": c1, "c2_f": c2, "r3_ohm": tau3 / c3, "c3_f": c3, "miss": miss}


def filter_fit(corner, band, vctrl):
    folder = Path(corner.folder) / "filter"
    spice.run(filter_deck(corner, band, vctrl), "filter", folder)
    path = folder / "filter.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: no filter sweep")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable filter sweep ({error})") from error
    if data.shape[1] != 12:
        raise MeasurementError(f"{path}: {data.shape[1]} columns, 12 expected")
    vcp, vctrl, c1top = (data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k in range(3))
    return filter_values(data[:, 0], vcp, vctrl, c1top)


# searches started ahead

def search_path(predicted, bits):
    """Codes that the logic's search asks for, in order, when the feedback crosses its target just past predicted."""
    if type(bits) is not int or bits < 1 or type(predicted) is not int or not 0 <= predicted < 1 << bits:
        raise MeasurementError(f"no search of {bits!r} bits ends at {predicted!r}")
    asked = []

    def feedback(code):
        asked.append(code)
        return calibration.REF_HZ * 1.01 ** (predicted - code + 0.1)

    calibration.search(feedback, bits)
    return list(dict.fromkeys(asked))


def searched_codes(predicted, bits):
    """The codes of a search that ends at predicted, in order.

    Its binary steps keep either predicted or the code below it, whose final count then
    loses to predicted's, so the paths to both are taken.
    """
    codes = search_path(predicted, bits)
    if predicted > 0:
        codes += search_path(predicted - 1, bits)
    return list(dict.fromkeys(codes))


def ahead(tasks):
    """Start tasks side by side and return at once.

    Their runs land in the caches that the searches read (RingBench.free_running and
    vco.run_points), where a search finds a run done or waits for it. Nothing here reads
    their results or errors: a run that failed is run again when a search asks for it.
    """
    pool = ThreadPoolExecutor(max(1, len(tasks)))
    for task in tasks:
        pool.submit(task)
    pool.shutdown(wait=False)


# ring divider

def lock_range(bench, condition, code, centre=3.0e9, predicted=None):
    """Lowest and highest injection (Hz) held at divide-by-4, each bisected to LOCK_RESOLUTION.

    Each side steps out from the centre by LOCK_STEPS. The centre itself is run only
    when a side's first step does not lock, since a lock range is one interval.

    predicted, a (low, high) pair near the edges, has the two runs that would end each
    side's search at those edges made first, side by side. Every other trial that
    the one interval already decides (between two held injections, or beyond a lost
    one) is then read from them and not run, so the edges are exactly those of the
    full search, and a wrong prediction only costs the runs it leaves undecided.
    """
    known = {}
    guard = threading.Lock()

    def decided(frequency):
        with guard:
            held = [f for f, value in known.items() if value]
            lost = [f for f, value in known.items() if not value]
        if held and min(held) <= frequency <= max(held):
            return True
        if any((miss - hold) * (frequency - miss) >= 0 for miss in lost for hold in held):
            return False
        return None

    def locked(frequency):
        value = decided(frequency)
        if value is None:
            value = bool(bench.locked(condition, code, frequency))
            with guard:
                known[frequency] = value
        return value

    def side(direction, is_locked):
        inside, outside = centre, None
        for share in LOCK_STEPS:
            trial = centre * (1 + direction * share)
            if not is_locked(trial):
                outside = trial
                break
            inside = trial
        if outside is None:
            raise MeasurementError(f"lock edge beyond {100 * LOCK_STEPS[-1]:.0f} % of the centre")
        if inside == centre and not is_locked(centre):
            raise MeasurementError(f"trim {code}: no lock at {centre / 1e9:.3f} GHz")
        while abs(outside - inside) > LOCK_RESOLUTION:
            middle = 0.5 * (inside + outside)
            inside, outside = (middle, outside) if is_locked(middle) else (inside, middle)
        return inside, outside

    # the runs that end the search at the predicted edges
    first = set()
    if predicted is not None:
        low, high = sorted(predicted)
        for direction in (-1, 1):
            try:
                first.update(side(direction, lambda frequency: low <= frequency <= high))
            except MeasurementError:
                pass
    with ThreadPoolExecutor(max(2, len(first))) as pool:
        list(pool.map(locked, sorted(first)))
        sides = pool.map(lambda direction: side(direction, locked), (-1, 1))
        return tuple(0.5 * (inside + outside) for inside, outside in sides)


def divider_delay(t, ph0, ph180, tap, fb, vdd, start):
    """Time (s) from the ring's I edge to the fb_pfd edge it clocks, through the phase buffer and the TSPC.

    The buffer's part runs from a crossing of ph0 - ph180 (either way) to the tap's rising
    edge it makes; the divider's part from that edge to the fb_pfd edge.
    """
    ring = np.sort(np.concatenate([measure.differential_crossings(t, ph0, ph180, rising)
                                   for rising in (True, False)]))
    clock = measure.crossings(t, tap, vdd / 2)
    divided = measure.crossings(t, fb, vdd / 2)
    divided = divided[divided > start]
    buffered = [edge - ring[ring < edge][-1] for edge in clock[clock > start] if np.any(ring < edge)]
    counted = [edge - clock[clock < edge][-1] for edge in divided if np.any(clock < edge)]
    if not buffered or not counted:
        raise MeasurementError("no fb_pfd edge with a tap and ring edge before it")
    return float(np.median(buffered) + np.median(counted))


def ring_codes():
    """Codes measured for the trim table: each half's ends and each capacitive bit alone."""
    return sorted({0, 63, 64, 127} | {1 << bit for bit in range(TRIM_BITS - 1)})


def trim_table(periods):
    """Free-running frequency (Hz) of all 128 codes from the periods of ring_codes().

    Each capacitive bit adds its own period, measured alone in the lower half and
    scaled in each half so that the sum meets that half's slowest code. That is
    exact for a ring whose period is linear in its trim capacitance.
    """
    missing = [code for code in ring_codes() if code not in periods]
    if missing:
        raise MeasurementError(f"trim table needs codes {missing}")
    weights = np.array([periods[1 << bit] - periods[0] for bit in range(TRIM_BITS - 1)])
    if np.any(weights <= 0):
        raise MeasurementError("a trim bit that does not slow the ring")
    table = []
    for code in range(1 << TRIM_BITS):
        base = 64 if code & 64 else 0
        span = periods[base + 63] - periods[base]
        bits = np.array([(code >> bit) & 1 for bit in range(TRIM_BITS - 1)])
        table.append(1 / (periods[base] + span * float(bits @ weights) / float(weights.sum())))
    return table


def ring_frequencies(corner, bench=None):
    """The ring's free-running frequency at every trim code (Hz), VCO off.

    A bench that ran the trim search already holds some of the codes' frequencies.
    """
    bench = bench or ring_bench(corner, Path(corner.folder) / "ring_table")
    condition = (corner.temp, corner.vdd)
    codes = ring_codes()
    with ThreadPoolExecutor(4) as pool:
        periods = dict(zip(codes, pool.map(lambda code: 1 / bench.free_running(condition, code), codes)))
    return trim_table(periods)


# operating point

def pins(prefix, code, bits):
    return {f"{prefix}{k}": (code >> k) & 1 for k in range(bits)}


def ring_surroundings(trim):
    """The ring divider at the found trim, with its buffers and their loads, around the VCO bench."""
    levels = pins("trim", trim, 7)
    lines = [
        "xbias on vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vdd_rest 0 bias",
        *[f"xd_{pin} {pin} {pin} vdd_rest vdd_rest sky130_fd_pr__pfet_01v8 w=4 l=0.5 "
          "ad=1.16 as=1.16 pd=8.58 ps=8.58" for pin in ("ib_cp", "ib_ota", "ib_cmp")],
        f"xring lp lm {' '.join(levels)} ib_ring on ph0 ph90 ph180 ph270 vdd_rest 0 ringdiv",
        *[f"vt{name} {name} 0 {{{'vdd' if level else 0}}}" for name, level in levels.items()],
        f".include {spice.LOADS / 'lanes.spice'}",
    ]
    for phase, out, partner in (("ph0", "i", "ib"), ("ph90", "q", "qb"), ("ph180", "ib", "i"), ("ph270", "qb", "q")):
        lines += [f"xbuf_{out} {phase} {out} tap_{out} first_{out} first_{partner} vdd_rest 0 phbuf",
                  f"cw_first_{out} first_{out} 0 2f",
                  f"xload_{out} {out} vdd_rest 0 phase_load"]
    lines.append("xdiv tap_i fbp fbc vdd_rest 0 tspc8")
    # the VCO's transients here are solved with KLU: 23 % less CPU, the frequency within 24 kHz
    lines.append(".options klu")
    return "\n".join(lines)


class BandTable:
    """VCO frequency (Hz) of the bands at vmid from short runs (6 to 16 ns), the ring at the trim around it.

    Bands are run as they are asked for, one run each. With a basis, the bands of
    BAND_BASIS are run first, side by side, and every other band has an estimate
    from them: each band bit adds its own 1/f^2, as a capacitance does to an LC
    tank. The estimate missed the run by at most 1.04 MHz over the 16 bands at tt
    (model bench). The table's search reads a binary step from an estimate only
    more than BAND_MARGIN from its decision and runs every final count's band, so
    it keeps the band that the search on all the runs keeps.
    """

    def __init__(self, corner, trim, basis=False):
        self.corner, self.trim, self.frequencies = corner, trim, {}
        self.guard = threading.Lock()
        if basis:
            self.run(BAND_BASIS, "bands")
        self.basis = basis

    def run(self, bands, name):
        points = [vco.Point(band, round(self.corner.vdd / 2, 6)) for band in bands]
        results = vco.run_points(self.corner, points, name, surroundings=ring_surroundings(self.trim))
        with self.guard:
            self.frequencies.update({point.code: results[point]["frequency"] for point in points})

    def __getitem__(self, band):
        if band not in self.frequencies:
            self.run([band], f"bands{band:02d}")
        return self.frequencies[band]

    def estimate(self, band):
        if band in self.frequencies:
            return self.frequencies[band]
        if not self.basis:
            raise MeasurementError(f"band {band} neither run nor estimated")
        inverse = {code: self[code] ** -2 for code in BAND_BASIS}
        total = inverse[0] + sum(inverse[1 << bit] - inverse[0] for bit in range(vco.BITS) if band >> bit & 1)
        return total ** -0.5

    def search(self, offset):
        """The logic's band search on the table moved by offset (Hz): the band it keeps."""
        def counts_of(band, window):
            if window == calibration.STEP_WINDOW and band not in self.frequencies and self.basis:
                estimate = self.estimate(band) + offset
                if abs(estimate / (RATIO * F_REF) - 1) > BAND_MARGIN:
                    return calibration.count(estimate / RATIO, window)
            return calibration.count((self[band] + offset) / RATIO, window)

        return calibration.decide(counts_of, vco.BITS).code

    def every_band(self):
        return [self.estimate(band) for band in range(vco.TOP_CODE + 1)]


def settled_frequency(corner, trim, band):
    """VCO frequency (Hz) at vmid on the band, read from 60 to 76 ns, once its varactor coupling has mostly settled."""
    point = vco.Point(band, round(corner.vdd / 2, 6))
    result = vco.run_points(corner, [point], f"band{band:02d}", surroundings=ring_surroundings(trim),
                            settle=60e-9, stop=76e-9)
    return result[point]["frequency"]


def band_search(corner, trim, table, tries=3):
    """The logic's band search at vmid (force high) on the bands' settled frequencies.

    The logic counts only after its 0.5 us start wait, when the varactor coupling
    has settled. Each band's settled frequency is taken as its short run moved by
    the settled offset of the band that the search keeps: that band is run settled,
    and the search is repeated with its offset until it keeps the same band.
    Returns the band and the settled frequency of every band run settled (Hz).
    """
    def search(offset):
        if isinstance(table, BandTable):
            return table.search(offset)
        return calibration.search(lambda code: (table[code] + offset) / RATIO, vco.BITS)[0]

    settled = {}
    band = search(0.0)
    for _ in range(tries):
        if band not in settled:
            settled[band] = settled_frequency(corner, trim, band)
        offset = settled[band] - table[band]
        kept = search(offset)
        if kept == band:
            return band, settled
        band = kept
    raise MeasurementError(f"band search moves between bands {sorted(settled)} with their own offsets")


def tuning(corner, band, trim):
    """Shape of f(vctrl) on the band over the pump's window, from short runs (v0, coefficients)."""
    low, high = vco.WINDOW
    points = [vco.Point(band, round(v, 6)) for v in np.linspace(low, high, 9)]
    results = vco.run_points(corner, points, "tuning", surroundings=ring_surroundings(trim),
                             settle=6e-9, stop=16e-9)
    return loop.fit_tuning([p.vctrl for p in points], [results[p]["frequency"] for p in points])


def moved(tuning, vctrl, frequency):
    """The tuning curve moved to pass through a reading (vctrl, Hz), and the shift (Hz)."""
    v0, coefficients = tuning
    shift = frequency - float(np.polynomial.polynomial.polyval(vctrl - v0, coefficients))
    coefficients = np.array(coefficients, float)
    coefficients[0] += shift
    return (v0, coefficients), shift


def operating_point(tuning, target=RATIO * F_REF):
    """vctrl (V) where the tuning curve meets target within the pump's window, and Kvco (Hz/V) there."""
    v0, coefficients = tuning
    low, high = vco.WINDOW
    vctrl = loop.solve_tuning(v0, coefficients, target, low, high)
    kvco = float(np.polynomial.polynomial.polyval(vctrl - v0, np.polynomial.polynomial.polyder(coefficients)))
    if not kvco > 0:
        raise MeasurementError(f"Kvco {kvco:g} Hz/V at {vctrl:.3f} V")
    return vctrl, kvco


@dataclass
class Calibration:
    trim: int
    band: int
    table: list
    curve: tuple
    offset_hz: float


def ring_trim(corner, predicted=None):
    """The logic's trim search on the ring at the corner, VCO off: the code and the bench it ran on.

    predicted, a code, has the runs of a search that ends there started first, side by side.
    """
    bench = ring_bench(corner, Path(corner.folder) / "ring_trim")
    condition = (corner.temp, corner.vdd)
    if predicted is not None:
        ahead([partial(bench.free_running, condition, code) for code in searched_codes(predicted, TRIM_BITS)])
    return bench.search(condition), bench


def trim_on_table(corner, predicted=None):
    """The logic's trim search on the ring at the corner after its trim table: the code, the bench and the table (Hz).

    The codes of the table are run first. A binary step of the search is then read
    from the table where the table's frequency lies more than TABLE_MARGIN from the
    step's decision (the count reaching its window), and run otherwise. The final
    counts of the kept code and its neighbour are always run, so the code is the one
    that RingBench.search finds whenever the table is within TABLE_MARGIN of the ring.

    predicted, a code, has the final counts of a search that ends there started beside
    the table's codes. Its other trials are left, because the table reads most of them.
    """
    bench = ring_bench(corner, Path(corner.folder) / "ring_trim")
    condition = (corner.temp, corner.vdd)
    codes = ring_codes()
    if predicted is not None:
        finals = [code for code in searched_codes(predicted, TRIM_BITS)
                  if abs(code - predicted) <= 1 and code not in codes]
        ahead([partial(bench.free_running, condition, code) for code in finals])
    with ThreadPoolExecutor(4) as pool:
        measured = dict(zip(codes, pool.map(lambda code: bench.free_running(condition, code), codes)))
    table = trim_table({code: 1 / frequency for code, frequency in measured.items()})
    target = 8 * calibration.REF_HZ

    def counts_of(code, window):
        far = abs(table[code] / target - 1) > TABLE_MARGIN
        if code not in measured and window == calibration.STEP_WINDOW and far:
            return calibration.count(table[code] / 8, window)
        return calibration.count(bench.free_running(condition, code) / 8, window)

    decision = calibration.decide(counts_of, TRIM_BITS)
    return decision.code, bench, table


def calibrate(corner, trim, every_band=True, predicted=None):
    """Band by the logic's search at the found trim, and the band's tuning curve moved onto its settled run.

    The tuning points are short runs, which read a few MHz high while the varactor
    coupling settles, so only their shape is kept: the curve is moved onto the
    found band's settled run at vmid. The table holds every band's frequency at
    vmid, the short runs moved by the found band's settled offset: the runs of
    BandTable where made, its estimates elsewhere. Without every_band only the
    bands that the search asks for are run, and the table holds those (a dict by
    band).

    predicted, a band, has what a search that ends there runs started first, side by
    side: the band's settled run, the bands of the search (with every_band, the
    basis and only the final counts, since the basis's estimates read the other
    trials) and the band's tuning points.
    """
    if predicted is not None:
        scout = BandTable(corner, trim)
        bands = searched_codes(predicted, vco.BITS)
        tasks = [partial(settled_frequency, corner, trim, predicted)]
        if every_band:
            tasks.append(partial(scout.run, BAND_BASIS, "bands"))
            bands = [band for band in bands if abs(band - predicted) <= 1 and band not in BAND_BASIS]
        tasks += [partial(scout.__getitem__, band) for band in bands]
        tasks.append(partial(tuning, corner, predicted, trim))
        ahead(tasks)
    table = BandTable(corner, trim, basis=every_band)
    band, settled = band_search(corner, trim, table)
    curve, offset = moved(tuning(corner, band, trim), round(corner.vdd / 2, 6), settled[band])
    if every_band:
        return Calibration(trim, band, [frequency + offset for frequency in table.every_band()], curve, offset)
    return Calibration(trim, band, {code: frequency + offset for code, frequency in table.frequencies.items()},
                       curve, offset)


# the corner

def ring_at_trim(corner, trim):
    """Free-running frequency, the dividers' delay and the lock edges (Hz, s, Hz, Hz) at the found trim."""
    bench = ring_bench(corner, Path(corner.folder) / "ring_lock")
    condition = (corner.temp, corner.vdd)
    saved = ("v(ph0)", "v(ph180)", "v(tap_i)", "v(fb_pfd)")
    with ThreadPoolExecutor(1) as pool:
        edges = pool.submit(lock_range, bench, condition, trim, predicted=LOCK_EDGES.get(corner.name))
        (t, ph0), (_, ph180), (_, tap), (_, fb) = bench.simulate(
            bench.deck(condition, trim, stop=40e-9, saved=saved), saved,
            bench.deck(condition, trim, stop=40e-9, saved=saved, held=True))
        free = ring_frequency(t, ph0, ph180, 10e-9)
        delay = divider_delay(t, ph0, ph180, tap, fb, corner.vdd, 10e-9)
        return (free, delay, *edges.result())


def fit_corner(corner, trim, band, vctrl, kvco, offset=math.nan, ring=None, reset=None):
    """Measure at the corner what the model takes, at the operating point (vctrl, Kvco) of the found codes.

    ring and reset, when given, are futures of ring_at_trim and reset_width already under way.
    """
    with ThreadPoolExecutor(4) as pool:
        ring = ring or pool.submit(ring_at_trim, corner, trim)
        reset = reset or pool.submit(reset_width, corner)
        pump = pool.submit(pump_currents, corner, vctrl)
        lpf = filter_fit(corner, band, vctrl)
        up, down, leak = pump.result()
        reset = reset.result()
        free, delay, low, high = ring.result()

    injection = RATIO * F_REF
    fit = LoopFit(corner=corner.name, icp_up_a=up, icp_down_a=down, reset_s=reset, leak_a=leak,
                  r1_ohm=lpf["r1_ohm"], c1_f=lpf["c1_f"], c2_f=lpf["c2_f"], r3_ohm=lpf["r3_ohm"],
                  c3_f=lpf["c3_f"], kvco_hz_v=kvco, vctrl_v=vctrl, ratio=RATIO, divider_delay_s=delay,
                  ring_lock_hz=(high - low) / 8, ring_corner_hz=model.lock_corner(low, high, injection),
                  f_ref_hz=F_REF, vmid_v=round(corner.vdd / 2, 6), ring_centre_hz=(high + low) / 8,
                  ring_free_hz=free, vco_offset_hz=offset, ring_low_hz=low, ring_high_hz=high)
    model.check(fit)
    return fit


def model_figures(fit):
    """The model's figures at the fit, in the units the rows use."""
    model.check(fit)
    return {
        "bw_mhz": model.bw(fit) / 1e6,
        "pm_deg": model.phase_margin(fit),
        "closed_bw_mhz": model.closed_bandwidth(fit) / 1e6,
        "peaking_db": model.peaking(fit),
        "ring_corner_mhz": fit.ring_corner_hz / 1e6,
        "ring_lock_mhz": fit.ring_lock_hz / 1e6,
        "kvco_mhz_v": fit.kvco_hz_v / 1e6,
        "icp_ma": model.pump_current(fit) * 1e3,
        "static_offset_ps": model.static_offset(fit) * 1e12,
        "icp_for_2p5_ma": model.pump_current(fit) * model.pump_scale_for(fit, 2.5e6) * 1e3,
    }


def plant_parameters(fit, ring_hz, vco_hz):
    """The logic bench's plant at the fit's corner, SI units."""
    model.check(fit)
    ring_hz, vco_hz = list(map(float, ring_hz)), list(map(float, vco_hz))
    if len(ring_hz) != 1 << TRIM_BITS or len(vco_hz) != vco.TOP_CODE + 1:
        raise MeasurementError(f"{len(ring_hz)} trim and {len(vco_hz)} band frequencies")
    if not all(math.isfinite(x) and x > 0 for x in ring_hz + vco_hz):
        raise MeasurementError("a trim or band frequency is not a positive number")
    if not all(math.isfinite(x) for x in (fit.vmid_v, fit.ring_centre_hz, fit.ring_free_hz)):
        raise MeasurementError("the fit has no vmid or no ring centre")
    return {
        "f_ref_hz": fit.f_ref_hz,
        "ratio": fit.ratio,
        "ring_hz": ring_hz,
        "ring_lock_hz": fit.ring_lock_hz,
        "ring_shift_hz": fit.ring_centre_hz - fit.ring_free_hz,
        "vco_hz": vco_hz,
        "kvco_hz_v": fit.kvco_hz_v,
        "vmid_v": fit.vmid_v,
        "window_v": list(vco.WINDOW),
        "icp_a": model.pump_current(fit),
        "r1_ohm": fit.r1_ohm,
        "c1_f": fit.c1_f,
        "c2_f": fit.c2_f,
        "r3_ohm": fit.r3_ohm,
        "c3_f": fit.c3_f,
    }

