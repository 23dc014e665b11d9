#!/usr/bin/env python3
# ==========================================================================
# reach.py   band-state reach of the 3f1 cancellation
# ==========================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

# one thread a study, as for every simulation run
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from goshrx import model  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
SAMPLES = [f"tt_sample{index}" for index in range(1, 6)]
GRID_HZ = [round(0.4e9 + 0.1e9 * step) for step in range(17)]
GAIN_LIMIT_DB = -model.GAIN_LIMIT_DB
LOSS_LIMIT_DB = model.LOSS_LIMIT_DB

# ---------------------------------------------------------------------------
# study base: the one-band-bit release
# ---------------------------------------------------------------------------
# The study scales the fitted blocks of the release (hr_band low and high,
# goshrx_lna and goshrx_hpf1 extracted), whose table is read from git.
RELEASE = "6c04d5b"
H1_HIGH = 1.99          # H1 current with hr_band high over hr_band low
H2_HIGH = 1.91          # H2 current likewise

# Main path with rejection off and the SUB NMOS at its hr_band low current:
# noise figure (dB, swap sink removed) and gain from the port EMF to X, from
# .noise on the release's schematic blocks, 0.4 to 2.0 GHz in 0.1 GHz steps.
MAIN_PATH = {
    "tt":        ([3.11, 3.05, 3.03, 3.03, 3.04, 3.06, 3.08, 3.12, 3.15, 3.19, 3.24, 3.29, 3.35, 3.40, 3.46, 3.53, 3.60],
                  [3.597, 3.537, 3.472, 3.402, 3.325, 3.245, 3.162, 3.078, 2.992, 2.907, 2.822, 2.739, 2.658,
                   2.578, 2.501, 2.427, 2.355]),
    "slow_cold": ([2.96, 2.93, 2.92, 2.93, 2.95, 2.97, 3.01, 3.04, 3.09, 3.14, 3.19, 3.25, 3.31, 3.37, 3.44, 3.51, 3.59],
                  [3.590, 3.525, 3.453, 3.374, 3.290, 3.202, 3.112, 3.020, 2.929, 2.839, 2.750, 2.663, 2.579,
                   2.497, 2.419, 2.343, 2.270]),
    "fast_hot":  ([3.29, 3.20, 3.15, 3.14, 3.13, 3.14, 3.16, 3.19, 3.22, 3.25, 3.29, 3.34, 3.39, 3.44, 3.49, 3.55, 3.61],
                  [3.635, 3.579, 3.519, 3.454, 3.384, 3.310, 3.232, 3.153, 3.072, 2.991, 2.910, 2.830, 2.751,
                   2.674, 2.598, 2.524, 2.453]),
}


@dataclass
class StateDesign:
    h1_scale: float      # H1 current over its hr_band low current (0.88 mA)
    h2_scale: float      # H2 current over its hr_band low current (0.89 mA)
    r1: float            # N1 resistance to vss (ohm)
    c_s1: float          # switched capacitance at S1 (F)
    c_s2: float          # switched capacitance at S2 (F)
    c_n1: float = 0.0    # switched capacitance at N1 (F)
    sink_scale: float = 0.0   # N1 sink current over its hr_band low current (0.67 mA), 0: as H1


@dataclass
class Arrangement:
    edges: tuple         # upper f1 of states 0 to 2 (Hz)
    c1_unit_scale: float
    c2_unit_scale: float # C2 unit, switch and offset capacitor together
    states: tuple
    header_ma: tuple = ()     # SUB header current of each state, for the SUB PMOS noise
    c2_offset_scale: float = 0.0   # C2 offset capacitor over the release's, 0: with the unit


# Open parts of the band-state groups, each at its node: switch drain
# junction in series with the unit, and its wiring (drawn C1: 88 fF for 31 units).
C1_UNIT, C2_UNIT = 59e-15, 68e-15
C1_OPEN, C1_WIRE = 5.0e-15, 2.8e-15
C2_OPEN, C2_WIRE = 6.1e-15, 2.0e-15
N1_CAP, N1_CAP_OPEN = 90e-15, 5.0e-15
LEG_OPEN = (4.4e-15, 1.7e-15)   # R1 legs of states 1 and 3, open
# SUB PMOS share of the main path's output noise at 2.2 mA (rejection off, .noise),
# scaled as its transconductance, about the current to the power 0.7
SUB_PMOS_SHARE = 0.24
RELEASE_HEADER_MA = 2.2


