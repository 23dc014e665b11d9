# ==========================================================================
# closedloop.py   hr_search in Icarus, readings from ngspice
# ==========================================================================
import json
import sys
from pathlib import Path

from goshrx import model, spice
from goshrx.fixture import frequency_label

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "benches" / "closed_loop"
TOP = "hr_search"

# register settings at 50 MHz
WAIT_STEP = 50            # 1 us after a code step
WAIT_MODE = 63            # 1008 clocks, 20 us after hr_en or the band moves
DELAY_CLOCKS = 40         # detector's integration and transfer time
SEARCH_BOUND = 64 * (WAIT_MODE * 16 + 4 * WAIT_STEP + DELAY_CLOCKS + 16)


def firmware_code(f1_hz, band):
    """Start pair that firmware loads: the model's pair of the typical fit."""
    choice = model.best_code(f1_hz, model.load("tt"), band)
    return [choice["h1"], choice["h2"]]


def run(env, frequencies, name="search"):
    """Trim searches at each f1 in turn, one Icarus run; their results in order."""
    from cocotb_tools.runner import get_results, get_runner

    if not RTL:
        raise spice.SpiceError("closed loop: no RTL under rtl/")
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    searches = []
    for f1_hz in frequencies:
        band = model.band_for(f1_hz)
        searches.append({"name": f"{name}_{frequency_label(f1_hz)}", "f1_hz": f1_hz, "band": band,
                         "start": firmware_code(f1_hz, band)})
    job = {"env": {key: str(value) if isinstance(value, Path) else value for key, value in env.items()},
           "searches": searches, "wait_step": WAIT_STEP, "wait_mode": WAIT_MODE, "delay_clocks": DELAY_CLOCKS,
           "bound_clocks": SEARCH_BOUND, "results": str(folder / "results.json")}
    job_file = folder / "job.json"
    job_file.write_text(json.dumps(job, indent=1))
    results_file = Path(job["results"])
    results_file.unlink(missing_ok=True)

    for path in (str(ROOT), str(TESTBENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ns", "1ps"),
                 always=True, log_file=folder / "build.log")
    xml = runner.test(hdl_toplevel=TOP, test_module="test_closed_loop", build_dir=folder / "sim",
                      test_dir=folder, extra_env={"GOSHRX_SEARCH_JOB": str(job_file)},
                      log_file=folder / "test.log")
    total, failed = get_results(xml)
    if total != 1 or failed or not results_file.exists():
        log = (folder / "test.log").read_text()[-3000:] if (folder / "test.log").exists() else ""
        raise spice.SpiceError(f"closed loop: the cocotb run failed ({failed} of {total})\n{log}")
    results = json.loads(results_file.read_text())
    if len(results) != len(searches):
        raise spice.SpiceError("closed loop: a search has no result")
    return results
