# ==========================================================================
# test_closed_loop.py   hr_search trimming the transistors in ngspice
# ==========================================================================
import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, First, FallingEdge, RisingEdge, Timer

from goshrx.reader import Reader

CLOCK_NS = 20
CTRL, H1, H2, WAIT_STEP, WAIT_MODE, STATUS, READINGS = range(7)
HR_EN, BAND_SHIFT, START = 0b0001, 1, 0b1000


async def write_register(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_write.value = 1
    await FallingEdge(dut.clk)
    dut.reg_write.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    return int(dut.reg_rdata.value)


async def measure(dut, reader, state, delay_clocks):
    """Baseband detector: one reading per request, begun after it."""
    while True:
        await RisingEdge(dut.meas_req)
        code = (int(dut.h1_code.value), int(dut.h2_code.value), int(dut.hr_en.value), int(dut.hr_band.value))
        value = reader.reading(*code)
        state["codes"].append(code[:2])
        state["readings"].append(value)
        await ClockCycles(dut.clk, delay_clocks)
        await FallingEdge(dut.clk)
        dut.meas_power.value = value
        dut.meas_valid.value = 1
        await FallingEdge(dut.clk)
        dut.meas_valid.value = 0


@cocotb.test()
async def closed_loop(dut):
    job = json.loads(Path(os.environ["GOSHRX_SEARCH_JOB"]).read_text())
    env = dict(job["env"])
    env["dir"] = Path(env["dir"])
    cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())

    # reset
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    dut.meas_valid.value = 0
    dut.meas_power.value = 0
    await ClockCycles(dut.clk, 4)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await write_register(dut, WAIT_STEP, job["wait_step"])
    await write_register(dut, WAIT_MODE, job["wait_mode"])

    results = []
    for search in job["searches"]:
        reader = Reader(env, search["name"], 3 * search["f1_hz"])
        state = {"codes": [], "readings": []}
        detector = cocotb.start_soon(measure(dut, reader, state, job["delay_clocks"]))
        try:
            await write_register(dut, CTRL, 0)
            await write_register(dut, H1, search["start"][0])
            await write_register(dut, H2, search["start"][1])
            await write_register(dut, CTRL, HR_EN | (search["band"] << BAND_SHIFT) | START)

            # bounded by a count of clocks
            await First(RisingEdge(dut.done), Timer(job["bound_clocks"] * CLOCK_NS, unit="ns"))
            if not int(dut.done.value):
                raise AssertionError(f"{search['name']}: no done within {job['bound_clocks']} clocks")
            final = (int(dut.h1_code.value), int(dut.h2_code.value))
            counted = await read_register(dut, READINGS)
        finally:
            detector.cancel()
            reader.close()
        results.append({"name": search["name"], "f1_hz": search["f1_hz"], "band": search["band"],
                        "start": search["start"], "final": final, "readings": len(state["readings"]),
                        "readings_counted": counted, "codes": state["codes"], "values": state["readings"],
                        "hr_en": int(dut.hr_en.value), "hr_band": int(dut.hr_band.value)})

    Path(job["results"]).write_text(json.dumps(results, indent=1))