def grouped(units_off, unit, unit_open, wire, state):
    """Capacitance at a node in a state from groups of units that open at
    states 1, 2 and 3: closed units with their wiring, open ones as their
    switch's junction and wiring."""
    closed = sum(units_off[state:])
    opened = sum(units_off[:state])
    return closed * (unit + wire) + opened * (unit_open + wire)


def chosen_states(s1_groups, s2_groups):
    base = (
        (1.25, 1.00, 2090, 1.43),
        (1.25, 1.00, 530, 1.00),
        (1.50, 1.75, 530, 1.25),
        (2.50, 2.25, 410, 2.19),
    )
    states = []
    for state, (h1, h2, r1, sink) in enumerate(base):
        n1 = N1_CAP if state == 0 else N1_CAP_OPEN
        n1 += sum(LEG_OPEN[index] for index, at in enumerate((1, 3)) if state < at)
        states.append(StateDesign(h1_scale=h1, h2_scale=h2, r1=r1, sink_scale=sink,
                                  c_s1=grouped(s1_groups, C1_UNIT, C1_OPEN, C1_WIRE, state),
                                  c_s2=grouped(s2_groups, C2_UNIT, C2_OPEN, C2_WIRE, state),
                                  c_n1=n1))
    return tuple(states)


# chosen arrangement: four states, C2 at half its release unit, band-state
# groups of whole array units at S1 and S2 (units opening at states 1, 2, 3)
S1_GROUPS = (4, 7, 6)
S2_GROUPS = (2, 4, 5)
CHOSEN = Arrangement(
    edges=(0.52e9, 0.76e9, 1.12e9),
    c1_unit_scale=1.0,
    c2_unit_scale=0.5,
    states=chosen_states(S1_GROUPS, S2_GROUPS),
    header_ma=(2.2, 2.2, 2.87, 3.31),
)


# the release itself on the same footing: one band bit at 0.9 GHz doubling the H currents
RELEASE_ARRANGEMENT = Arrangement(
    edges=(0.9e9,),
    c1_unit_scale=1.0,
    c2_unit_scale=1.0,
    states=(StateDesign(h1_scale=1.0, h2_scale=1.0, r1=815.5, c_s1=0.0, c_s2=0.0),
            StateDesign(h1_scale=H1_HIGH, h2_scale=H2_HIGH, r1=815.5, c_s1=0.0, c_s2=0.0)),
)


