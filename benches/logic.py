#!/usr/bin/env python3
# ==========================================================================
# logic.py   hr_search search cases and reset test
# ==========================================================================
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "logic"
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
RESET_TOP = "hr_search_reset_tb"
READING_LIMIT = 64


class BenchError(Exception):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ---------------------------------------------------------------------------
# reset test
# ---------------------------------------------------------------------------

def reset_test(folder):
    binary = folder / f"{RESET_TOP}.vvp"
    log = folder / "reset.log"
    command = ["iverilog", "-g2012", "-s", RESET_TOP, "-o", str(binary),
               *map(str, SOURCES), str(TESTBENCH / f"{RESET_TOP}.sv")]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("reset test does not build:\n" + build.stderr)
    # Icarus pads a port of the wrong width with only a warning, which would leave bits unchecked.
    if "warning" in build.stderr.lower():
        raise BenchError("reset test builds with warnings:\n" + build.stderr)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    log.write_text(run.stdout + run.stderr)
    found = re.findall(r"^reset_unknown = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test gave no count (see {log})")
    return int(found[0])


# ---------------------------------------------------------------------------
# cocotb search cases
# ---------------------------------------------------------------------------

def search_cases(folder):
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build = folder / "sim"
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    sys.path.insert(0, str(TESTBENCH))
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="hr_search", build_dir=build, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except Exception as exc:
        raise BenchError(f"hr_search does not build for cocotb ({exc}, see {folder / 'build.log'})")
    try:
        xml = runner.test(test_module="test_hr_search", hdl_toplevel="hr_search", build_dir=build,
                          test_dir=build, results_xml=str(folder / "results.xml"),
                          extra_env={"LOGIC_RESULTS": str(results), "PYTHONDONTWRITEBYTECODE": "1"},
                          log_file=folder / "test.log")
        total, failed = get_results(Path(xml))
    except Exception as exc:
        raise BenchError(f"cocotb run failed ({exc}, see {folder / 'test.log'})")
    if total != 1 or failed != 0:
        raise BenchError(f"cocotb test crashed (see {folder / 'test.log'})")
    return read_results(results)


def read_results(path):
    if not path.exists():
        raise BenchError(f"no results in {path}")
    lines = path.read_text().splitlines()
    try:
        records = [json.loads(line) for line in lines]
    except json.JSONDecodeError as exc:
        raise BenchError(f"unreadable line in {path}: {exc}")
    if not records or "plan" not in records[0]:
        raise BenchError(f"no plan line in {path}")
    plan = records[0]
    cases = records[1:]
    for record in cases:
        for key in ("fit", "f1_ghz", "band", "label", "start", "final", "readings", "rejection_db", "counted", "errors"):
            if key not in record:
                raise BenchError(f"case without {key} in {path}")
    if plan["plan"] < 1:
        raise BenchError(f"empty plan in {path}")
    counted = [record for record in cases if record["counted"]]
    shown = [record for record in cases if not record["counted"]]
    if len(counted) != plan["plan"] or len(shown) != plan["demonstrations"]:
        raise BenchError(f"{len(cases)} of {plan['plan'] + plan['demonstrations']} cases ran")
    return counted, shown


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def code(pair):
    return "-" if pair is None else f"{pair[0]},{pair[1]}"


def table(records, counted=True):
    lines = [f"{'fit':<12} {'f1_GHz':>6} {'band':>4} {'start':<11} {'code':>6} {'final':>6} {'reads':>5} "
             f"{'rej_dB':>6}  result"]
    for record in records:
        f1 = "-" if record["f1_ghz"] is None else f"{record['f1_ghz']:.3f}"
        rejection = "-" if record["rejection_db"] is None else f"{record['rejection_db']:.1f}"
        if counted:
            verdict = "pass" if not record["errors"] else "miss: " + ", ".join(record["errors"])
        else:
            verdict = "not counted" + "".join(f", {error}" for error in record["errors"])
        lines.append(f"{record['fit']:<12} {f1:>6} {record['band']:>4} {record['label']:<11} {code(record['start']):>6} "
                     f"{code(record['final']):>6} {record['readings']:>5} {rejection:>6}  {verdict}")
    return "\n".join(lines)


def main():
    folder = run_folder()
    unknown = reset_test(folder)
    counted, shown = search_cases(folder)

    print("search cases, readings from the model (WAIT_MODE 64, 20.48 us)")
    print(table(counted))
    print()
    print("short WAIT_MODE, bias settling hazard")
    print(table(shown, counted=False))
    print()

    failures = sum(1 for record in counted if record["errors"])
    steps = max(record["readings"] for record in counted + shown)
    print(f"cases = {len(counted)}")
    print(f"failures = {failures}")
    print(f"steps_max = {steps}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as exc:
        print(f"logic: {exc}", file=sys.stderr)
        sys.exit(1)
