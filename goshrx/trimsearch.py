# ==========================================================================
# trimsearch.py   transistor-level code search around the model choice
# ==========================================================================
import math

import numpy as np

from goshrx import measure, model, modelfit, spice
from goshrx.fixture import alter_lines, fixture, frequency_label, reference_check

MAX_EVALUATIONS = 40
MAX_ROUNDS = 12
LOSS_PENALTY_DB = 100.0
S1_NODE = "xdut.xcore.xhpf1.s1"
N1_NODE = "xdut.xcore.n1"

# every f1 of 0.4 to 2.0 GHz on the 0.1 GHz grid, the band-state edges, and
# each one's 3f1, on one 0.02 GHz grid
SWEEP = (281, 0.4e9, 6.0e9)


def fitted_corner(env, with_table=False):
    """Model of the run's corner and mismatch sample, fitted from its own block
    and in-place runs (and its parameter table, when asked for)."""
    table, _ = modelfit.fit_corner(env)
    corner = modelfit.corner_model(table, env["corner"])
    return (corner, table) if with_table else corner


def neighbours(code):
    h1, h2 = code
    return [(h1 + a, h2 + b) for a in (-1, 0, 1) for b in (-1, 0, 1)
            if 0 <= h1 + a < model.CODES and 0 <= h2 + b < model.CODES]


def code_margin(h1, h2):
    """Distance in LSB of a code pair from the nearer end stop of either array."""
    return min(h1, h2, model.CODES - 1 - h1, model.CODES - 1 - h2)


# ---------------------------------------------------------------------------
# code sweep: one run per band, every pair over the whole grid
# ---------------------------------------------------------------------------

