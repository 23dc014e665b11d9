#!/usr/bin/env python3
# ==========================================================================
# flow.py   hr_search through the stock OpenROAD flow
# ==========================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "hr_search.sdc"
CORES = 3
CORNERS = ["slow", "fast"]
STAGE = Path("ihp-sg13g2") / "hr_search" / "base"

# --------------------------------------------------------------------------
# Final layout checks
# --------------------------------------------------------------------------
CHECK_TCL = r"""
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

set antenna [check_antennas -report_file $::env(FLOW_RUN)/final_antennas.rpt]
drt::check_drc -output_file $::env(FLOW_RUN)/final_drc.rpt

set unplaced 0
set cells 0
foreach inst [$block getInsts] {
  if {![$inst isPlaced]} { incr unplaced }
  if {![[$inst getMaster] isFiller]} { incr cells }
}

set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]

puts "figure antenna $antenna"
puts "figure unplaced $unplaced"
puts "figure unrouted $unrouted"
puts "figure cells $cells"
puts "figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
"""

# --------------------------------------------------------------------------
# Timing at one corner
# --------------------------------------------------------------------------
TIMING_TCL = r"""
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_spef $::env(FLOW_SPEF)

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
set ::clock_tree_built 1
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# A driver with no net, such as a tree's dummy load, has nothing to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set unannotated 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+)\s*$} $line -> name]} continue
  set pin [get_pins -quiet $name]
  if {$pin eq "" || [get_nets -quiet -of_objects $pin] ni {"" NULL}} { incr unannotated }
}

set report $::env(FLOW_RUN)/timing_$::env(FLOW_CORNER).rpt
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 3 -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -digits 3 >> $report

puts "figure unannotated $unannotated"
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"
"""


def fail(message, log=None):
    print(f"flow.py: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-40:]), file=sys.stderr)
    sys.exit(1)


def openroad(script, name, run, env):
    tcl = run / f"{name}.tcl"
    log = run / f"{name}.log"
    tcl.write_text(script)
    with log.open("w") as out:
        code = subprocess.call(["openroad", "-no_init", "-threads", str(CORES), "-exit", str(tcl)],
                               cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT)
    if code:
        fail(f"openroad {name} exited with {code}", log)
    figures = {}
    for key, value in re.findall(r"^figure (\w+) (\S+)$", log.read_text(), re.M):
        number = float(value)
        # OpenSTA gives 1e30 as the slack of an empty path set
        if not math.isfinite(number) or abs(number) >= 1e20:
            fail(f"{name}: {key} = {value} (nothing timed or counted)", log)
        figures[key] = number
    return figures


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "flow").resolve()
    run.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"

    # Yosys's abc hangs with a long TMPDIR where TERM is unset, as in CI.
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={run}", f"NUM_CORES={CORES}"]

    # flow from a clean work folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)
    for name in ("final_drc.rpt", "final_antennas.rpt"):
        (run / name).unlink(missing_ok=True)
    flow_log = run / "flow.log"
    with flow_log.open("w") as out:
        code = subprocess.call(make, cwd=run, env=env, stdout=out, stderr=subprocess.STDOUT)
    if code:
        fail(f"the flow exited with {code}", flow_log)

    results = run / "results" / STAGE
    reports = run / "reports" / STAGE
    files = {
        "odb": results / "6_final.odb",
        "spef": results / "6_final.spef",
        "gds": results / "6_final.gds",
        "route_drc": reports / "5_route_drc.rpt",
    }
    for path in files.values():
        if not path.is_file():
            fail(f"{path} is missing")

    printed = subprocess.run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], cwd=run, env=env,
                             capture_output=True, text=True).stdout
    liberty = dict(re.findall(r"^(SLOW|FAST)_LIB_FILES: (\S+)", printed, re.M))
    if sorted(liberty) != ["FAST", "SLOW"]:
        fail(f"no Liberty file per corner in the flow's settings:\n{printed}")

    # final layout
    env.update(FLOW_RUN=str(run), FLOW_ODB=str(files["odb"]), FLOW_SPEF=str(files["spef"]), FLOW_SDC=str(SDC))
    layout = openroad(CHECK_TCL, "check", run, env)
    if set(layout) != {"antenna", "unplaced", "unrouted", "cells", "core_area_um2"}:
        fail(f"the layout check printed {sorted(layout)}", run / "check.log")
    final_drc = run / "final_drc.rpt"
    if not final_drc.is_file():
        fail(f"{final_drc} is missing")
    drc_route = files["route_drc"].read_text().count("violation type:")
    drc_final = final_drc.read_text().count("violation type:")

    # timing, one corner loaded at a time
    slacks = {}
    for corner in CORNERS:
        env.update(FLOW_CORNER=corner, FLOW_LIBERTY=liberty[corner.upper()])
        timing = openroad(TIMING_TCL, f"timing_{corner}", run, env)
        if set(timing) != {"unannotated", "setup", "hold"}:
            fail(f"timing at {corner} printed {sorted(timing)}", run / f"timing_{corner}.log")
        if timing["unannotated"]:
            fail(f"{timing['unannotated']:.0f} nets at {corner} have no parasitics", run / f"timing_{corner}.log")
        slacks[corner] = timing

    parts = {
        "route DRC": drc_route,
        "final DRC": drc_final,
        "antenna": int(layout["antenna"]),
        "unplaced": int(layout["unplaced"]),
        "unrouted": int(layout["unrouted"]),
    }
    print("violations: " + ", ".join(f"{key} {value}" for key, value in parts.items()), file=sys.stderr)

    print(f"violations = {sum(parts.values())}")
    for corner in CORNERS:
        print(f"setup_{corner}_ns = {slacks[corner]['setup']:.4f}")
        print(f"hold_{corner}_ns = {slacks[corner]['hold']:.4f}")
    print(f"cells = {int(layout['cells'])}")
    print(f"core_area_um2 = {layout['core_area_um2']:.1f}")


if __name__ == "__main__":
    main()
