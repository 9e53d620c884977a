"""cocotb cases of the logic, each closed around the plant at the reference rate."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from benches.logic_corners import corner_parameters, trim_step_hz
from pasquad import calibration
from pasquad.plant import RING_RATIO, Controls, Plant, search_outcomes

BIAS_WAIT = 141
VCO_WAIT = 47
SETTLE = 8
TRIM_WINDOW, TRIM_FINAL_WINDOW = 128, 256
BAND_WINDOW, BAND_FINAL_WINDOW = 128, 256
LOCK_SPAN = 1024
LOCK_TIMEOUT = 2048
SETTLED_S = 50e-12
SETTLED_CYCLES = 200
TARGET_HZ = 3e9

MANUAL, BIAS_START, TRIM_SEARCH, VCO_START, BAND_SEARCH, ACQUIRE, LOCKED, FAILED = range(8)
CONTROL, STATUS, BAND, TRIM, MONITOR = range(5)
OUTPUTS = ("bias_en", "vco_en", "ring_en", "cp_en", "force", "band", "trim", "mon_clk", "lock", "cal_fail", "reg_rdata")

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return cocotb.test()(function)


def record(name, value):
    path = Path(os.environ["PASQUAD_LOGIC_OUT"])
    figures = json.loads(path.read_text()) if path.is_file() else {}
    figures[name] = value
    path.write_text(json.dumps(figures))


HANDLES = {}


def port(dut, name):
    # force is a keyword, so the port is an escaped identifier: find it by its bare name
    if name not in HANDLES:
        HANDLES[name] = next(handle for handle in dut if handle._name.strip("\\ ") == name)
    return HANDLES[name]


class Harness:
    """Drives ref_clk, and fb_clk from the plant, one reference cycle at a time."""

    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.plant = Plant(parameters)
        self.period_ps = 1e12 / parameters["f_ref_hz"]
        self.cycle = 0
        self.history = []
        self.failures = []
        self.acquire_late = None

    def check(self, condition, message):
        if not condition:
            self.failures.append(f"cycle {self.cycle}: {message}")
            self.dut._log.error(message)

    def finish(self):
        assert not self.failures, "; ".join(self.failures)

    def read(self, name):
        value = port(self.dut, name).value
        if not value.is_resolvable:
            raise AssertionError(f"{name} is unknown: {value}")
        return int(value)

    def controls(self):
        names = ("bias_en", "ring_en", "vco_en", "cp_en", "force", "band", "trim")
        return Controls(*(self.read(name) for name in names))

    def state(self):
        return int(self.dut.state.value)

    def now_ps(self):
        return cocotb.utils.get_sim_time("ps")

    def check_parameters(self):
        """The module's parameters against the bench's and the calibration rule's constants."""
        expected = dict(BIAS_WAIT=BIAS_WAIT, VCO_WAIT=VCO_WAIT, SETTLE=SETTLE, TRIM_WINDOW=TRIM_WINDOW,
                        TRIM_FINAL_WINDOW=TRIM_FINAL_WINDOW, BAND_WINDOW=BAND_WINDOW,
                        BAND_FINAL_WINDOW=BAND_FINAL_WINDOW, LOCK_SPAN=LOCK_SPAN, LOCK_TIMEOUT=LOCK_TIMEOUT,
                        TRIM_RANGE_COUNTS=calibration.TRIM_RANGE_COUNTS,
                        BAND_REACH_COUNTS=calibration.BAND_REACH_COUNTS,
                        DEAD_VCO_COUNTS=calibration.DEAD_VCO_COUNTS)
        rule = dict(TRIM_WINDOW=calibration.STEP_WINDOW, BAND_WINDOW=calibration.STEP_WINDOW,
                    TRIM_FINAL_WINDOW=calibration.FINAL_WINDOW, BAND_FINAL_WINDOW=calibration.BAND_FINAL_WINDOW)
        for name, value in expected.items():
            found = int(getattr(self.dut, name).value)
            self.check(found == value == rule.get(name, value), f"{name} = {found} in the RTL, {value} here")

    async def start(self):
        self.check_parameters()
        for name, value in (("rst_n", 0), ("ref_clk", 0), ("fb_clk", 0), ("qsign", 0),
                            ("reg_addr", 0), ("reg_wdata", 0), ("reg_we", 0)):
            getattr(self.dut, name).value = value
        self.origin_ps = self.now_ps() + 1000 - round(self.cycle * self.period_ps)
        await Timer(1000, unit="ps")
        await self.run(4)
        await self.drive("rst_n", 1)
        self.reset_cycle = self.cycle

    async def run(self, cycles, until=None):
        """Run whole reference cycles; stops early once until(harness) is true at a cycle's start."""
        for _ in range(cycles):
            if until is not None and until(self):
                return True
            controls = self.controls()
            starting = controls.cp_en and not controls.force and self.plant.slip_origin is None
            if self.acquire_late is not None and starting:
                self.plant.set_phase(self.acquire_late)
            step = self.plant.step(controls)
            self.history.append((self.cycle, controls, step, self.state(), self.read("lock")))

            start = self.origin_ps + round(self.cycle * self.period_ps)
            events = [(start, "ref_clk", 1), (start + round(self.period_ps / 2), "ref_clk", 0)]
            events += [(start + round(time * 1e12), "fb_clk", int(rising)) for time, rising in step.toggles]
            for when, name, value in sorted(events, key=lambda e: (e[0], e[1] != "ref_clk")):
                if when > self.now_ps():
                    await Timer(when - self.now_ps(), unit="ps")
                getattr(self.dut, name).value = value
            self.cycle += 1
            end = self.origin_ps + round(self.cycle * self.period_ps)
            if end > self.now_ps():
                await Timer(end - self.now_ps(), unit="ps")
        return until is not None and until(self)

    async def drive(self, name, value):
        """Set an input off the reference edge, so the edge at this instant never races it."""
        getattr(self.dut, name).value = value
        await Timer(1, unit="ps")

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        await self.drive("reg_we", 1)
        await self.run(1)
        await self.drive("reg_we", 0)

    async def register(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ps")
        return self.read("reg_rdata")

    async def until_state(self, states, limit):
        states = {states} if isinstance(states, int) else set(states)
        reached = await self.run(limit, until=lambda h: h.state() in states)
        self.check(reached, f"state {sorted(states)} not reached within {limit} cycles (state {self.state()})")
        return reached

    def first(self, predicate, after=0):
        return next((entry[0] for entry in self.history if entry[0] >= after and predicate(entry)), None)

    def trim_outcomes(self):
        """(code, failure) ends of the trim search that the calibration rule allows on this plant."""
        return search_outcomes(lambda code: self.plant.feedback_hz(code, 0, vco_en=False), "trim",
                               self.parameters["f_ref_hz"])

    def band_outcomes(self, trim):
        return search_outcomes(lambda band: self.plant.feedback_hz(trim, band), "band", self.parameters["f_ref_hz"])

    def failed_in(self):
        """The search that was running when the sequencer failed, or None."""
        if self.state() != FAILED:
            return None
        return next((e[3] for e in reversed(self.history) if e[3] in (TRIM_SEARCH, BAND_SEARCH)), None)

    def check_codes(self):
        """The codes, and cal_fail or its absence, against every end the calibration rule allows."""
        trim, failed = self.read("trim"), self.failed_in()
        trims = self.trim_outcomes()
        if failed == TRIM_SEARCH:
            self.check(any(code == trim and why for code, why in trims),
                       f"cal_fail in the trim search at {trim}, the rule gives {sorted(trims, key=str)}")
            return trims, set()
        self.check((trim, None) in trims, f"trim {trim}, the rule gives {sorted(trims, key=str)}")
        band, bands = self.read("band"), self.band_outcomes(trim)
        if failed == BAND_SEARCH:
            self.check(any(code == band and why for code, why in bands),
                       f"cal_fail in the band search at {band}, the rule gives {sorted(bands, key=str)}")
        else:
            self.check((band, None) in bands, f"band {band}, the rule gives {sorted(bands, key=str)}")
        return trims, bands

    def check_sequence(self):
        """Enables in the order and with the waits of the start-up sequence."""
        after = self.reset_cycle
        bias = self.first(lambda e: e[1].bias_en, after)
        ring = self.first(lambda e: e[1].ring_en, after)
        vco = self.first(lambda e: e[1].vco_en, after)
        pump = self.first(lambda e: e[1].cp_en, after)
        self.check(None not in (bias, ring, vco, pump),
                   f"enables never rose: bias {bias} ring {ring} vco {vco} pump {pump}")
        if None in (bias, ring, vco, pump):
            return
        self.check(ring - bias >= BIAS_WAIT, f"ring trim {ring - bias} cycles after bias_en, {BIAS_WAIT} needed")
        trimming = [e for e in self.history if ring <= e[0] < vco]
        self.check(all(e[1].force and not e[1].cp_en and not e[1].vco_en for e in trimming),
                   "trim search without force, or with the pump or VCO on")
        band_start = self.first(lambda e: e[3] == BAND_SEARCH, vco)
        self.check(band_start is not None and band_start - vco >= VCO_WAIT,
                   f"band search {band_start} too soon after vco_en {vco}")
        searching = [e for e in self.history if vco <= e[0] < pump]
        self.check(all(e[1].force and not e[1].cp_en and e[1].vco_en for e in searching),
                   "band search without force or VCO, or with the pump on")
        self.check(not self.history[-1][1].force or not self.history[-1][1].cp_en, "force held with the pump on")

    def settled_at(self):
        """First cycle of the last run within 50 ps that lasts to the end, after the pump started."""
        pump = self.first(lambda e: e[1].cp_en and not e[1].force, self.reset_cycle)
        if pump is None:
            return None
        steps = [e for e in self.history if e[0] >= pump]
        start = None
        for entry in steps:
            if abs(entry[2].phase_error_s) > SETTLED_S:
                start = None
            elif start is None:
                start = entry[0]
        if start is None or steps[-1][0] - start < SETTLED_CYCLES:
            return None
        return start

    def microseconds(self, cycle):
        return (cycle - self.reset_cycle) * self.period_ps * 1e-6


async def calibrate(h, control=None, limit=9000):
    """From reset to lock or failure; checks the codes against the calibration rule."""
    await h.start()
    if control is not None:
        await h.run(4)
        await h.write(CONTROL, control)
    await h.until_state((ACQUIRE, FAILED), limit)
    return h.check_codes()


async def start_up(dut, corner):
    h = Harness(dut, corner_parameters(corner))
    await calibrate(h)
    locked = await h.run(4000, until=lambda h: h.read("lock"))
    h.check(locked, "lock never asserted")
    await h.run(SETTLED_CYCLES + 100)
    h.check(h.read("lock") and not h.read("cal_fail"), "lock fell or cal_fail set after lock")
    status = await h.register(STATUS)
    h.check(status & 0x0E == 0, f"status {status:#04x}: lost lock, cal_fail or timeout set")
    h.check_sequence()
    settled = h.settled_at()
    h.check(settled is not None, "phase error never stayed within 50 ps")
    if settled is not None:
        record(f"lock_us_{corner}", h.microseconds(settled))
    h.finish()
    return h


@case
async def start_typical(dut):
    await start_up(dut, "tt")


@case
async def start_slow(dut):
    await start_up(dut, "ss")


@case
async def start_fast(dut):
    await start_up(dut, "ff")


async def unreachable(dut, parameters, end):
    h = Harness(dut, parameters)
    await h.start()
    await h.until_state(FAILED, 4000)
    h.check(h.read("cal_fail"), "cal_fail not set")
    h.check(h.read("trim") == end, f"trim {h.read('trim')}, the search should end at code {end}")
    h.check_codes()
    await h.run(1000)
    h.check(all(e[3] == FAILED and not e[1].vco_en and not e[1].cp_en and e[1].force for e in h.history[-1000:]),
            "sequencer moved on after cal_fail")
    h.check((await h.register(STATUS)) >> 4 == FAILED, "status does not read the failed state")

    # recalibrate leaves the failed state and clears the flag
    await h.write(CONTROL, 0x05)
    await h.run(1)
    h.check(h.state() == BIAS_START and not h.read("cal_fail"), f"state {h.state()} after recalibrate")
    h.check(await h.register(CONTROL) == 0x01, "recalibrate bit does not read 0")
    h.finish()


@case
async def trim_too_slow(dut):
    parameters = corner_parameters("ss")
    parameters["ring_hz"] = [f * 650e6 / parameters["ring_hz"][0] for f in parameters["ring_hz"]]
    await unreachable(dut, parameters, 0)


@case
async def trim_too_fast(dut):
    parameters = corner_parameters("ff")
    parameters["ring_hz"] = [f * 850e6 / parameters["ring_hz"][127] for f in parameters["ring_hz"]]
    await unreachable(dut, parameters, 127)


@case
async def trim_slow_half_stalled(dut):
    # every code of the slow half stalls, the first trial (64) among them
    parameters = corner_parameters("ss")
    parameters["ring_hz"] = parameters["ring_hz"][:64] + [0.0] * 64
    h = Harness(dut, parameters)
    await calibrate(h)
    h.check(h.state() == ACQUIRE and not h.read("cal_fail"), f"state {h.state()}, cal_fail {h.read('cal_fail')}")
    h.check(h.read("trim") < 64, f"trim {h.read('trim')} in the stalled half")
    h.check(any(e[1].trim == 64 and e[3] == TRIM_SEARCH for e in h.history), "code 64 never tried")
    h.check(await h.run(4000, until=lambda h: h.read("lock")), "lock never asserted")
    h.finish()


@case
async def feedback_dead(dut):
    # every trial reads as too slow, so the search ends at code 0 and fails on its final count
    parameters = corner_parameters("tt")
    parameters["ring_hz"] = [0.0] * 128
    h = Harness(dut, parameters)
    await h.start()
    await h.until_state(FAILED, 1500)
    failed = h.cycle - h.reset_cycle
    h.check(failed >= 1357, f"cal_fail {failed} cycles after reset, 1357 at least")
    record("dead_feedback_cycles", failed)
    h.check(h.read("cal_fail"), "cal_fail not set with fb_clk still")
    h.check(h.read("trim") == 0, f"trim {h.read('trim')}, the search should end at code 0")
    h.check_codes()
    await h.run(300)
    h.check(h.state() == FAILED and not h.read("vco_en"), "sequencer moved on")
    h.finish()


def band_plant(corner, frequencies):
    parameters = corner_parameters(corner)
    parameters["vco_hz"] = frequencies
    return parameters


@case
async def bands_too_fast(dut):
    # the slowest band 100 MHz above 3 GHz: still inside the ring's lock, so the counts are true
    h = Harness(dut, band_plant("tt", [3.1e9 + 30e6 * (15 - band) for band in range(16)]))
    await calibrate(h)
    h.check(h.read("cal_fail") and h.read("band") == 15, f"cal_fail {h.read('cal_fail')}, band {h.read('band')}")
    await h.run(500)
    h.check(all(e[3] == FAILED and not e[1].cp_en and e[1].force for e in h.history[-500:]),
            "sequencer moved on after cal_fail")
    h.finish()


@case
async def end_band_out_of_reach(dut):
    # the pump reaches about 31 MHz from vmid: an end band 35 or 45 MHz out must fail at either end
    for offset in (35e6, 45e6):
        for end in (15, 0):
            if end == 15:
                bands = [TARGET_HZ + offset + 30e6 * (15 - band) for band in range(16)]
            else:
                bands = [TARGET_HZ - offset - 30e6 * band for band in range(16)]
            h = Harness(dut, band_plant("ss", bands))
            await calibrate(h)
            h.check(h.read("cal_fail") and h.read("band") == end,
                    f"{offset / 1e6:g} MHz out at band {end}: cal_fail {h.read('cal_fail')}, band {h.read('band')}")
            h.check(not any(e[1].cp_en for e in h.history), f"{offset / 1e6:g} MHz out: the pump was turned on")
            h.finish()


@case
async def end_band_lock_timeout(dut):
    # band 15 is accepted 8 MHz fast, then the VCO moves 45 MHz fast, past the pump's reach
    h = Harness(dut, band_plant("tt", [TARGET_HZ + 8e6 + 30e6 * (15 - band) for band in range(16)]))
    await calibrate(h)
    h.check(h.state() == ACQUIRE and h.read("band") == 15, f"state {h.state()}, band {h.read('band')}")
    h.plant.vco_offset_hz = 45e6
    start = h.cycle
    await h.run(LOCK_TIMEOUT - 16)
    h.check(h.state() == ACQUIRE and not h.read("cal_fail"), f"failed {h.cycle - start} cycles into acquisition")
    await h.until_state(FAILED, 40)
    status = await h.register(STATUS)
    h.check(h.read("cal_fail") and status & 0x08, f"status {status:#04x} after the timeout on band 15")
    h.check(not any(e[4] for e in h.history if e[0] >= start), "lock asserted")
    await h.run(100)
    h.check(not h.read("cp_en") and h.read("force"), "pump left on after cal_fail")
    h.finish()


def lock_edges(h):
    """Lowest and highest injection (at the VCO) that the trimmed ring follows, over every trim the rule gives."""
    p = h.parameters
    trims = [code for code, why in h.trim_outcomes() if why is None]
    centres = [p["ring_hz"][code] + p["ring_shift_hz"] for code in trims]
    return (RING_RATIO * (min(centres) - p["ring_lock_hz"]), RING_RATIO * (max(centres) + p["ring_lock_hz"]))


@case
async def ring_pulled_in_band_search(dut):
    # the first trial (band 8) lies 10 or 30 MHz below the lower lock edge of the corner table's ring at tt,
    # and the nearest band 4 MHz above 3 GHz
    for past in (10e6, 30e6):
        h = Harness(dut, corner_parameters("tt"))
        low, _ = lock_edges(h)
        first = low - past
        nearest = min(5, max(0, 8 - round((TARGET_HZ - first) / 50e6)))
        step = (TARGET_HZ + 4e6 - first) / (8 - nearest)
        h = Harness(dut, band_plant("tt", [TARGET_HZ + 4e6 - step * (band - nearest) for band in range(16)]))
        h.check(step < 80e6 and nearest + 2 < 8, f"no band placement: step {step / 1e6:.0f} MHz, band {nearest}")
        await calibrate(h)
        h.check(h.read("band") == nearest, f"{past / 1e6:g} MHz past: band {h.read('band')}, nearest {nearest}")
        searching = [e for e in h.history if e[3] == BAND_SEARCH and e[1].band == 8]
        h.check(searching and all(not e[2].ring_locked and e[2].ring_hz > 0 for e in searching),
                f"{past / 1e6:g} MHz past: the ring held lock at band 8")
        h.check(await h.run(4000, until=lambda h: h.read("lock")), f"{past / 1e6:g} MHz past: lock never asserted")
        h.finish()


@case
async def vco_dead(dut):
    # the trimmed ring is set 0.1 % fast, so every band trial reads 128 or 129 and the end check passes,
    # then runs at its trim with no injection or with every band at its own frequency
    parameters = corner_parameters("tt")
    trims = [code for code, why in Harness(dut, parameters).trim_outcomes() if why is None]
    own = 1.001 * TARGET_HZ / RING_RATIO
    parameters["ring_hz"] = [f * own / parameters["ring_hz"][trims[0]] for f in parameters["ring_hz"]]
    h = Harness(dut, parameters)
    h.plant.injection = False
    await no_injection(h)
    await no_injection(Harness(dut, dict(parameters, vco_hz=[RING_RATIO * own] * 16)))


async def no_injection(h):
    await calibrate(h)
    h.check(h.read("cal_fail") and h.failed_in() == BAND_SEARCH, f"state {h.state()}, cal_fail {h.read('cal_fail')}")
    chosen = h.read("band")
    far = calibration.far_band(chosen)
    tail = [e[1].band for e in h.history if e[3] == BAND_SEARCH][-(SETTLE + BAND_FINAL_WINDOW):]
    h.check(tail.count(far) >= BAND_FINAL_WINDOW, f"band {far}, two from band {chosen}, was not counted")
    await h.run(300)
    h.check(h.state() == FAILED and not h.read("cp_en"), "sequencer moved on after cal_fail")
    h.finish()


def first_window_ends(h):
    return (int(h.dut.counting.value) and int(h.dut.stage.value) == 0 and h.read("trim") == 64
            and int(h.dut.timer.value) == TRIM_WINDOW - 1)


@case
async def trim_count_at_window(dut):
    # code 64 counts 128.5 edges at W = 128 and code 65 127.5: over eight starting phases of fb_clk
    # code 64 reads 128 in some and 129 in others, and both must keep it
    ratio = 128.5 / 127.5
    fb_64 = 128.5 / TRIM_WINDOW * 93.75e6
    readings = set()
    for phase in range(8):
        parameters = corner_parameters("tt")
        parameters["ring_hz"] = [8 * fb_64 * ratio ** (64 - code) for code in range(128)]
        h = Harness(dut, parameters)
        h.plant.fb_phase = phase / 8
        await h.start()
        if await h.run(2000, until=first_window_ends):
            readings.add(int(h.dut.measured.value))
        await h.until_state(VCO_START, 2000)
        h.check((h.read("trim"), None) in h.trim_outcomes() and h.read("trim") == 65,
                f"phase {phase}/8: trim {h.read('trim')}, the rule gives 65")
        h.finish()
    h.check(readings == {128, 129}, f"code 64 read {sorted(readings)} over the phases, 128 and 129 needed")
    h.finish()


@case
async def trim_first_trial_at_window(dut):
    # the ff ring scaled so that code 64, the first trial, counts 127.6 edges at W = 128: over eight
    # starting phases of fb_clk it reads 127 (on to the fast half) in some and 128 (the slow half) in others
    first_hz = 127.6 / TRIM_WINDOW * 8 * 93.75e6
    scale = first_hz / corner_parameters("ff")["ring_hz"][64]
    readings = {}
    for phase in range(8):
        parameters = corner_parameters("ff")
        parameters["ring_hz"] = [f * scale for f in parameters["ring_hz"]]
        h = Harness(dut, parameters)
        h.plant.fb_phase = phase / 8
        await h.start()
        reading = int(h.dut.measured.value) if await h.run(2000, until=first_window_ends) else None
        await h.until_state(VCO_START, 2000)
        trim = h.read("trim")
        dut._log.info(f"phase {phase}/8: code 64 read {reading}, trim {trim}")
        h.check(reading in (127, 128), f"phase {phase}/8: code 64 read {reading}, 127 or 128 expected")
        h.check((trim, None) in h.trim_outcomes(), f"phase {phase}/8: trim {trim}, the rule gives "
                f"{sorted(h.trim_outcomes(), key=str)}")
        h.check((trim >= 64) == (reading == 128), f"phase {phase}/8: trim {trim} after code 64 read {reading}")
        ring = parameters["ring_hz"]
        allowed = trim_step_hz(ring, trim) / 2 + TARGET_HZ / RING_RATIO / TRIM_FINAL_WINDOW
        h.check(abs(ring[trim] - TARGET_HZ / RING_RATIO) <= allowed,
                f"phase {phase}/8: trim {trim} runs the ring at {ring[trim] / 1e6:.1f} MHz")
        readings.setdefault(reading, phase)
        h.finish()
    h.check(set(readings) == {127, 128}, f"code 64 read {sorted(readings, key=str)} over the phases, 127 and 128 needed")
    h.finish()

    # the fast half's branch on to lock
    parameters = corner_parameters("ff")
    parameters["ring_hz"] = [f * scale for f in parameters["ring_hz"]]
    h = Harness(dut, parameters)
    h.plant.fb_phase = readings[127] / 8
    await calibrate(h)
    h.check(h.state() == ACQUIRE and h.read("trim") < 64, f"state {h.state()}, trim {h.read('trim')}")
    h.check(await h.run(4000, until=lambda h: h.read("lock")), "lock never asserted")
    h.finish()


async def calibrate_and_lock(h, band):
    await calibrate(h)
    h.check(h.read("band") == band, f"band {h.read('band')}, the nearest band is {band}")
    locked = await h.run(4000, until=lambda h: h.read("lock"))
    h.check(locked, "lock never asserted")


@case
async def fastest_band_under_threshold(dut):
    under = 3e9 * 127.6 / 128
    h = Harness(dut, band_plant("ss", [under - 30e6 * band for band in range(16)]))
    await calibrate_and_lock(h, 0)
    h.finish()


@case
async def slowest_band_under_threshold(dut):
    under = 3e9 * 127.6 / 128
    h = Harness(dut, band_plant("ff", [under + 30e6 * (15 - band) for band in range(16)]))
    await calibrate_and_lock(h, 15)
    h.finish()


def residual_plant(residual_hz, pump_scale=1.0):
    """tt with band 7 kept at the given offset from 3 GHz and its neighbours farther off."""
    parameters = corner_parameters("tt")
    # the nearer neighbour 24 MHz (two final counts) farther off: with one count, the counts' phase could choose it
    step = 2 * abs(residual_hz) + 24e6
    parameters["vco_hz"] = [3e9 + residual_hz - step * (band - 7) for band in range(16)]
    parameters["icp_a"] *= pump_scale
    return parameters


async def acquisition(dut, residual_hz, pump_scale, slips):
    h = Harness(dut, residual_plant(residual_hz, pump_scale))
    h.acquire_late = 0.95
    await calibrate(h)
    h.check(h.read("band") == 7, f"band {h.read('band')}, not the residual's band 7")
    locked = await h.run(6000, until=lambda h: h.read("lock"))
    h.check(locked, "lock never asserted")
    counted = h.history[-1][2]
    h.check(counted.cycle_slips == slips, f"the PFD slipped {counted.cycle_slips} times, the case needs {slips}")
    h.check(abs(counted.slip_count) >= 2, f"fb less ref edges {counted.slip_count}: pull-in and slips should reach 2")
    h.finish()


@case
async def acquisition_slips_once(dut):
    # the pump is lowered so that the pull-in from 0.95 of a period slips
    await acquisition(dut, 28e6, 0.015, 1)


@case
async def acquisition_slips_twice(dut):
    await acquisition(dut, -28e6, 0.01, 2)


@case
async def acquisition_never_locks(dut):
    # band 7 kept 28 MHz low, then the VCO 52 MHz lower: 80 MHz low needs vctrl 1.85 V, and held at
    # the window's edge the loop slips every 37 cycles
    h = Harness(dut, residual_plant(-28e6))
    await calibrate(h)
    h.check(h.state() == ACQUIRE and h.read("band") == 7, f"state {h.state()}, band {h.read('band')}")
    h.plant.vco_offset_hz = -52e6
    start = h.cycle
    await h.run(LOCK_TIMEOUT - 16)
    h.check(not (await h.register(STATUS)) & 0x08, "timeout set before 2048 cycles")
    await h.run(600)
    status = await h.register(STATUS)
    h.check(status & 0x08, f"status {status:#04x}: no lock timeout after {h.cycle - start} cycles")
    h.check(not h.read("cal_fail") and h.state() == ACQUIRE, "a timeout on band 7 ended the acquisition")
    h.check(not any(e[4] for e in h.history if e[0] >= start), "lock asserted")
    h.finish()


async def lock_then_error(h, error, control=None):
    """Lock, then hold the VCO `error` (a share) low with the pump node at its limit, as after warming.

    Returns the cycles at which the error began and lock fell.
    """
    if control is None:
        await calibrate(h)
    else:
        await calibrate(h, control)
    h.check(await h.run(4000, until=lambda h: h.read("lock")), "lock never asserted")
    await h.run(300)
    erred = apply_error(h, error)
    fell = await h.run(2 * LOCK_SPAN, until=lambda h: not h.read("lock"))
    h.check(fell, f"lock held with a {100 * error:g} % frequency error")
    h.check(await h.register(STATUS) & 0x02, "no lost-lock flag")
    return erred, h.cycle


def apply_error(h, error):
    h.plant.vco_offset_hz = -error * TARGET_HZ
    h.plant.window_v[1] = float(h.plant.state[1])
    return h.cycle


def remove_error(h):
    h.plant.vco_offset_hz = 0.0
    h.plant.window_v[1] = h.parameters["window_v"][1]


async def steady_error(dut, error):
    h = Harness(dut, corner_parameters("tt"))
    erred, fell = await lock_then_error(h, error)

    # lock must stay low, sampled every cycle, and the acquisition after the loss must time out
    await h.run(LOCK_TIMEOUT - 16)
    h.check(not await h.register(STATUS) & 0x08, f"timeout set {h.cycle - fell} cycles after the loss")
    await h.run(2 * LOCK_SPAN)
    again = [e[0] - fell for e in h.history if e[0] >= fell and e[4]]
    h.check(not again, f"lock asserted again {again[:1]} cycles after the loss, the error still there")
    status = await h.register(STATUS)
    h.check(status & 0x0A == 0x0A, f"status {status:#04x}: lost lock or timeout not set")
    await h.write(STATUS, 0x02)
    h.check(not await h.register(STATUS) & 0x02, "lost-lock flag does not clear")
    h.finish()
    return fell - erred


@case
async def error_after_lock_0p2(dut):
    await steady_error(dut, 0.002)


@case
async def error_after_lock_0p5(dut):
    record("lock_loss_cycles", await steady_error(dut, 0.005))


@case
async def error_after_lock_0p78(dut):
    await steady_error(dut, 0.0078)


@case
async def relock_after_one_loss(dut):
    # the error goes away at the loss: a clean span relocks within the acquisition's own 2048 cycles
    h = Harness(dut, corner_parameters("tt"))
    _, fell = await lock_then_error(h, 0.005)
    remove_error(h)
    h.check(await h.run(LOCK_TIMEOUT - 16, until=lambda h: h.read("lock")), "no relock after the error went")
    status = await h.register(STATUS)
    h.check(status & 0x0B == 0x03, f"status {status:#04x}: lock and lost lock without the timeout expected")
    await h.run(LOCK_TIMEOUT)
    status = await h.register(STATUS)
    h.check(status & 0x0B == 0x03 and not any(not e[4] for e in h.history[-LOCK_TIMEOUT:]),
            f"status {status:#04x}: lock fell or the timeout set after the relock")
    h.finish()


@case
async def second_loss_sets_timeout(dut):
    h = Harness(dut, corner_parameters("tt"))
    await lock_then_error(h, 0.005)
    remove_error(h)
    h.check(await h.run(LOCK_TIMEOUT - 16, until=lambda h: h.read("lock")), "no relock after the error went")
    await h.run(300)
    h.check(not await h.register(STATUS) & 0x08, "timeout set before the second loss")
    apply_error(h, 0.005)
    h.check(await h.run(2 * LOCK_SPAN, until=lambda h: not h.read("lock")), "no second loss")
    await h.run(2)
    status = await h.register(STATUS)
    h.check(status & 0x0A == 0x0A, f"status {status:#04x}: the second loss did not set the timeout")

    # recalibration clears the count of losses with the flags
    remove_error(h)
    await h.write(CONTROL, 0x05)
    h.check(await h.until_state(ACQUIRE, 4000), "no recalibration")
    h.check(not await h.register(STATUS) & 0x0A, "flags not cleared by recalibration")
    h.check(await h.run(LOCK_TIMEOUT - 16, until=lambda h: h.read("lock")), "no lock after recalibration")
    apply_error(h, 0.005)
    h.check(await h.run(2 * LOCK_SPAN, until=lambda h: not h.read("lock")), "no loss after recalibration")
    await h.run(2)
    status = await h.register(STATUS)
    h.check(status & 0x0A == 0x02, f"status {status:#04x}: the first loss after recalibration set the timeout")
    h.finish()


@case
async def relock_after_loss(dut):
    h = Harness(dut, corner_parameters("tt"))
    await lock_then_error(h, 0.005, control=0x03)
    remove_error(h)
    h.check(h.state() == TRIM_SEARCH, f"state {h.state()}: no recalibration after loss of lock")
    h.check(not h.read("vco_en") and h.read("force"), "recalibration without the VCO off and force")
    h.check(await h.run(8000, until=lambda h: h.read("lock")), "no lock after recalibration")
    h.finish()


@case
async def reset_in_band_search(dut):
    h = Harness(dut, corner_parameters("ss"))
    await h.start()
    await h.until_state(BAND_SEARCH, 4000)
    await h.run(300)
    await h.drive("rst_n", 0)
    await h.run(3)
    names = ("bias_en", "ring_en", "vco_en", "cp_en", "force", "band", "trim", "lock", "cal_fail")
    values = {name: h.read(name) for name in names}
    expected = dict(bias_en=0, ring_en=0, vco_en=0, cp_en=0, force=1, band=0, trim=0, lock=0, cal_fail=0)
    h.check(values == expected, f"outputs in reset {values}")
    await h.drive("rst_n", 1)
    h.reset_cycle = h.cycle
    h.history.clear()
    await calibrate(h)
    h.check(await h.run(4000, until=lambda h: h.read("lock")), "no lock after the reset")
    h.check_sequence()
    h.finish()


@case
async def manual_codes(dut):
    h = Harness(dut, corner_parameters("tt"))
    await h.start()
    await h.run(20)
    await h.write(BAND, 0x05)
    h.check(h.read("band") == 0, "band written in auto mode")

    # manual: bias, ring and vco on, force held
    await h.write(CONTROL, 0b1011_1000)
    await h.run(2)
    h.check(h.state() == MANUAL, f"state {h.state()} in manual mode")
    await h.write(BAND, 0x0B)
    await h.write(TRIM, 0x4D)
    await h.run(2)
    h.check(h.read("band") == 0x0B and h.read("trim") == 0x4D, f"codes {h.read('band')} {h.read('trim')}")
    h.check(await h.register(BAND) == 0x0B and await h.register(TRIM) == 0x4D, "codes read back wrong")
    h.check(await h.register(CONTROL) == 0b1011_1000, "control reads back wrong")
    controls = h.controls()
    h.check((controls.bias_en, controls.ring_en, controls.vco_en, controls.cp_en, controls.force) == (1, 1, 1, 0, 1),
            f"enables {controls}")

    # back to auto restarts the sequence
    await h.write(CONTROL, 0x01)
    await h.run(2)
    h.check(h.state() == BIAS_START, f"state {h.state()} after auto")
    h.finish()


@case
async def monitor_majority(dut):
    h = Harness(dut, corner_parameters("tt"))
    await h.start()
    await h.run(4)
    await h.write(CONTROL, 0x00)
    rising = []
    await h.drive("qsign", 1)
    for _ in range(70 * 64):
        before = h.read("mon_clk")
        await h.run(1)
        if h.read("mon_clk") and not before:
            rising.append(h.cycle)
    periods = {b - a for a, b in zip(rising, rising[1:])}
    h.check(periods == {64}, f"mon_clk periods {periods}")
    h.check(await h.register(MONITOR) == 0x80 | 64, f"monitor {await h.register(MONITOR):#04x} after qsign high")
    await h.drive("qsign", 0)
    await h.run(40 * 64)
    h.check(await h.register(MONITOR) in (24, 25), f"monitor {await h.register(MONITOR):#04x} after 40 samples low")
    h.finish()


@cocotb.test()
async def reset_unknowns(dut):
    """Output bits unknown in reset and after it, with fb_clk still and the bus idle, as after power-up."""
    for name, value in (("rst_n", 0), ("ref_clk", 0), ("fb_clk", 0), ("qsign", 0),
                        ("reg_addr", 0), ("reg_wdata", 0), ("reg_we", 0)):
        getattr(dut, name).value = value
    unknown = set()

    async def look():
        for address in range(16):
            dut.reg_addr.value = address
            await Timer(1, unit="ps")
            for name in OUTPUTS:
                text = str(port(dut, name).value).lower()
                unknown.update((name, bit) for bit, symbol in enumerate(reversed(text)) if symbol not in "01")
        dut.reg_addr.value = 0

    for cycle in range(600):
        if cycle == 8:
            dut.rst_n.value = 1
        dut.ref_clk.value = 1
        await Timer(5333, unit="ps")
        dut.ref_clk.value = 0
        await Timer(5333, unit="ps")
        if cycle in (2, 7, 9, 20, 150, 599):
            await look()
    record("reset_x", len(unknown))
    dut._log.info(f"unknown output bits: {sorted(unknown)}")


@cocotb.test()
async def lock_time(dut):
    """Lock time on the plant from PASQUAD_LOGIC_PARAMETERS."""
    parameters = json.loads(Path(os.environ["PASQUAD_LOGIC_PARAMETERS"]).read_text())
    h = Harness(dut, parameters)
    await calibrate(h)
    h.check(h.state() == ACQUIRE and not h.read("cal_fail"), "calibration failed")
    if h.failures:
        h.finish()
    h.check(await h.run(6000, until=lambda h: h.read("lock")), "lock never asserted")
    await h.run(SETTLED_CYCLES + 100)
    settled = h.settled_at()
    h.check(settled is not None, "phase error never stayed within 50 ps")
    h.finish()
    record("lock_time_us", h.microseconds(settled))