def sweep_deck(name, band, codes, vdd):
    """Gain into mix over the grid with rejection off, then at each code pair."""
    first = codes[0]
    count, start, stop = SWEEP
    control = ["op"]
    control += reference_check().strip().splitlines()
    # H1's source-drain voltage from its terminals, which an extracted netlist keeps
    control += [f"let h1_vsd = v({S1_NODE}) - v({N1_NODE})",
                'echo "HEADROOM $&h1_vsd"']

    # rejection off
    control += ["alter vhr_en dc = 0",
                f"ac lin {count} {start:g} {stop:g}",
                "let mixv = v(mix)",
                f"wrdata {name}_off.txt mixv",
                f"alter vhr_en dc = {vdd:g}"]

    # each code pair
    for index, (h1, h2) in enumerate(codes):
        control += alter_lines(vdd, h1, h2)
        control += [f"ac lin {count} {start:g} {stop:g}",
                    "let mixv = v(mix)",
                    f"wrdata {name}_{index}.txt mixv"]
    deck = fixture(vdd, first[0], first[1], enable=1, band=band)
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_headroom(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "HEADROOM":
            return float(words[1])
    raise spice.SpiceError("code sweep: H1 operating point missing")


def run_pairs(name, band, codes, env):
    """One ngspice run: the grid, the rejection-off gain and the gain at each pair, and H1's source-drain voltage."""
    text = spice.run(name, sweep_deck(name, band, codes, env["vdd"]), env=env, nodeset=True)
    vsd = parse_headroom(text)
    freqs, values = spice.read_wrdata(env["dir"] / f"{name}_off.txt", 1)
    off = values[:, 0]
    gains = {}
    for index, code in enumerate(codes):
        pair_freqs, values = spice.read_wrdata(env["dir"] / f"{name}_{index}.txt", 1)
        if pair_freqs.shape != freqs.shape or not np.allclose(pair_freqs, freqs):
            raise spice.SpiceError(f"code sweep: pair {code} on another grid")
        gains[tuple(code)] = values[:, 0]
    return freqs, off, gains, vsd


def evaluate(freqs, off, gains, f1_hz):
    """Rejection and wanted loss of each pair at f1."""
    results = {}
    off_f1 = measure.at_frequency(freqs, off, f1_hz)
    for code, values in gains.items():
        gain_f1 = measure.at_frequency(freqs, values, f1_hz)
        gain_3f1 = measure.at_frequency(freqs, values, 3 * f1_hz)
        results[code] = dict(h1=code[0], h2=code[1], rej_db=measure.rejection_db(gain_f1, gain_3f1),
                             loss_db=measure.db20(off_f1) - measure.db20(gain_f1))
    return results


def score(result):
    """Rejection for pairs within the wanted-gain window, else a rank that
    falls with the distance outside it.  A pair that adds more than the
    window's gain passes the H path on to the wanted signal and is no trim."""
    if not math.isfinite(result["rej_db"]):
        return -math.inf
    excess = max(result["loss_db"] - model.LOSS_LIMIT_DB, -model.GAIN_LIMIT_DB - result["loss_db"])
    if excess > 0:
        return -LOSS_PENALTY_DB - 10 * excess
    return result["rej_db"]


def margin_of(vsd, band, corner):
    """H1's saturation margin: its source-drain voltage in the run less the
    saturation voltage that the corner's block run read (none: the bare
    source-drain voltage)."""
    vdsat = corner.h1_vdsat.get(band, 0.0) if corner is not None else 0.0
    return vsd - vdsat


def simulate(name, f1_hz, band, codes, env, corner=None):
    """Rejection and wanted loss of each code pair at f1, from one ngspice run."""
    freqs, off, gains, vsd = run_pairs(name, band, list(codes), env)
    return evaluate(freqs, off, gains, f1_hz), margin_of(vsd, band, corner)


# ---------------------------------------------------------------------------
# ring: the model's pair and its one-LSB neighbours
# ---------------------------------------------------------------------------

def ring_codes(requests, corner, env=None, name="ring"):
    """Rings of several (f1, band), with the pairs of each band in one run.

    Pairs within the wanted-gain window rank by rejection.  Where none is
    within it, the pair nearest the window is taken, and its rejection and
    loss are still returned.  results holds every pair of the ring.
    """
    env = env or spice.environment()
    choices = [model.best_code(f1, corner, band) for f1, band in requests]
    rings = []
    for band in sorted({band for _, band in requests}):
        indices = [index for index, (_, b) in enumerate(requests) if b == band]
        codes = list(dict.fromkeys(code for index in indices
                                   for code in neighbours((choices[index]["h1"], choices[index]["h2"]))))
        freqs, off, gains, vsd = run_pairs(f"{name}_b{band}", band, codes, env)
        margin = margin_of(vsd, band, corner)
        for index in indices:
            f1 = requests[index][0]
            start = (choices[index]["h1"], choices[index]["h2"])
            results = evaluate(freqs, off, {code: gains[code] for code in neighbours(start)}, f1)
            best = max(results, key=lambda code: score(results[code]))
            chosen = results[best]
            rings.append((index, dict(f1=f1, h1=chosen["h1"], h2=chosen["h2"], band=band, rej_db=chosen["rej_db"],
                                      loss_db=chosen["loss_db"], start=start, model_rej_db=choices[index]["rej_db"],
                                      model_loss_db=choices[index]["loss_db"], evaluations=len(results),
                                      headroom_v=margin, results=results)))
    return [ring for _, ring in sorted(rings, key=lambda item: item[0])]


def ring_code(f1_hz, band, corner, env=None):
    """Best of the model's pair and its one-LSB neighbours, at transistor level."""
    name = f"ring_{frequency_label(f1_hz)}"
    return ring_codes([(f1_hz, band)], corner, env=env, name=name)[0]


# ---------------------------------------------------------------------------
# hill climb
# ---------------------------------------------------------------------------

def best_code(f1_hz, band, env=None, start=None, corner=None, known=None):
    """Best code pair at the corner by a 3 x 3 hill climb from the model's choice.

    Every round simulates the unvisited neighbours of the current pair in
    one ngspice run and moves to the best of them, until none improves or
    the evaluation count runs out.  known holds pairs already simulated at
    this f1 in the same corner and sample (a ring), which are not run again.
    """
    env = env or spice.environment()
    corner = corner or fitted_corner(env)
    if start is None:
        choice = model.best_code(f1_hz, corner, band)
        start = (choice["h1"], choice["h2"])
    results = dict(known or {})
    headroom = []
    current = tuple(start)
    name = f"climb_{frequency_label(f1_hz)}_b{band}"
    for step in range(MAX_ROUNDS):
        wanted = [code for code in neighbours(current) if code not in results]
        wanted = wanted[:max(0, MAX_EVALUATIONS - len(results))]
        if wanted:
            found, margin = simulate(f"{name}_{step}", f1_hz, band, wanted, env, corner)
            headroom.append(margin)
            results.update(found)
        known_here = [code for code in neighbours(current) if code in results]
        best = max(known_here, key=lambda code: score(results[code]))
        if score(results[best]) <= score(results[current]):
            break
        current = best
    chosen = results[current]
    return dict(h1=chosen["h1"], h2=chosen["h2"], band=band, rej_db=chosen["rej_db"], loss_db=chosen["loss_db"],
                start=tuple(start), evaluations=len(results), headroom_v=min(headroom, default=math.inf))
