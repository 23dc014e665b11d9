# ==========================================================================
# spice.py   ngspice runs for the command benches
# ==========================================================================
import os
import re
import subprocess
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
TOP_LEVELS = ["cells/goshrx_top.spice", "cells/mixer_load.spice"]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|singular matrix|"
                   r"simulation interrupted|no such vector|measure .* failed")


class SpiceError(RuntimeError):
    pass


def environment():
    """Corner settings handed down by signoff; every one must be present."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run under signoff: " + ", ".join(missing) + " unset")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {PDK}/libs.tech/ngspice/osdi/{name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, body, env=None, timeout=3600, levels=TOP_LEVELS):
    """Run one deck in the corner's folder and return its standard output.

    The deck gets the corner header, the leaf blocks and the levels above.
    Any ngspice error, a non-zero exit or a fatal line in the log raises.
    """
    env = env or environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    includes = [f".include {env['header']}", f".include {env['netlist']}"]
    includes += [f".include {ROOT / level}" for level in levels]
    deck = f"{name}\n" + "\n".join(includes) + "\n" + body.strip() + "\n.end\n"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SpiceError(f"{name}: ngspice timed out after {timeout} s") from exc
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or bad:
        tail = "\n".join(bad[:5]) or log[-1500:]
        raise SpiceError(f"{name}: ngspice failed (exit {done.returncode})\n{tail}")
    return done.stdout


def figures(text):
    """All 'name = value' lines of a run, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors as (sweep, values).

    wrdata writes the sweep before every vector, and complex vectors as a
    real and an imaginary column.  A missing, empty, short or non-numeric
    file raises.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name}: no ngspice output")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SpiceError(f"{path.name}: garbled ngspice output ({exc})") from exc
    if data.size == 0 or data.shape[0] < 2:
        raise SpiceError(f"{path.name}: empty ngspice output")
    width = data.shape[1]
    if width == 2 * columns:
        sweep = data[:, 0]
        values = data[:, 1::2]
    elif width == 3 * columns:
        sweep = data[:, 0]
        values = data[:, 1::3] + 1j * data[:, 2::3]
    else:
        raise SpiceError(f"{path.name}: {width} columns, expected {columns} vectors")
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path.name}: non-finite values in ngspice output")
    return sweep, values