def release_table():
    """PARAMETERS of the release, from its model.py in git, with its main
    path's noise at 0.8 GHz as a one-point noise table."""
    text = subprocess.run(["git", "show", f"{RELEASE}:goshrx/model.py"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout
    block = re.search(r"# PARAMETERS BEGIN\n(.*)# PARAMETERS END", text, re.S).group(1)
    scope = {}
    exec(block, scope)
    for entry in scope["PARAMETERS"].values():
        for band in entry["bands"].values():
            main = band["main"]
            main["nf_freqs"], main["nf_off_db"], main["a_emf"] = (0.8e9,), (main["nf_off_db"],), (main["a_emf"],)
    return scope["PARAMETERS"]


# ---------------------------------------------------------------------------
# scaled blocks
# ---------------------------------------------------------------------------

def between(low, high, scale, high_scale):
    """A device value at a current scale, log-linear between the two fitted currents."""
    if low == 0 or high == 0 or (low > 0) != (high > 0):
        return low + (high - low) * (scale - 1) / (high_scale - 1)
    return low * (high / low) ** (math.log(scale) / math.log(high_scale))


def stage_at(low, high, scale, high_scale, extra_source):
    keys = ["gm", "gds", "cgs", "cgd", "c_drain_source", "g_source", "c_source", "noise_source"]
    values = {key: between(getattr(low, key), getattr(high, key), scale, high_scale) for key in keys}
    values["c_source"] += extra_source
    return replace(low, **values)


def scaled_array(array, scale, offset_scale):
    return replace(array, unit=array.unit * scale, c_off=array.c_off * scale, r_on=array.r_on / scale,
                   c_gate_drain=array.c_gate_drain * scale, c_gate_source=array.c_gate_source * scale,
                   fixed=array.fixed * offset_scale)


def study_corner(base, arrangement):
    """Corner of the arrangement from a release corner.  Every state sees the
    hr_band low main path, because the SUB header carries H2's current on top
    of a fixed SUB NMOS current."""
    low, high = base.bands[0], base.bands[1]
    bands = {}
    for state, design in enumerate(arrangement.states):
        h1 = stage_at(low.h1, high.h1, design.h1_scale, H1_HIGH, design.c_s1)
        h2 = stage_at(low.h2, high.h2, design.h2_scale, H2_HIGH, design.c_s2)
        sink = design.sink_scale or design.h1_scale
        network = replace(low.n1, r1=design.r1, c_node=low.n1.c_node + design.c_n1,
                          g_sink=between(low.n1.g_sink, high.n1.g_sink, sink, H1_HIGH),
                          noise_sink=between(low.n1.noise_sink, high.n1.noise_sink, sink, H1_HIGH))
        bands[state] = model.Band(h1=h1, h2=h2, n1=network, main=low.main)
    return replace(base, c1=scaled_array(base.c1, arrangement.c1_unit_scale, 1.0),
                   c2=scaled_array(base.c2, arrangement.c2_unit_scale,
                                   arrangement.c2_offset_scale or arrangement.c2_unit_scale), bands=bands)


def state_of(arrangement, f1_hz):
    return sum(f1_hz > edge + 1 for edge in arrangement.edges)


def state_points(arrangement):
    """Every grid f1 in its state, and both edges of every state."""
    edges = (GRID_HZ[0],) + tuple(arrangement.edges) + (GRID_HZ[-1],)
    found = {(f1, state_of(arrangement, f1)) for f1 in GRID_HZ}
    for state in range(len(arrangement.states)):
        found |= {(edges[state], state), (edges[state + 1], state)}
    return sorted(found)


# ---------------------------------------------------------------------------
# trimmed figures at one point
# ---------------------------------------------------------------------------

def main_path(name, f1_hz, header_ma=RELEASE_HEADER_MA):
    """Main-path noise figure with rejection off and gain from the EMF to X;
    the SUB PMOS part follows the header current."""
    noise, emf = MAIN_PATH["tt" if name.startswith("tt") else name]
    factor = 10 ** (np.interp(f1_hz, GRID_HZ, noise) / 10)
    factor += SUB_PMOS_SHARE * factor * ((header_ma / RELEASE_HEADER_MA) ** 0.7 - 1)
    return 10 * math.log10(factor), np.interp(f1_hz, GRID_HZ, emf)


def trimmed(corner, name, f1_hz, band, header_ma=RELEASE_HEADER_MA, fitted=False):
    """Best pair within the wanted-gain window, its rejection, code margin and
    noise figure (main path from the study's table, or from the fit's own)."""
    rejection, loss = model.rejection_map(f1_hz, corner, band)
    allowed = np.where((loss <= LOSS_LIMIT_DB) & (loss >= GAIN_LIMIT_DB), rejection, -np.inf)
    h1, h2 = np.unravel_index(int(np.argmax(allowed)), allowed.shape)
    if not np.isfinite(allowed[h1, h2]):
        return None
    if fitted:
        nf_main_db, emf = corner.bands[band].main.noise_at(f1_hz)
    else:
        nf_main_db, emf = main_path(name, f1_hz, header_ma)
    source = 4 * model.BOLTZMANN * model.T0 * 50.0 * emf ** 2
    h_noise = sum(model.h_noise(f1_hz, h1, h2, corner, band).values()) / source
    factor = 10 ** (nf_main_db / 10) + h_noise
    return dict(h1=int(h1), h2=int(h2), rej_db=float(rejection[h1, h2]), loss_db=float(loss[h1, h2]),
                margin=min(h1, h2, model.CODES - 1 - h1, model.CODES - 1 - h2),
                nf_db=10 * math.log10(factor), h_share=h_noise / factor)


def study(arrangement, names):
    table = release_table()
    rows = []
    for name in names:
        corner = study_corner(model.from_table(table[name], name), arrangement)
        for f1, band in state_points(arrangement):
            header = arrangement.header_ma[band] if arrangement.header_ma else RELEASE_HEADER_MA
            rows.append((name, f1, band, trimmed(corner, name, f1, band, header)))
    return rows


def fitted_rows(names):
    """The fitted table of the present cells, every state at its own points."""
    arrangement = replace(CHOSEN, edges=model.BAND_EDGES_HZ)
    rows = []
    for name in names:
        corner = model.load(name)
        for f1, band in state_points(arrangement):
            rows.append((name, f1, band, trimmed(corner, name, f1, band, fitted=True)))
    return rows


def print_rows(rows):
    print(f"{'fit':<12} {'f1 GHz':>6} {'state':>5} {'H1/H2':>7} {'rej dB':>7} {'loss dB':>7} {'margin':>6} "
          f"{'NF dB':>6} {'H share':>7}")
    for name, f1, band, point in rows:
        if point is None:
            print(f"{name:<12} {f1 / 1e9:6.2f} {band:5d}  no pair within the wanted-gain window")
            continue
        print(f"{name:<12} {f1 / 1e9:6.2f} {band:5d} {point['h1']:3d}/{point['h2']:<3d} {point['rej_db']:7.1f} "
              f"{point['loss_db']:7.2f} {point['margin']:6d} {point['nf_db']:6.2f} {100 * point['h_share']:6.0f}%")
    found = [point for *_, point in rows if point is not None]
    missing = len(rows) - len(found)
    print(f"\nworst rejection {min(p['rej_db'] for p in found):.1f} dB, code margin "
          f"{min(p['margin'] for p in found)} LSB, noise figure {max(p['nf_db'] for p in found):.2f} dB, "
          f"{missing} points with no pair")


# ---------------------------------------------------------------------------
# search of one state's sizes
# ---------------------------------------------------------------------------
SEARCH_BOUNDS = {"h1_scale": (0.6, 2.6), "h2_scale": (0.6, 2.4), "r1": (400, 2500),
                 "c_s1": (0, 1.5e-12), "c_s2": (0, 3e-12), "c_n1": (0, 0.6e-12), "sink_scale": (0.6, 2.6)}
TARGET_REJ_DB, TARGET_MARGIN, TARGET_NF_DB = 20.0, 3, 4.5


def state_cost(values, arrangement, state, corners):
    """Shortfall from the study targets at the edges and the middle of a state."""
    design = StateDesign(**dict(zip(SEARCH_BOUNDS, values)))
    trial = replace(arrangement, states=tuple(design if index == state else old
                                              for index, old in enumerate(arrangement.states)))
    edges = (GRID_HZ[0],) + tuple(arrangement.edges) + (GRID_HZ[-1],)
    low, high = edges[state], edges[state + 1]
    cost = 0.0
    for name, base in corners.items():
        corner = study_corner(base, trial)
        for f1 in (low, math.sqrt(low * high), high):
            point = trimmed(corner, name, f1, state, arrangement.header_ma[state])
            if point is None:
                cost += 100.0
                continue
            cost += (max(0.0, TARGET_REJ_DB - point["rej_db"]) + 3 * max(0, TARGET_MARGIN - point["margin"])
                     + 8 * max(0.0, point["nf_db"] - TARGET_NF_DB))
    return cost


def search(arrangement, state, seed):
    from scipy.optimize import differential_evolution

    table = release_table()
    corners = {name: model.from_table(table[name], name) for name in CORNERS}
    start = [getattr(arrangement.states[state], key) for key in SEARCH_BOUNDS]
    result = differential_evolution(state_cost, list(SEARCH_BOUNDS.values()), args=(arrangement, state, corners),
                                    seed=seed, popsize=12, maxiter=40, tol=1e-6, polish=False, x0=start)
    print(f"state {state}: cost {result.fun:.2f} at " +
          ", ".join(f"{key} {value:.4g}" for key, value in zip(SEARCH_BOUNDS, result.x)))


def main():
    parser = argparse.ArgumentParser(description="Band-state reach of the 3f1 cancellation in the model")
    parser.add_argument("--samples", action="store_true", help="the typical corner's mismatch fits too")
    parser.add_argument("--search", type=int, metavar="STATE", help="search one state's sizes from the chosen ones")
    parser.add_argument("--release", action="store_true", help="the release's one band bit on the same main path")
    parser.add_argument("--fitted", action="store_true", help="the fitted table of the present cells")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    if args.search is not None:
        search(CHOSEN, args.search, args.seed)
        return
    names = CORNERS + (SAMPLES if args.samples else [])
    if args.fitted:
        print_rows(fitted_rows(names))
        return
    arrangement = RELEASE_ARRANGEMENT if args.release else CHOSEN
    print_rows(study(arrangement, names))


if __name__ == "__main__":
    main()
