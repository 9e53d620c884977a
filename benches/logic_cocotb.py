"""cocotb cases of the logic, each closed around the plant at the reference rate."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from benches.logic import corner_parameters
from pasquad.plant import Controls, Plant, search_outcomes

BIAS_WAIT = 141
VCO_WAIT = 47
TRIM_WINDOW, TRIM_FINAL_WINDOW = 128, 256
BAND_WINDOW, BAND_FINAL_WINDOW = 128, 256
LOCK_TIMEOUT = 2048
SETTLED_S = 50e-12
SETTLED_CYCLES = 200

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

    async def start(self):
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

    def codes_expected(self):
        """Trim and band codes the calibration rule can give on this plant."""
        rate = self.parameters["f_ref_hz"]
        trims = search_outcomes(lambda code: self.plant.feedback_hz(code, 0, vco_en=False),
                                7, TRIM_WINDOW, TRIM_FINAL_WINDOW, rate)
        trim = self.read("trim")
        bands = search_outcomes(lambda band: self.plant.feedback_hz(trim, band),
                                4, BAND_WINDOW, BAND_FINAL_WINDOW, rate)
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
    trims, bands = h.codes_expected()
    h.check(h.read("trim") in trims, f"trim {h.read('trim')}, the rule gives {sorted(trims)}")
    h.check(h.read("band") in bands, f"band {h.read('band')}, the rule gives {sorted(bands)}")
    return trims, bands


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
async def bands_too_fast(dut):
    # the slowest band 100 MHz above 3 GHz: still inside the ring's lock, so the counts are true
    h = Harness(dut, band_plant("tt", [3.1e9 + 30e6 * (15 - band) for band in range(16)]))
    await h.start()
    await h.until_state(FAILED, 4000)
    h.check(h.read("cal_fail") and h.read("band") == 15, f"cal_fail {h.read('cal_fail')}, band {h.read('band')}")
    await h.run(500)
    h.check(all(e[3] == FAILED and not e[1].cp_en and e[1].force for e in h.history[-500:]),
            "sequencer moved on after cal_fail")
    h.finish()


@case
async def feedback_dead(dut):
    parameters = corner_parameters("tt")
    parameters["ring_hz"] = [0.0] * 128
    h = Harness(dut, parameters)
    await h.start()
    await h.until_state(FAILED, BIAS_WAIT + 8 + TRIM_WINDOW + 20)
    h.check(h.read("cal_fail"), "cal_fail not set with fb_clk still")
    await h.run(300)
    h.check(h.state() == FAILED and not h.read("vco_en"), "sequencer moved on")
    h.finish()


def band_plant(corner, frequencies):
    parameters = corner_parameters(corner)
    parameters["vco_hz"] = frequencies
    return parameters


async def calibrate_and_lock(h, band):
    await calibrate(h)
    h.check(h.read("band") == band, f"band {h.read('band')}, the nearest band is {band}")
    locked = await h.run(4000, until=lambda h: h.read("lock"))
    h.check(locked, "lock never asserted")


@case
async def ring_pulled_in_band_search(dut):
    # band 2 nearest, 60 MHz steps: the first trial leaves the ring 90 MHz below 750 MHz, outside its lock range
    h = Harness(dut, band_plant("tt", [3.012e9 + 60e6 * (2 - band) for band in range(16)]))
    await calibrate_and_lock(h, 2)
    searching = [e for e in h.history if e[3] == BAND_SEARCH]
    h.check(any(not e[2].ring_locked and e[2].ring_hz > 0 for e in searching),
            "the ring never left lock in the band search")
    h.finish()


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
    step = 2 * abs(residual_hz) + 12e6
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
    # 80 MHz low needs vctrl 1.85 V: held at the window's edge the loop slips every 65 cycles
    h = Harness(dut, residual_plant(-80e6))
    await calibrate(h)
    start = h.cycle
    await h.run(LOCK_TIMEOUT - 16)
    h.check(not (await h.register(STATUS)) & 0x08, "timeout set before 2048 cycles")
    await h.run(600)
    status = await h.register(STATUS)
    h.check(status & 0x08, f"status {status:#04x}: no lock timeout after {h.cycle - start} cycles")
    h.check(not any(e[4] for e in h.history if e[0] >= start), "lock asserted")
    h.finish()


async def lock_then_error(h, control=None):
    await calibrate(h, control)
    h.check(await h.run(4000, until=lambda h: h.read("lock")), "lock never asserted")
    await h.run(300)

    # the VCO 0.5 % low with the pump node held at its limit, as after warming
    h.plant.vco_offset_hz = -0.005 * 3e9
    h.plant.window_v[1] = float(h.plant.state[1])
    erred = h.cycle
    fell = await h.run(1200, until=lambda h: not h.read("lock"))
    h.check(fell, "lock held with a 0.5 % frequency error")
    h.check(await h.register(STATUS) & 0x02, "no lost-lock flag")
    return erred


@case
async def frequency_error_after_lock(dut):
    h = Harness(dut, corner_parameters("tt"))
    erred = await lock_then_error(h)
    await h.run(600)
    h.check(h.read("lock") == 0, "lock came back with the error still there")
    h.check(await h.register(STATUS) & 0x02, "lost-lock flag not sticky")
    record("lock_loss_cycles", h.first(lambda e: not e[4], erred) - erred)
    await h.write(STATUS, 0x02)
    h.check(not await h.register(STATUS) & 0x02, "lost-lock flag does not clear")
    h.finish()


@case
async def relock_after_loss(dut):
    h = Harness(dut, corner_parameters("tt"))
    await lock_then_error(h, control=0x03)
    h.plant.vco_offset_hz = 0.0
    h.plant.window_v[1] = h.parameters["window_v"][1]
    h.check(await h.until_state(TRIM_SEARCH, 10), "no recalibration after loss of lock")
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

