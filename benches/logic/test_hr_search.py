# ==========================================================================
# test_hr_search.py   cocotb testbench of hr_search around the model
# ==========================================================================
import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, RisingEdge, Timer, ValueChange

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from goshrx import model  # noqa: E402

# ---------------------------------------------------------------------------
# settings
# ---------------------------------------------------------------------------
PERIOD_NS       = 20
CODE_TOP        = model.CODES - 1
FULL_SCALE      = 2 ** 24 - 1
OFF_LEVEL       = 2 ** 22
READING_LIMIT   = 64
LIMIT_DB        = 15.0
OFFSET_LSB      = 4
WAIT_STEP       = 50            # clocks, 1.0 us
WAIT_MODE       = 64            # 16 clocks each, 20.48 us
WAIT_MODE_SHORT = 12            # 3.84 us, first reading near 77 % of the final H gain
SETTLING_NS     = 3000.0        # H gain within 0.13 % of final 20 us after hr_en rises or the band moves
SETTLING_F1     = 1.0e9
BAND_LEAD       = 8 * WAIT_MODE  # clocks from a band write to the start, half the mode wait
START_CLOCKS    = (2, 8)        # measurement begins after the request
DELAY_CLOCKS    = (20, 60)      # request to meas_valid
STRAY_CLOCKS    = (5, 25)       # meas_valid to a stray pulse
NOISE_RELATIVE  = 0.002
NOISE_COUNTS    = 2.0
SEED            = 1

# design review, case 13: residual and the step of each array, against g_sub
REVIEW_ERROR    = 0.06 + 0.18j
REVIEW_STEP_H1  = 0.131 - 0.131j
REVIEW_STEP_H2  = 0.14
REVIEW_START    = (15, 16)

# design review, case 16: first reading at this part of the final H gain
REVIEW_PARTIAL  = 0.77

# every ordered pair of band states once, each search straight after the one before
BAND_WALK       = (0, 1, 2, 3, 0, 2, 1, 3, 2, 0, 3, 1, 0)

ADDR_CTRL, ADDR_H1, ADDR_H2, ADDR_WAIT_STEP, ADDR_WAIT_MODE, ADDR_STATUS, ADDR_READINGS = range(7)
CTRL_EN, CTRL_BAND_SHIFT, CTRL_START = 0b0001, 1, 0b1000


def ctrl(enable, band, start=False):
    return (CTRL_EN if enable else 0) | (band << CTRL_BAND_SHIFT) | (CTRL_START if start else 0)


# ---------------------------------------------------------------------------
# readings from the model
# ---------------------------------------------------------------------------
_corners = {}


def corner(name):
    if name not in _corners:
        _corners[name] = model.load(name)
    return _corners[name]


class ModelMap:
    """Blocker level at 3f1 over the code square for one fit, and its rejection map."""

    def __init__(self, fit, f1, band):
        self.fit = fit
        self.f1 = f1
        self.band = band
        self.rejection, _ = model.rejection_map(f1, corner(fit), self.band)
        self._levels = {}
        # tone set once for each f1 so that the tt fit reads OFF_LEVEL with rejection off
        typical = model.gain_off_db(3 * f1, corner("tt"), self.band)
        self.tone = OFF_LEVEL / 10 ** (typical / 10)

    def maps(self, band):
        if band not in self._levels:
            codes = np.arange(model.CODES)
            h1, h2 = np.meshgrid(codes, codes, indexing="ij")
            ratio = model.ratio(3 * self.f1, h1, h2, corner(self.fit), band)
            gain = 10 ** (model.gain_off_db(3 * self.f1, corner(self.fit), band) / 10)
            self._levels[band] = (ratio, gain)
        return self._levels[band]

    def level(self, band, h1, h2, enabled, settled):
        ratio, gain = self.maps(band)
        residual = 1 - settled * (1 - ratio[h1, h2]) if enabled else 1.0
        return self.tone * gain * abs(residual) ** 2

    def settled_map(self):
        ratio, gain = self.maps(self.band)
        return self.tone * gain * np.abs(ratio) ** 2


class ReviewMap:
    """Case 13 of the design review as a plane over the code square, rejection -20 log |r|."""

    fit = "review13"
    f1 = None
    band = 1

    def __init__(self):
        codes = np.arange(model.CODES)
        h1, h2 = np.meshgrid(codes, codes, indexing="ij")
        self.ratio = (REVIEW_ERROR + (h1 - REVIEW_START[0]) * REVIEW_STEP_H1
                      + (h2 - REVIEW_START[1]) * REVIEW_STEP_H2)
        self.rejection = -20 * np.log10(np.abs(self.ratio))

    def level(self, band, h1, h2, enabled, settled):
        residual = 1 - settled * (1 - self.ratio[h1, h2]) if enabled else 1.0
        return OFF_LEVEL * abs(residual) ** 2

    def settled_map(self):
        return OFF_LEVEL * np.abs(self.ratio) ** 2


