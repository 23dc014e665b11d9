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


# fixture's control pins and their drivers
DRIVEN = re.compile(r"^(drv_|hr_en$|hr_band\d$|h[12]_b\d$)")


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


def run(name, body, env=None, timeout=3600, levels=TOP_LEVELS, nodeset=False):
    """Run one deck in the corner's folder and return its standard output.

    The deck gets the corner header, the leaf blocks and the levels above.
    With nodeset, a first run finds the operating point of the deck's
    circuit as it stands, and the deck starts every later operating point
    from it (see nodeset_lines).  Any ngspice error, a non-zero exit or a
    fatal line in the log raises.
    """
    env = env or environment()
    folder = env["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if nodeset:
        circuit, control = split_control(body)
        body = circuit + "\n" + nodeset_lines(f"{name}_op", circuit, env, timeout, levels) + control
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


def split_control(body):
    """A deck body as its circuit and its control block."""
    index = body.find("\n.control")
    if index < 0:
        raise SpiceError("nodeset: the deck has no control block")
    return body[:index], body[index:]


def nodeset_lines(name, circuit, env, timeout=3600, levels=TOP_LEVELS):
    """.nodeset lines for every node of a circuit at its operating point.

    ngspice starts each operating point from scratch, which on the whole
    circuit ends in gmin stepping after about 500 iterations.  Started from
    a solved point of the same circuit, Newton needs a handful for a code
    pair or a band state's neighbour, and the solution is the same, because a
    nodeset is released before the last iterations.  The control pins and
    their drivers change from analysis to analysis, so they are left free.
    """
    control = f"\n.options noopiter\n.control\nop\nprint all > {name}.txt\n.endc\n"
    run(name, circuit + control, env=env, timeout=timeout, levels=levels)
    path = env["dir"] / f"{name}.txt"
    if not path.exists():
        raise SpiceError(f"{name}: no operating point written")
    return nodeset_from_print(path.read_text(), name)


def nodeset_from_print(text, name="nodeset"):
    """.nodeset lines from the 'print all' of an operating point.

    Branch currents and device-internal nodes (names with '#') have no
    nodeset, and the fixture's driven pins are left free.
    """
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+) = (\S+)\s*$", line)
        if not match:
            continue
        node, value = match.groups()
        if "#" in node or DRIVEN.match(node):
            continue
        try:
            lines.append(f".nodeset v({node})={float(value):.6g}")
        except ValueError as exc:
            raise SpiceError(f"{name}: garbled node voltage: {line.strip()}") from exc
    if not lines:
        raise SpiceError(f"{name}: no node voltages in the operating point")
    return "\n".join(lines) + "\n"


def read_noise(path):
    """Output noise power and each device's share from the 'print all' of a
    one-point .noise run, both in V^2/Hz.

    ngspice prints densities in V/sqrt(Hz), which add in power.  Devices are
    the transistors and the r3_cmc resistors (onoise_...n<model>).  A file
    without its total raises.
    """
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name}: no noise output")
    total, devices = None, {}
    for line in path.read_text().splitlines():
        match = re.match(r"onoise_(\S+) = (\S+)$", line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "spectrum":
            total = value ** 2
        elif re.search(r"\.n(sg13_lv_[np]mos|r1)$", name):
            devices[name] = value ** 2
    if total is None:
        raise SpiceError(f"{path.name}: no output noise in the noise plot")
    return total, devices


def print_figures(found):
    """Print each figure as 'name = value', floats to four digits."""
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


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
