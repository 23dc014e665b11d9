# ==========================================================================
# modelfit.py   model parameters from block and in-place runs
# ==========================================================================
import copy
import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from goshrx import model, spice
from goshrx.fixture import CODE_RESISTANCE, alter_lines, fixture, reference_check

ROOT = Path(__file__).resolve().parent.parent
CELL_FILES = {"goshrx_hpf1": ROOT / "cells" / "goshrx_hpf1.spice",
              "goshrx_hpf2": ROOT / "cells" / "goshrx_hpf2.spice"}
TOP_FILE = ROOT / "cells" / "goshrx_top.spice"
BLOCK_SUFFIX = "_block"

BITS = model.BITS
MIDDLE = model.MIDDLE
SWAP_OFF_AMPS = 1e-9
NOISE_HZ = 0.8e9
PROBE_HZ = 1e8
STEP_HZ = 3e9

# sweeps: the main path on a 0.1 GHz grid, the H path in place on a 0.3 GHz grid
MAIN_SWEEP = (57, 0.4e9, 6.0e9)
H_SWEEP = (20, 0.3e9, 6.0e9)
STATES = range(model.STATES)
# agreement points: 3f1 of the rows' wanted frequencies and of one f1 in state 1
AGREEMENT_F1_HZ = [0.5e9, 0.6e9, 1.0e9, 1.6e9]
# every code of the arrays' own shape in state 0, fewer in the other states,
# which add only their transconductances and switched parts
FIT_CODES = {0: [0, 1, 2, 4, 8, 12, 16, 31], 1: [0, 4, 16, 31], 2: [0, 4, 16, 31], 3: [0, 1, 4, 16, 31]}
NULL_PAIRS = {0: [(24, 24), (8, 8)], 1: [(24, 24), (10, 8)], 2: [(20, 20), (8, 8)], 3: [(12, 12), (4, 4)]}
# pair of each state's loaded sweep with rejection on, near its null
LOADED_PAIRS = {band: pairs[0] for band, pairs in NULL_PAIRS.items()}
MAX_EVALUATIONS = 80
# weight of the in-place points nearest f1 and 3f1 of the agreement rows
ROW_WEIGHT = 6.0
# weight of the loaded gain at f1 and 3f1 of the agreement rows
LOADED_WEIGHT = 6.0