def diagonal_start(levels):
    """Code where every single step reads higher and a diagonal lower, the strongest of the map."""
    found = None
    for h1 in range(model.CODES):
        for h2 in range(model.CODES):
            here = levels[h1, h2]
            axis = [levels[h1 + a, h2 + b] for a, b in ((1, 0), (-1, 0), (0, 1), (0, -1))
                    if 0 <= h1 + a <= CODE_TOP and 0 <= h2 + b <= CODE_TOP]
            diagonal = [levels[h1 + a, h2 + b] for a in (1, -1) for b in (1, -1)
                        if 0 <= h1 + a <= CODE_TOP and 0 <= h2 + b <= CODE_TOP]
            # margins keep the case clear of the detector noise
            if min(axis) > 1.01 * here and min(diagonal) < 0.95 * here:
                drop = min(diagonal) / here
                if found is None or drop < found[0]:
                    found = (drop, (h1, h2))
    return None if found is None else found[1]


def false_null(levels, settled):
    ratio, _ = levels.maps(levels.band)
    residual = np.abs(1 - settled * (1 - ratio))
    h1, h2 = np.unravel_index(int(np.argmin(residual)), residual.shape)
    return int(h1), int(h2)


def f1_points(band):
    """Both edges of a band state and the middle."""
    low, high = model.band_range(band)
    return (low, 0.5 * (low + high), high)


def plan():
    """Every case: each fit at each band state and its f1 points, case 13, the band walk, the short wait."""
    cases = []
    for fit in model.PARAMETERS:
        first_of_fit = True
        for band, f1 in ((band, f1) for band in range(model.STATES) for f1 in f1_points(band)):
            levels = ModelMap(fit, f1, band)
            typical = model.best_code(f1, corner("tt"), band)
            own = model.best_code(f1, corner(fit), band)
            start = (typical["h1"], typical["h2"])
            starts = [("model tt", start), ("model own", (own["h1"], own["h2"]))]
            for array in (0, 1):
                for offset in (OFFSET_LSB, -OFFSET_LSB):
                    moved = list(start)
                    moved[array] = min(CODE_TOP, max(0, moved[array] + offset))
                    starts.append((f"h{array + 1}{offset:+d}", tuple(moved)))
            far = (0 if own["h1"] > CODE_TOP // 2 else CODE_TOP, 0 if own["h2"] > CODE_TOP // 2 else CODE_TOP)
            starts.append(("far corner", far))
            diagonal = diagonal_start(levels.settled_map())
            if diagonal is not None:
                starts.append(("diagonal", diagonal))

            seen = set()
            for label, code in starts:
                if code in seen:
                    continue
                seen.add(code)
                cases.append(dict(map=levels, label=label, start=code, wait_mode=WAIT_MODE,
                                  reset=first_of_fit, counted=True))
                first_of_fit = False

    cases.append(dict(map=ReviewMap(), label="diagonal", start=REVIEW_START, wait_mode=WAIT_MODE,
                      reset=True, counted=True))

    # band changes between searches, every other one written ahead of the start
    if len(set(zip(BAND_WALK, BAND_WALK[1:]))) != model.STATES * (model.STATES - 1):
        raise ValueError("BAND_WALK misses a change of band state")
    for step, band in enumerate(BAND_WALK):
        low, high = model.band_range(band)
        f1 = 0.5 * (low + high)
        typical = model.best_code(f1, corner("tt"), band)
        label = "band walk" if step == 0 else f"from {BAND_WALK[step - 1]}"
        cases.append(dict(map=ModelMap("tt", f1, band), label=label, start=(typical["h1"], typical["h2"]),
                          wait_mode=WAIT_MODE, reset=step == 0, counted=True,
                          lead=BAND_LEAD if step % 2 == 0 and step else 0))

    # the code that reads lowest at part of the final H gain, with a full and a short wait
    levels = ModelMap("tt", SETTLING_F1, model.band_for(SETTLING_F1))
    start = false_null(levels, REVIEW_PARTIAL)
    for wait_mode, counted in ((WAIT_MODE, True), (WAIT_MODE_SHORT, False)):
        cases.append(dict(map=levels, label="false null", start=start, wait_mode=wait_mode,
                          reset=True, counted=counted))
    return cases


# ---------------------------------------------------------------------------
# bench around the DUT
# ---------------------------------------------------------------------------

class Bench:

    def __init__(self, dut):
        self.dut = dut
        self.case = None
        self.searching = False
        self.awaiting = False
        self.hr_en = 0
        self.mode_time = 0.0
        self.code_time = 0.0
        self.codes = (0, 0)

    def now(self):
        return get_sim_time("ns")

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 1
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_write.value = 0
        dut.meas_valid.value = 0
        dut.meas_power.value = 0
        Clock(dut.clk, PERIOD_NS, unit="ns", impl="gpi").start()
        await self.align()
        for signal in (dut.h1_code, dut.h2_code):
            cocotb.start_soon(self.watch_code(signal))
        cocotb.start_soon(self.watch_mode())
        cocotb.start_soon(self.respond())
        cocotb.start_soon(self.count_requests())

    async def align(self):
        """Move to the middle of a clock period, where every input is driven."""
        phase = (PERIOD_NS // 2 - self.now()) % PERIOD_NS
        if phase:
            await Timer(phase, unit="ns")

    async def clocks(self, count):
        await Timer(count * PERIOD_NS, unit="ns")

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.clocks(3)
        self.dut.rst_n.value = 1
        await self.clocks(2)

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await self.clocks(1)
        self.dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        value = self.dut.reg_rdata.value
        await Timer(PERIOD_NS - 1, unit="ns")
        return int(value) if value.is_resolvable else None

    def error(self, text):
        if self.case is not None and text not in self.case["errors"]:
            self.case["errors"].append(text)

    # monitors ----------------------------------------------------------------

    async def watch_code(self, signal):
        old = None
        while True:
            await ValueChange(signal)
            value = signal.value
            if not value.is_resolvable:
                self.error("unknown code")
                old = None
                continue
            value = int(value)
            self.code_time = self.now()
            if self.searching and old is not None:
                if abs(value - old) == CODE_TOP:
                    self.error("code left 0 to 31")
                elif abs(value - old) != 1:
                    self.error("code step over one LSB")
                if self.awaiting:
                    self.error("code moved during a measurement")
            old = value

    async def watch_mode(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.hr_en), ValueChange(dut.hr_band))
            if self.searching:
                self.error("hr_en or hr_band changed while busy")
            enabled = int(dut.hr_en.value) if dut.hr_en.value.is_resolvable else 0
            # H bias settles again after hr_en rises or the band changes
            if enabled:
                self.mode_time = self.now()
            self.hr_en = enabled

    async def count_requests(self):
        while True:
            await RisingEdge(self.dut.meas_req)
            if self.case is not None:
                self.case["requests"] += 1

    # measurement -------------------------------------------------------------

    def settled(self, time):
        return 1.0 - math.exp(-max(0.0, time - self.mode_time) / SETTLING_NS)

    async def respond(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.meas_req)
            case = self.case
            if case is None:
                continue
            asked = self.now()
            self.awaiting = True
            if asked - self.code_time < case["wait_step"] * PERIOD_NS:
                self.error("request before WAIT_STEP")
            if asked - self.mode_time < 16 * case["wait_mode"] * PERIOD_NS:
                self.error("request before WAIT_MODE")
            if not (dut.h1_code.value.is_resolvable and dut.h2_code.value.is_resolvable):
                self.error("unknown code at a request")
                self.awaiting = False
                continue
            h1, h2 = int(dut.h1_code.value), int(dut.h2_code.value)
            band = int(dut.hr_band.value)
            if band != case["map"].band:
                self.error("hr_band differs from the written band")

            rng = case["rng"]
            begun = asked + int(rng.integers(*START_CLOCKS, endpoint=True)) * PERIOD_NS
            delay = int(rng.integers(*DELAY_CLOCKS, endpoint=True))
            middle = 0.5 * (begun + asked + delay * PERIOD_NS)
            level = case["map"].level(band, h1, h2, self.hr_en, self.settled(middle))
            noisy = level * (1 + NOISE_RELATIVE * rng.standard_normal()) + NOISE_COUNTS * rng.standard_normal()
            power = int(min(FULL_SCALE, max(0, round(noisy))))

            await Timer(delay * PERIOD_NS + PERIOD_NS // 2, unit="ns")
            dut.meas_power.value = power
            dut.meas_valid.value = 1
            await self.clocks(1)
            dut.meas_valid.value = 0
            self.awaiting = False
            case["answers"] += 1
            case["trail"].append((h1, h2))
            if case["answers"] == 1:
                cocotb.start_soon(self.write_while_busy(h1, h2, band))
            cocotb.start_soon(self.stray(int(rng.integers(*STRAY_CLOCKS, endpoint=True))))

    async def stray(self, clocks):
        """A meas_valid outside a request, carrying a reading the search would take."""
        await self.clocks(clocks)
        if self.awaiting:
            return
        self.dut.meas_power.value = 0
        self.dut.meas_valid.value = 1
        await self.clocks(1)
        self.dut.meas_valid.value = 0
        if self.case is not None:
            self.case["strays"] += 1

    async def write_while_busy(self, h1, h2, band):
        await self.clocks(3)
        if not self.searching:
            return
        await self.write(ADDR_H1, h1 ^ 16)
        await self.write(ADDR_H2, h2 ^ 16)
        await self.write(ADDR_CTRL, ctrl(True, band ^ 1))
        await self.write(ADDR_CTRL, ctrl(True, band ^ 2))
        await self.write(ADDR_CTRL, ctrl(False, band ^ 3, start=True))

    # one search --------------------------------------------------------------

    async def run(self, index, case):
        dut = self.dut
        levels = case["map"]
        case.update(errors=[], requests=0, answers=0, strays=0, trail=[], wait_step=WAIT_STEP,
                    rng=np.random.default_rng([SEED, index]))
        self.case = case
        if case["reset"]:
            await self.reset()
            if await self.read(ADDR_CTRL) != 0:
                self.error("CTRL not 0 after reset")

        # band set from the LO plan ahead of the search, within its mode wait
        if case.get("lead"):
            await self.write(ADDR_CTRL, ctrl(True, levels.band))
            await self.clocks(case["lead"])

        await self.stray(1)
        await self.write(ADDR_WAIT_STEP, case["wait_step"])
        await self.write(ADDR_WAIT_MODE, case["wait_mode"])
        await self.write(ADDR_H1, case["start"][0])
        await self.write(ADDR_H2, case["start"][1])
        if (await self.read(ADDR_H1), await self.read(ADDR_H2)) != tuple(case["start"]):
            self.error("start code not taken")

        bound = (16 * case["wait_mode"] + case["wait_step"] + 16
                 + READING_LIMIT * (4 * (case["wait_step"] + 3) + DELAY_CLOCKS[1] + START_CLOCKS[1] + 8))
        begun = self.now()
        await self.write(ADDR_CTRL, ctrl(True, levels.band, start=True))
        self.searching = True
        finished = await First(RisingEdge(dut.done), Timer(bound * PERIOD_NS, unit="ns"))
        clocks = round((self.now() - begun) / PERIOD_NS)
        await self.align()
        self.searching = False

        timed_out = not isinstance(finished, RisingEdge)
        if timed_out:
            self.error(f"no done within {bound} clocks")
        final = (int(dut.h1_code.value), int(dut.h2_code.value)) if (
            dut.h1_code.value.is_resolvable and dut.h2_code.value.is_resolvable) else None

        # registers after the search, behind one more stray pulse
        await self.stray(2)
        registers = [await self.read(address) for address in range(7)]
        status, readings = registers[ADDR_STATUS], registers[ADDR_READINGS]
        if final is None or (registers[ADDR_H1], registers[ADDR_H2]) != final:
            self.error("H1 or H2 register differs from the code outputs")
        if registers[ADDR_CTRL] != ctrl(True, levels.band):
            self.error("CTRL reads other than hr_en and the band")
        if status is None or status & 0b011 != 0b010:
            self.error("STATUS not done and idle")
        if readings != case["answers"] or case["requests"] != case["answers"]:
            self.error("readings differ from the answered requests")
        if case["answers"] > READING_LIMIT:
            self.error("over 64 readings")
        if status is not None and bool(status & 0b100) != (case["answers"] == READING_LIMIT):
            self.error("limit flag wrong")

        rejection = None
        if final is not None:
            rejection = float(levels.rejection[final])
            if rejection < LIMIT_DB:
                self.error(f"under {LIMIT_DB:g} dB")
            if case["label"] == "diagonal" and final == tuple(case["start"]):
                self.error("stayed at a start that a diagonal improves")

        if timed_out:
            await self.reset()
        self.case = None
        return dict(fit=levels.fit, f1_ghz=None if levels.f1 is None else levels.f1 / 1e9, band=levels.band,
                    label=case["label"], start=list(case["start"]), final=None if final is None else list(final),
                    readings=case["answers"], rejection_db=rejection, clocks=clocks,
                    wait_mode=case["wait_mode"], strays=case["strays"], counted=case["counted"],
                    errors=case["errors"])


@cocotb.test()
async def search_cases(dut):
    """Every case of the plan, each written to the results file as it ends."""
    cases = plan()
    path = Path(os.environ["LOGIC_RESULTS"])
    bench = Bench(dut)
    await bench.start()
    with path.open("w") as results:
        results.write(json.dumps(dict(plan=sum(case["counted"] for case in cases),
                                      demonstrations=sum(not case["counted"] for case in cases))) + "\n")
        for index, case in enumerate(cases):
            record = await bench.run(index, case)
            results.write(json.dumps(record) + "\n")
            results.flush()