# bias lines of the H path, in the order of the cell ports
LINES = ["ibp_h1", "ibn_h1g", "ibn_n1", "ibn_h2", "ibn_h2g"]
# band-state lines: low lines are high below their state, high lines from it on
LOW_LINES = ["bl1", "bl2", "bl3"]
HIGH_LINES = ["bh1", "bh3"]
DEVICE_VALUES = ["gm", "gds", "gmb", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cjs", "cdb", "csb", "vdss", "vds"]
# devices whose saturation margin every state must keep: H1 and H2, their sources and sinks
MARGIN_DEVICES = ["h1", "src1", "snk1", "h2", "snk2"]

# passives measured by a probe copy of their instance line: (key, cell, instance)
PASSIVES = [
    ("cc1",     "goshrx_hpf1", "xcc1"),
    ("rbias1",  "goshrx_hpf1", "xrg1"),
    ("filter1", "goshrx_hpf1", "xcf1"),
    ("rs1",     "goshrx_hpf1", "xro1"),
    ("r1",      "goshrx_hpf1", "xr1"),
    ("rz",      "goshrx_hpf1", "xrz"),
    ("cz",      "goshrx_hpf1", "xcz"),
    ("rsn1",    "goshrx_hpf1", "xro2"),
    ("filter2", "goshrx_hpf1", "xcf2"),
    ("cc2",     "goshrx_hpf2", "xcc2"),
    ("rbias2",  "goshrx_hpf2", "xrg2"),
    ("rsn2",    "goshrx_hpf2", "xro1"),
    ("filter3", "goshrx_hpf2", "xcf1"),
]
GATE_WIRE = 5e-15

NOISE_SWEEP = (17, 0.4e9, 2.0e9)

STALE = re.compile(r"(?i)fail|abort|iteration limit")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ---------------------------------------------------------------------------
# cell netlist reader
# ---------------------------------------------------------------------------

def number(text):
    """A SPICE number with its scale suffix (61.1u, 12f, 4.7k)."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise spice.SpiceError(f"cell reader: not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_cell(path, name):
    """Ports and instances of one subcircuit, instances as name -> (nodes, model, parameter text, parameters)."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            nodes, device = [word.lower() for word in words[1:split - 1]], words[split - 1].lower()
            parameters = dict(word.lower().split("=", 1) for word in words[split:])
            instances[head] = (nodes, device, " ".join(words[split:]), parameters)
    if ports is None:
        raise spice.SpiceError(f"cell reader: no subcircuit {name} in {path}")
    return ports, instances


def arrays(instances, top, bit_prefix):
    """Units of a switched array: bit -> list of (capacitor, switch) instance names, found by connection."""
    found = {bit: [] for bit in range(BITS)}
    for name, (nodes, device, _, _) in instances.items():
        if device != "cap_cmim" or top not in nodes:
            continue
        bottom = nodes[1] if nodes[0] == top else nodes[0]
        for switch, (snodes, sdevice, _, _) in instances.items():
            if sdevice == "sg13_lv_nmos" and snodes[0] == bottom and snodes[1].startswith(bit_prefix):
                found[int(snodes[1][len(bit_prefix):])].append((name, switch))
    for bit, units in found.items():
        if not units:
            raise spice.SpiceError(f"cell reader: bit {bit} of the array at {top} has no unit")
    return found


def cells():
    """Both H cells, read once per call."""
    read = {name: read_cell(path, name) for name, path in CELL_FILES.items()}
    return read


def wire_n1():
    """Wire load on N1 from the top level."""
    _, loop = read_cell(TOP_FILE, "goshrx_loop")
    for nodes, device, _, parameters in loop.values():
        if device == "cparasitic" and "n1" in nodes:
            return number(parameters["c"])
    raise spice.SpiceError("cell reader: no wire load on n1 in goshrx_top")


def block_text(name):
    """The schematic of one cell under another subcircuit name, so that an extracted netlist cannot replace it."""
    text = CELL_FILES[name].read_text()
    text = re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\g<1>{name}{BLOCK_SUFFIX}", text)
    return re.sub(rf"(?im)^(\.ends\s+){name}\b", rf"\g<1>{name}{BLOCK_SUFFIX}", text)


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

def run(name, deck, env, nodeset=False):
    """spice.run, and a failed analysis also fails the run.

    A failed AC point leaves the vectors of the one before, which the
    output lines would print again as its result.
    """
    text = spice.run(name, deck, env=env, nodeset=nodeset)
    log = (env["dir"] / f"{name}.log").read_text()
    stale = [line for line in log.splitlines() if STALE.search(line)]
    if stale:
        raise spice.SpiceError(f"{name}: analysis failed\n" + "\n".join(stale[:5]))
    return text


def agreement_pairs():
    """Codes 0, 7, 15, 23 and 31 of each array with the other at its middle code."""
    codes = [0, 7, 15, 23, 31]
    return [(code, MIDDLE) for code in codes] + [(MIDDLE, code) for code in codes]


def fit_pairs(band=0):
    """Pairs of the in-place fit.  The arrays' steps are common to every
    state, so the states after the first, which add only their own
    transconductances and switched parts, have fewer.  A few pairs away from
    the middle lie where each state's nulls fall, where one array's step
    moves the H path least."""
    codes = FIT_CODES[band]
    pairs = [(code, MIDDLE) for code in codes] + [(MIDDLE, code) for code in codes] + NULL_PAIRS[band]
    return list(dict.fromkeys(pairs))


def fit_window(band):
    """H-path frequencies of a state's fit: its lowest f1 to three times its highest."""
    low, high = model.band_range(band)
    return low, min(3 * high, H_SWEEP[2])


def agreement_freqs(band):
    return [3 * f1 for f1 in AGREEMENT_F1_HZ if model.band_for(f1) == band]


def row_freqs(band):
    """f1 and 3f1 of the agreement rows of a state."""
    return [f1 for f1 in AGREEMENT_F1_HZ if model.band_for(f1) == band] + agreement_freqs(band)


def points(pairs):
    """Every (band, h1, h2, frequency) at which the H path is compared for these pairs
    (one list for every state, or one per state)."""
    if not isinstance(pairs, dict):
        pairs = {band: pairs for band in STATES}
    return [(band, h1, h2, freq) for band in STATES for h1, h2 in pairs[band] for freq in agreement_freqs(band)]


def line_levels(vdd, band):
    """Levels of the band-state lines in one state."""
    found = {f"bl{index}": vdd * (band < index) for index in (1, 2, 3)}
    found.update({f"bh{index}": vdd * (band >= index) for index in (1, 3)})
    return found


def sweep_line(sweep):
    count, start, stop = sweep
    return f"ac lin {count} {start:g} {stop:g}"


def sweep_freqs(sweep):
    count, start, stop = sweep
    return np.linspace(start, stop, count)


# ---------------------------------------------------------------------------
# in place: main path, bias levels and the H path in the top level
# ---------------------------------------------------------------------------

def inplace_deck(vdd, pairs, band, noise=False):
    """Top level in one band state with rejection on: the DC levels, g_sub
    and the H path at each pair with OUT shorted for AC, then the gain and
    X with rejection off (and the noise, when asked for).

    g_sub is the current into the short with H2's gate at AC ground, and the
    H path is g_sub less that current with H2 running.  Both are taken with
    rejection on, because the SUB's operating point moves with hr_en (the
    swap sink and H2's sink sit at different drain voltages).  With the
    short opened, OUT and the gain into mix are then read with H2's gate
    still grounded (for OUT's admittance) and with H2 running at the state's
    loaded pair.
    """
    levels = {line: f"xdut.xcore.{line}" for line in LINES + ["n1"]}
    levels.update(out="out", x="xdut.x", s1="xdut.xcore.xhpf1.s1")
    control = ["alter cshort = 1", "op"]
    if band == 0:
        control += reference_check().strip().splitlines()

    # rejection on: levels, g_sub, H path
    for name, node in levels.items():
        control += [f"let level = v({node})", f'echo "LEVEL {band} {name} $&level"']
    control += ["alter cgate2 = 1", sweep_line(MAIN_SWEEP),
                "let gsub = -i(vshort) / v(xdut.x)", f"wrdata gsub_{band}.txt gsub"]

    # OUT loaded: H2's gate grounded, then H2 running at the loaded pair
    loaded = ["let mixv = v(mix)", "let xv = v(xdut.x)", "let outv = v(out)"]
    control += ["alter cshort = 1e-18", sweep_line(MAIN_SWEEP), *loaded,
                f"wrdata idle_{band}.txt mixv xv outv",
                "alter cgate2 = 1e-18", code_lines(vdd, *LOADED_PAIRS[band]), sweep_line(MAIN_SWEEP), *loaded,
                f"wrdata loaded_{band}.txt mixv xv outv",
                "alter cshort = 1"]
    for index, (h1, h2) in enumerate(pairs[band]):
        control.append(code_lines(vdd, h1, h2))
        control += [sweep_line(H_SWEEP), "let short = -i(vshort) / v(xdut.x)",
                    f"wrdata pair_{band}_{index}.txt short"]

    # rejection off
    control += ["alter vhr_en dc = 0", "alter cshort = 1e-18", code_lines(vdd, MIDDLE, MIDDLE),
                sweep_line(MAIN_SWEEP), "let mixv = v(mix)", "let xv = v(xdut.x)",
                f"wrdata main_{band}.txt mixv xv"]
    if noise:
        control += [f"noise v(mix) vs lin {NOISE_SWEEP[0]} {NOISE_SWEEP[1]:g} {NOISE_SWEEP[2]:g}",
                    "setplot previous",
                    f"wrdata noise_{band}.txt onoise_spectrum"]
    deck = fixture(vdd, MIDDLE, MIDDLE, enable=1, band=band)
    deck += """
* AC short on OUT, opened for the gain runs
Vshort out   short 0
Cshort short 0     1e-18

* AC ground on H2's gate for the g_sub runs
Cgate2 xdut.xcore.xhpf2.g2 0 1e-18
"""
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def code_lines(vdd, h1, h2):
    return "\n".join(alter_lines(vdd, h1, h2))


def parse_inplace(text, folder, pairs, noise_run=False):
    """Levels, noise, main path, g_sub, the H path in place and the loaded sweeps of every state."""
    levels, noise = {band: {} for band in STATES}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "LEVEL":
            levels[int(words[1])][words[2]] = float(words[3])
    wanted = set(LINES + ["out", "x", "n1", "s1"])
    main, short, h_path, loaded = {}, {}, {}, {}
    for band in STATES:
        if set(levels[band]) != wanted:
            raise spice.SpiceError(f"in-place run: levels missing in band state {band}")
        if noise_run:
            noise[band] = spice.read_wrdata(folder / f"noise_{band}.txt", 1)
        freqs, values = spice.read_wrdata(folder / f"main_{band}.txt", 2)
        main[band] = (freqs, values[:, 0], values[:, 1])
        freqs, values = spice.read_wrdata(folder / f"gsub_{band}.txt", 1)
        short[band] = values[:, 0]
        for name in ("idle", "loaded"):
            load_freqs, values = spice.read_wrdata(folder / f"{name}_{band}.txt", 3)
            if not np.allclose(load_freqs, freqs, rtol=1e-6):
                raise spice.SpiceError(f"in-place run: {name} sweep of band state {band} is not on the main grid")
            loaded[(band, name)] = dict(mix=values[:, 0], x=values[:, 1], out=values[:, 2])
        for index, pair in enumerate(pairs[band]):
            hfreqs, values = spice.read_wrdata(folder / f"pair_{band}_{index}.txt", 1)
            # total short current per v_x is -(g_sub - H)
            h_path[(band,) + pair] = np.interp(hfreqs, freqs, short[band].real) \
                + 1j * np.interp(hfreqs, freqs, short[band].imag) - values[:, 0]
    if not np.allclose(hfreqs, sweep_freqs(H_SWEEP), rtol=1e-6):
        raise spice.SpiceError("in-place run: H-path sweep is not on its grid")
    return levels, noise, main, short, (hfreqs, h_path), loaded


def main_parameters(main, short, noise, band):
    """Main path of one state: gain, g_sub, and with a noise run the noise
    figure with rejection off and the gain from the port EMF to X on the
    noise grid (at 0.8 GHz alone without one)."""
    freqs, mix, x = main[band]
    # the port EMF is 1 V, so the available voltage is 0.5 V
    gain_db = [20 * math.log10(abs(value) / 0.5) for value in mix]
    if band in noise:
        nf_freqs, density = noise[band]
        density = density[:, 0].real
    else:
        nf_freqs, density = np.array([NOISE_HZ]), None
    nf_off_db, a_emf = [], []
    for index, freq in enumerate(nf_freqs):
        at = int(np.argmin(abs(freqs - freq)))
        if abs(freqs[at] - freq) > 1e6:
            raise spice.SpiceError(f"in-place run: no main-path point at {freq:g} Hz")
        source = 4 * model.BOLTZMANN * model.T0 * 50.0 * abs(mix[at]) ** 2
        nf_off_db.append(10 * math.log10(1 + density[index] ** 2 / source) if density is not None else math.nan)
        a_emf.append(abs(x[at]))
    return dict(freqs=[float(freq) for freq in freqs], gain_db=gain_db,
                g_sub=[[value.real, value.imag] for value in short[band]],
                nf_freqs=[float(freq) for freq in nf_freqs], nf_off_db=nf_off_db, a_emf=a_emf)


# ---------------------------------------------------------------------------
# block: device values of the schematic at the in-place bias
# ---------------------------------------------------------------------------

def switched(instances, top, gates, device="cap_cmim"):
    """Parts that a band-state line switches at a node: line -> list of (part, switch) instance names.

    A part (capacitor or resistor) runs from the node to an inner net whose
    NMOS switch, gated by the line, closes it to vss.
    """
    found = {}
    for name, (nodes, kind, _, _) in instances.items():
        if not kind.startswith(device) or top not in nodes[:2]:
            continue
        bottom = nodes[1] if nodes[0] == top else nodes[0]
        for switch, (snodes, skind, _, _) in instances.items():
            if skind == "sg13_lv_nmos" and snodes[0] == bottom and snodes[1] in gates:
                found.setdefault(snodes[1], []).append((name, switch))
    return found


def groups(read):
    """Every switched part of both H cells: (key, cell, node, line, [(part, switch)])."""
    _, hpf1 = read["goshrx_hpf1"]
    _, hpf2 = read["goshrx_hpf2"]
    found = []
    for cell, instances, node, gates, device in (("goshrx_hpf1", hpf1, "s1", LOW_LINES, "cap_cmim"),
                                                 ("goshrx_hpf1", hpf1, "n1", LOW_LINES, "cap_cmim"),
                                                 ("goshrx_hpf1", hpf1, "n1", HIGH_LINES, "rppd"),
                                                 ("goshrx_hpf2", hpf2, "s2", LOW_LINES, "cap_cmim")):
        for line, parts in sorted(switched(instances, node, gates, device).items()):
            found.append((f"{node}_{line}", cell, node, line, parts))
    return found


def devices(read):
    """Device paths in the block deck, from the cells' instance names and connections."""
    _, hpf1 = read["goshrx_hpf1"]
    _, hpf2 = read["goshrx_hpf2"]
    array1 = arrays(hpf1, "s1", "h1_b")
    array2 = arrays(hpf2, "s2", "h2_b")

    def find(instances, kind, drain, gate=None):
        for name, (nodes, device, _, _) in instances.items():
            if device == kind and nodes[0] == drain and (gate is None or nodes[1] == gate):
                return name, device
        raise spice.SpiceError(f"cell reader: no {kind} with its drain on {drain}")

    table = {
        "h1": ("xhpf1",) + find(hpf1, "sg13_lv_pmos", "n1", "g1"),
        "src1": ("xhpf1",) + find(hpf1, "sg13_lv_pmos", "s1"),
        "snk1": ("xhpf1",) + find(hpf1, "sg13_lv_nmos", "n1"),
        "h2": ("xhpf2",) + find(hpf2, "sg13_lv_nmos", "out", "g2"),
        "snk2": ("xhpf2",) + find(hpf2, "sg13_lv_nmos", "s2"),
        "on1": ("xhpf1", array1[BITS - 1][0][1], "sg13_lv_nmos"),
        "off1": ("xhpf1", array1[0][0][1], "sg13_lv_nmos"),
        "on2": ("xhpf2", array2[BITS - 1][0][1], "sg13_lv_nmos"),
        "off2": ("xhpf2", array2[0][0][1], "sg13_lv_nmos"),
    }
    for key, cell, _, _, parts in groups(read):
        table[f"sw_{key}"] = ("xhpf1" if cell == "goshrx_hpf1" else "xhpf2", parts[0][1], "sg13_lv_nmos")
    return {label: f"n.{block}.{name}.n{device}" for label, (block, name, device) in table.items()}, array1, array2


def block_deck(vdd, levels, read):
    """Operating point of both H cells at the in-place levels of every state, and the probes of their passives."""
    paths, array1, array2 = devices(read)
    switched_parts = groups(read)
    sources = [f"Vline_{line} {line} 0 {levels[0][line]:.6g}" for line in LINES]
    sources += [f"Vstate_{line} {line} 0 {value:g}" for line, value in line_levels(vdd, 0).items()]
    codes = []
    for bit in range(BITS):
        codes.append(f"Vc1_{bit} h1_b{bit} 0 {vdd * ((MIDDLE >> bit) & 1):g}")
        codes.append(f"Vc2_{bit} h2_b{bit} 0 {vdd * ((MIDDLE >> bit) & 1):g}")

    probes = []

    def probe(key, cell, instance):
        nodes, device, parameters, _ = read[cell][1][instance]
        ends = f"p_{key} 0 0" if len(nodes) == 3 else f"p_{key} 0"
        probes.extend([f"Vp_{key} p_{key} 0 dc 0 ac 1", f"XP_{key} {ends} {device} {parameters}"])

    for key, cell, instance in PASSIVES:
        probe(key, cell, instance)
    probe("unit1", "goshrx_hpf1", array1[0][0][0])
    probe("unit2", "goshrx_hpf2", array2[0][0][0])
    fixed2 = [name for name, (nodes, device, _, _) in read["goshrx_hpf2"][1].items()
              if device == "cap_cmim" and sorted(nodes) == ["s2", "vss"]]
    for index, name in enumerate(fixed2):
        probe(f"fix2_{index}", "goshrx_hpf2", name)
    part_keys = {}
    for key, cell, _, _, parts in switched_parts:
        part_keys[key] = [f"{key}_{index}" for index in range(len(parts))]
        for part_key, (part, _) in zip(part_keys[key], parts):
            probe(part_key, cell, part)

    hpf1_lines = " ".join(LINES[:3] + LOW_LINES + HIGH_LINES)
    hpf2_lines = " ".join(LINES[3:] + ["ibn_swap"] + LOW_LINES)
    netlist = "\n".join([
        block_text("goshrx_hpf1"), block_text("goshrx_hpf2"),
        "* supply, X and OUT at their in-place levels",
        f"Vdd vdd 0 {vdd:g}", f"Vx x 0 {levels[0]['x']:.6g}", f"Vo out 0 {levels[0]['out']:.6g}",
        "* bias and band-state lines at their in-place levels", *sources,
        f"Ibsw vdd ibn_swap {SWAP_OFF_AMPS:g}",
        "* codes", *codes,
        f"Xhpf1 x n1 h1_b0 h1_b1 h1_b2 h1_b3 h1_b4 vdd 0 {hpf1_lines} goshrx_hpf1{BLOCK_SUFFIX}",
        f"Xhpf2 n1 out h2_b0 h2_b1 h2_b2 h2_b3 h2_b4 vdd 0 {hpf2_lines} goshrx_hpf2{BLOCK_SUFFIX}",
        f"XCW n1 0 cparasitic c={wire_n1():g}",
        "* probes of the passives", *probes,
    ])
    control = []
    for band in STATES:
        for line in LINES:
            control.append(f"alter vline_{line} dc = {levels[band][line]:.6g}")
        for line, value in line_levels(vdd, band).items():
            control.append(f"alter vstate_{line} dc = {value:g}")
        control += [f"alter vx dc = {levels[band]['x']:.6g}", f"alter vo dc = {levels[band]['out']:.6g}", "op"]
        for label, path in paths.items():
            for value in DEVICE_VALUES:
                control += [f"let opv = @{path}[{value}]", f'echo "OP {band} {label} {value} $&opv"']
    control.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
    names = ([key for key, _, _ in PASSIVES] + ["unit1", "unit2"] + [f"fix2_{i}" for i in range(len(fixed2))]
             + [part for keys in part_keys.values() for part in keys])
    for key in names:
        control += [f"let yre = real(i(vp_{key}))", f"let yim = imag(i(vp_{key}))",
                    f'echo "PROBE {key} $&yre $&yim"']
    layout = dict(fixed_count=len(fixed2), groups=switched_parts, parts=part_keys)
    return netlist + "\n.control\n" + "\n".join(control) + "\n.endc\n", paths, layout


def parse_block(text, labels, layout):
    values = {band: {} for band in STATES}
    probes = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "OP" and len(words) == 5 and int(words[1]) in values:
            values[int(words[1])].setdefault(words[2], {})[words[3]] = float(words[4])
        elif words[0] == "PROBE" and len(words) == 4:
            admittance = -complex(float(words[2]), float(words[3]))
            key = words[1]
            if admittance.real > abs(admittance.imag):
                probes[key] = 1 / admittance.real
            else:
                probes[key] = admittance.imag / (2 * math.pi * PROBE_HZ)
    for band in STATES:
        for label in labels:
            missing = [value for value in DEVICE_VALUES if value not in values[band].get(label, {})]
            if missing:
                raise spice.SpiceError(f"block run: {label} in band state {band} lacks {', '.join(missing)}")
    expected = ({key for key, _, _ in PASSIVES} | {"unit1", "unit2"}
                | {f"fix2_{i}" for i in range(layout["fixed_count"])}
                | {part for keys in layout["parts"].values() for part in keys})
    if set(probes) != expected:
        raise spice.SpiceError(f"block run: probes missing: {', '.join(sorted(expected - set(probes)))}")
    if not all(np.isfinite(value) and value > 0 for value in probes.values()):
        raise spice.SpiceError("block run: a passive probe read zero, negative or non-finite")
    return values, probes


# ---------------------------------------------------------------------------
# array steps: each bit alone, the array on its own
# ---------------------------------------------------------------------------

def array_deck(vdd, read, cell, top, prefix):
    """One array of a cell as drawn in its schematic, its top plate driven
    at STEP_HZ, each bit switched on alone after all bits off."""
    _, instances = read[cell]
    units = arrays(instances, top, prefix)
    lines = [f"Vtop {top} 0 dc 0 ac 1"]
    lines += [f"Vb{bit} {prefix}{bit} 0 0" for bit in range(BITS)]
    for bit in range(BITS):
        for capacitor, switch in units[bit]:
            for name in (capacitor, switch):
                nodes, device, parameters, _ = instances[name]
                nodes = ["0" if node == "vss" else node for node in nodes]
                lines.append(f"{name} {' '.join(nodes)} {device} {parameters}")
    control = [f"ac lin 1 {STEP_HZ:g} {STEP_HZ:g}", "let yim = imag(-i(vtop))", 'echo "STEP none $&yim"']
    for bit in range(BITS):
        control += [f"alter vb{bit} dc = {vdd:g}", f"ac lin 1 {STEP_HZ:g} {STEP_HZ:g}",
                    "let yim = imag(-i(vtop))", f'echo "STEP {bit} $&yim"', f"alter vb{bit} dc = 0"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_steps(text):
    """Capacitance each bit adds at STEP_HZ, from the STEP lines."""
    read = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "STEP":
            read[words[1]] = float(words[2]) / (2 * math.pi * STEP_HZ)
    missing = [key for key in ["none"] + [str(bit) for bit in range(BITS)] if key not in read]
    if missing:
        raise spice.SpiceError(f"array run: no step for {', '.join(missing)}")
    return [read[str(bit)] - read["none"] for bit in range(BITS)]


def step_error(steps):
    """Largest error of a code step, in LSB of the array's mean step, over codes 0 to 31."""
    lsb = sum(steps) / (2 ** BITS - 1)
    if not lsb > 0:
        raise spice.SpiceError("array run: the array's span is not positive")

    def total(code):
        return sum(step for bit, step in enumerate(steps) if (code >> bit) & 1)

    return max(abs((total(code + 1) - total(code)) / lsb - 1) for code in range(2 ** BITS - 1))


def array_steps(env):
    """Step error of C1 and C2 at the run's corner."""
    read = cells()
    errors = {}
    for key, cell, top, prefix in (("c1", "goshrx_hpf1", "s1", "h1_b"), ("c2", "goshrx_hpf2", "s2", "h2_b")):
        text = run(f"model_array_{key}", array_deck(env["vdd"], read, cell, top, prefix), env)
        errors[key] = step_error(parse_steps(text))
    return errors


# ---------------------------------------------------------------------------
# parameters from device values
# ---------------------------------------------------------------------------

def current_source(device, r_ohm, c_filter, temp, body=True):
    """Output conductance, capacitance and current noise of a degenerated mirror output.

    The gate filter capacitor is no AC ground at GHz: the drain swing
    reaches the gate through Cgd and returns through gm as a real
    conductance, which is added here.  body is false for a PMOS whose bulk
    sits on its own source.
    """
    gm, gds = device["gm"], device["gds"]
    gmb = device["gmb"] if body else 0.0
    c_gate_drain = device["cgd"] + device["cgdol"]
    share = c_gate_drain / (c_gate_drain + device["cgs"] + device["cgsol"] + c_filter)
    g_out = gds / (1 + (gm + gmb + gds) * r_ohm) + share * gm / (1 + (gm + gmb) * r_ohm)
    c_out = c_gate_drain * (1 - share) + device["cjd"] + device["cdb"]
    noise = 4 * model.BOLTZMANN * (temp + 273.15) * (gm + r_ohm * gm ** 2) / (1 + gm * r_ohm) ** 2
    return g_out, c_out, noise


def switch_off_cap(device):
    """Open switch from its drain to ground, gate aside: junction and drain to body."""
    return device["cjd"] + device["cdb"]


def switched_capacitance(groups_, parts, values, probes, node, band):
    """Capacitance that the band-state groups add at a node in one state.

    A closed group adds its capacitors, and an open one each capacitor in
    series with its switch's drain junction to vss.  An open R1 leg adds its
    switch's junction, which sits behind a leg resistor far below its
    reactance.
    """
    total = 0.0
    for key, _, group_node, line, _ in groups_:
        if group_node != node:
            continue
        switch = values[band][f"sw_{key}"]
        if line.startswith("bh"):
            # an open R1 leg: its switch's junction behind the leg resistor
            if band < int(line[2:]):
                total += switch_off_cap(switch) * len(parts[key])
            continue
        closed = band < int(line[2:])
        for part in parts[key]:
            capacitor = probes[part]
            if closed:
                total += capacitor
            else:
                junction = switch_off_cap(switch)
                total += capacitor * junction / (capacitor + junction)
    return total


def switched_r1(groups_, parts, values, probes, band):
    """R1 in one state: the base resistor beside every leg whose switch is closed."""
    conductance = 1 / probes["r1"]
    for key, _, node, line, _ in groups_:
        if node != "n1" or not line.startswith("bh") or band < int(line[2:]):
            continue
        on = 1 / values[band][f"sw_{key}"]["gds"]
        conductance += sum(1 / (probes[part] + on) for part in parts[key])
    return 1 / conductance


def band_parameters(devices_, probes, wire, temp, extra):
    h1, src1, snk1, h2, snk2 = (devices_[name] for name in ("h1", "src1", "snk1", "h2", "snk2"))
    g_source1, c_source1, noise_source1 = current_source(src1, probes["rs1"], probes["filter1"], temp, body=False)
    g_sink1, c_sink1, noise_sink1 = current_source(snk1, probes["rsn1"], probes["filter2"], temp)
    g_sink2, c_sink2, noise_sink2 = current_source(snk2, probes["rsn2"], probes["filter3"], temp)
    stage1 = dict(gm=h1["gm"], gds=h1["gds"], cgs=h1["cgs"] + h1["cgsol"], cgd=h1["cgd"] + h1["cgdol"],
                  c_drain_source=h1["cjd"] + h1["cdb"], c_coupling=probes["cc1"],
                  c_gate=GATE_WIRE, r_bias=probes["rbias1"],
                  g_source=g_source1, c_source=c_source1 + extra["s1"], noise_source=noise_source1)
    stage2 = dict(gm=h2["gm"], gds=h2["gds"], cgs=h2["cgs"] + h2["cgsol"], cgd=h2["cgd"] + h2["cgdol"],
                  c_drain_source=0.0, c_coupling=probes["cc2"],
                  c_gate=GATE_WIRE, r_bias=probes["rbias2"],
                  g_source=g_sink2, c_source=c_sink2 + h2["cjs"] + h2["csb"] + extra["s2"], noise_source=noise_sink2,
                  gmb=h2["gmb"])
    network = dict(r1=extra["r1"], rz=probes["rz"], cz=probes["cz"],
                   c_node=c_sink1 + wire + extra["n1"], g_sink=g_sink1, noise_sink=noise_sink1)
    return dict(h1=stage1, h2=stage2, n1=network)


def array_parameters(on, off, unit, fixed):
    return dict(unit=unit, r_on=1 / on["gds"], c_off=switch_off_cap(off), fixed=fixed, bits=[1.0] * BITS,
                c_gate_drain=off["cgd"] + off["cgdol"], c_gate_source=off["cgs"] + off["cgsol"],
                r_gate=number(CODE_RESISTANCE))


def corner_table(values, probes, main, temp, wire, layout):
    """Parameter table of one corner, in the layout of model.PARAMETERS."""
    fixed2 = sum(probes[f"fix2_{index}"] for index in range(layout["fixed_count"]))
    table = {"temp": temp,
             "c1": array_parameters(values[0]["on1"], values[0]["off1"], probes["unit1"], 0.0),
             "c2": array_parameters(values[0]["on2"], values[0]["off2"], probes["unit2"], fixed2),
             "h1_vdsat": {band: abs(values[band]["h1"]["vdss"]) for band in STATES},
             "bands": {}}
    groups_, parts = layout["groups"], layout["parts"]
    for band in STATES:
        extra = {node: switched_capacitance(groups_, parts, values, probes, node, band) for node in ("s1", "s2", "n1")}
        extra["r1"] = switched_r1(groups_, parts, values, probes, band)
        table["bands"][band] = band_parameters(values[band], probes, wire, temp, extra)
        table["bands"][band]["main"] = main[band]
    return table


def saturation_margins(values):
    """Drain-source voltage less the saturation voltage of each H-path device, worst over the states (V)."""
    return {label: min(abs(values[band][label]["vds"]) - abs(values[band][label]["vdss"]) for band in STATES)
            for label in MARGIN_DEVICES}


def corner_model(table, name="fit"):
    """model.Corner from a parameter table, as model.load builds it."""
    return model.from_table(table, name)


# ---------------------------------------------------------------------------
# fit of the free parameters to the H path in place
# ---------------------------------------------------------------------------
# Free parameters: gm of H1 and H2 in each band state, the capacitance of
# each bit of both arrays, fixed capacitance at S1, S2 and N1 in each band
# state and at both gates, and conductance at N1 and S1.  The fixed
# capacitances absorb the open switches, whose gates the code drivers hold
# only through their output resistance, and the wiring of a drawn block.
# They are fitted per state because each state closes its own capacitor
# groups and R1 legs, whose switches and wiring the block run does not see.

FREE = ([f"gm1_{band}" for band in STATES] + [f"gm2_{band}" for band in STATES]
        + [f"bit1_{bit}" for bit in range(BITS)] + [f"bit2_{bit}" for bit in range(BITS)]
        + [f"c_{node}_{band}" for node in ("s1", "s2", "n1") for band in STATES]
        + ["c_g1", "c_g2", "g_n1", "g_s1"])
CAP_UNIT = 1e-13
CONDUCTANCE_UNIT = 1e-4
REGULARISE = 0.01


def apply(table, free):
    """Copy of a parameter table with the free parameters applied."""
    values = dict(zip(FREE, free))
    trial = copy.deepcopy(table)
    trial["c1"]["bits"] = [math.exp(values[f"bit1_{bit}"]) for bit in range(BITS)]
    trial["c2"]["bits"] = [math.exp(values[f"bit2_{bit}"]) for bit in range(BITS)]
    for band in STATES:
        entry = trial["bands"][band]
        entry["h1"]["gm"] *= math.exp(values[f"gm1_{band}"])
        entry["h2"]["gm"] *= math.exp(values[f"gm2_{band}"])
        entry["h1"]["c_gate"] += values["c_g1"] * CAP_UNIT
        entry["h2"]["c_gate"] += values["c_g2"] * CAP_UNIT
        entry["h1"]["c_source"] += values[f"c_s1_{band}"] * CAP_UNIT
        entry["h2"]["c_source"] += values[f"c_s2_{band}"] * CAP_UNIT
        entry["n1"]["c_node"] += values[f"c_n1_{band}"] * CAP_UNIT
        entry["n1"]["g_sink"] += values["g_n1"] * CONDUCTANCE_UNIT
        entry["h1"]["g_source"] += values["g_s1"] * CONDUCTANCE_UNIT
    return trial


def bounds(table):
    """Bounds that keep every capacitance and conductance positive in every state."""
    entries = [table["bands"][band] for band in STATES]
    g_n1 = min(entry["n1"]["g_sink"] for entry in entries)
    g_s1 = min(entry["h1"]["g_source"] for entry in entries)
    lower = [-0.5] * (2 * len(STATES)) + [-0.4] * (2 * BITS)
    lower += [-0.9 * (entry["h1"]["c_source"] + table["c1"]["fixed"]) / CAP_UNIT for entry in entries]
    lower += [-0.9 * (entry["h2"]["c_source"] + table["c2"]["fixed"]) / CAP_UNIT for entry in entries]
    lower += [-0.9 * entry["n1"]["c_node"] / CAP_UNIT for entry in entries]
    lower += [0.0, 0.0, -0.9 * g_n1 / CONDUCTANCE_UNIT, -0.9 * g_s1 / CONDUCTANCE_UNIT]
    upper = [0.5] * (2 * len(STATES)) + [0.4] * (2 * BITS) + [5.0] * (3 * len(STATES) + 2) + [20.0, 50.0]
    return lower, upper


def fit_points(freqs, band):
    low, high = fit_window(band)
    return [index for index, freq in enumerate(freqs) if low - 1 <= freq <= high + 1]


def fit_inplace(table, h_data, pairs, max_evaluations=MAX_EVALUATIONS, loads=None):
    """Least squares on the complex log of the H path at the fit pairs, every band state.

    Each point is weighted by the H path over g_sub there, capped at 1, so
    that the points near the null count most and those far below it, where
    the H path hardly moves the gain, count little.  The points nearest f1
    and 3f1 of the agreement rows count ROW_WEIGHT times more, because the
    trimmed rejection is a ridge whose top a small error there moves by
    several LSB.  loads (see loaded_targets) adds the loaded gain of each
    state at the rows' f1 and 3f1, weighted by LOADED_WEIGHT.
    """
    freqs, measured = h_data
    codes = {band: np.array(pairs[band]) for band in STATES}
    selected, targets, weights = {}, {}, {}
    for band in STATES:
        selected[band] = fit_points(freqs, band)
        targets[band] = np.array([[measured[(band,) + tuple(pair)][index] for pair in pairs[band]]
                                  for index in selected[band]])
        reference = corner_model(table)
        scale = np.array([abs(complex(model.g_sub(freqs[index], reference, band))) for index in selected[band]])
        weights[band] = np.minimum(1.0, np.abs(targets[band]) / scale[:, None])
        for freq in row_freqs(band):
            nearest = int(np.argmin([abs(freqs[index] - freq) for index in selected[band]]))
            weights[band][nearest] *= ROW_WEIGHT

    def residual(free):
        corner = corner_model(apply(table, free))
        parts = []
        for band in STATES:
            for row, index in enumerate(selected[band]):
                modelled = model.h_path(freqs[index], codes[band][:, 0], codes[band][:, 1], corner, band)
                logs = np.log(modelled / targets[band][row]) * weights[band][row]
                parts += [logs.real, logs.imag]
        for band, load in (loads or {}).items():
            logs = np.log(loaded_ratio(corner, band, load) / load["target"]) * LOADED_WEIGHT
            parts += [logs.real, logs.imag]
        parts.append(REGULARISE * np.asarray(free))
        return np.concatenate(parts)

    lower, upper = bounds(table)
    # trf needs a start strictly inside its bounds
    start = np.clip(np.zeros(len(FREE)), np.array(lower) + 0.01, np.array(upper) - 0.01)
    result = least_squares(residual, start, bounds=(lower, upper), max_nfev=max_evaluations, x_scale="jac")
    if not np.all(np.isfinite(result.x)):
        raise spice.SpiceError(f"in-place fit failed: {result.message}")
    return apply(table, result.x), dict(zip(FREE, result.x))


# ---------------------------------------------------------------------------
# OUT's admittance and the loaded gain
# ---------------------------------------------------------------------------
# The in-place run reads OUT with H2's gate grounded, where the SUB's
# current -g_sub v_x meets OUT's whole admittance: the load y_out and H2's
# drain.  The model's own drain admittance is taken out of it, so that the
# model's OUT voltage there is the measured one for any H2 parameters.

def total_admittance(short, loaded, band):
    """OUT's admittance with rejection on and H2's gate grounded, on the main grid (S)."""
    idle = loaded[(band, "idle")]
    return -short[band] * idle["x"] / idle["out"]


def out_load(freqs, total, corner, band):
    """y_out on a grid: the whole admittance less H2's drain at the middle codes."""
    return [total[index] - complex(model.drain_admittance(freq, MIDDLE, MIDDLE, corner, band))
            for index, freq in enumerate(freqs)]


def loaded_targets(main_freqs, short, loaded):
    """Each state's loaded gain at the rows' f1 and 3f1 over its gain with H2's gate grounded.

    Both gains are taken into mix with rejection on, so that the change of
    operating point with hr_en does not enter.
    """
    found = {}
    for band in STATES:
        total = total_admittance(short, loaded, band)
        freqs = row_freqs(band)
        at = [int(np.argmin(abs(main_freqs - freq))) for freq in freqs]
        if any(abs(main_freqs[index] - freq) > 1e6 for index, freq in zip(at, freqs)):
            raise spice.SpiceError(f"in-place run: no main-path point at the rows of band state {band}")
        pair, idle = loaded[(band, "loaded")], loaded[(band, "idle")]
        found[band] = dict(freqs=freqs, pair=LOADED_PAIRS[band], total=total[at],
                           target=pair["mix"][at] / idle["mix"][at])
    return found


def loaded_ratio(corner, band, load):
    """Model's loaded gain at the loaded pair over its gain with H2's gate grounded."""
    values = []
    for freq, total, y in zip(load["freqs"], load["total"], out_load(load["freqs"], load["total"], corner, band)):
        voltage = complex(model.out_voltage(freq, *load["pair"], corner, band, load=y))
        values.append(-voltage * total / complex(model.g_sub(freq, corner, band)))
    return np.array(values)


def loaded_errors(corner, loads):
    """dB and degree error of the model's loaded gain at each state's rows."""
    rows = []
    for band, load in loads.items():
        for freq, ratio in zip(load["freqs"], loaded_ratio(corner, band, load) / load["target"]):
            rows.append(dict(band=band, h1=load["pair"][0], h2=load["pair"][1], freq=freq,
                             err_db=20 * math.log10(abs(ratio)), err_deg=math.degrees(np.angle(ratio))))
    return rows


def errors(corner, h_data, where):
    """dB and degree error of the model's H path against the transistors in place at each point."""
    freqs, measured = h_data
    rows = []
    for band, h1, h2, freq in where:
        index = int(np.argmin(abs(freqs - freq)))
        if abs(freqs[index] - freq) > 1e6:
            raise spice.SpiceError(f"no in-place point at {freq:g} Hz")
        simulated = measured[(band, h1, h2)][index]
        modelled = complex(model.h_path(freq, h1, h2, corner, band))
        ratio = modelled / simulated
        rows.append(dict(band=band, h1=h1, h2=h2, freq=freq,
                         err_db=20 * math.log10(abs(ratio)), err_deg=math.degrees(math.atan2(ratio.imag, ratio.real))))
    return rows


# ---------------------------------------------------------------------------
# fit of one corner
# ---------------------------------------------------------------------------

def fit_corner(env, extra_pairs=(), noise=False):
    """Fit the model at the run's corner and sample.

    The top level runs first and gives the main path, the DC levels of the
    H cells and their H path in place at the fit pairs and any extra pairs.
    The schematic of the H cells then runs at those levels for its device
    values, and the free parameters are fitted to the H path in place.
    Returns the parameter table and the in-place data.
    """
    vdd = env["vdd"]
    read = cells()
    fitting = {band: fit_pairs(band) for band in STATES}
    pairs = {band: list(dict.fromkeys(fitting[band] + list(extra_pairs))) for band in STATES}
    # one run a band state, each started from its own operating point
    text = "".join(run(f"model_inplace_b{band}", inplace_deck(vdd, pairs, band, noise), env, nodeset=True)
                   for band in STATES)
    levels, noise_power, main, short, h_data, loaded = parse_inplace(text, env["dir"], pairs, noise)
    main_path = {band: main_parameters(main, short, noise_power, band) for band in STATES}

    deck, paths, layout = block_deck(vdd, levels, read)
    text = run("model_block", deck, env)
    values, probes = parse_block(text, paths, layout)
    table = corner_table(values, probes, main_path, env["temp"], wire_n1(), layout)
    table["levels"] = levels
    table["margins"] = saturation_margins(values)

    loads = loaded_targets(sweep_freqs(MAIN_SWEEP), short, loaded)
    fitted, free = fit_inplace(table, h_data, fitting, loads=loads)

    # OUT's load and the idle gain, on the main grid
    corner = corner_model(fitted)
    for band in STATES:
        entry = fitted["bands"][band]["main"]
        load = out_load(entry["freqs"], total_admittance(short, loaded, band), corner, band)
        entry["y_out"] = [[value.real, value.imag] for value in load]
        idle = loaded[(band, "idle")]["mix"] / main[band][1]
        entry["idle_gain"] = [[value.real, value.imag] for value in idle]
    fitted["free"] = free
    fitted["loaded"] = loaded_errors(corner_model(fitted), loads)
    return fitted, h_data
