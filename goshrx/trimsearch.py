# ==========================================================================
# trimsearch.py   transistor-level code search around the model choice
# ==========================================================================
import math

from goshrx import measure, model, modelfit, spice
from goshrx.fixture import code_bits, fixture, reference_check

MAX_EVALUATIONS = 40
MAX_ROUNDS = 12
LOSS_PENALTY_DB = 100.0
H1_DEVICE = "n.xdut.xcore.xhpf1.xmh1.nsg13_lv_pmos"


def fitted_corner(env):
    """Model of the run's corner and mismatch sample, fitted from its own block runs."""
    table, _ = modelfit.fit_corner(env)
    return modelfit.corner_model(table, env["corner"])


def neighbours(code):
    h1, h2 = code
    return [(h1 + a, h2 + b) for a in (-1, 0, 1) for b in (-1, 0, 1)
            if 0 <= h1 + a < model.CODES and 0 <= h2 + b < model.CODES]


def code_lines(vdd, h1, h2):
    lines = []
    for bit, value in enumerate(code_bits(h1)):
        lines.append(f"alter vh1_b{bit} dc = {vdd * value:g}")
    for bit, value in enumerate(code_bits(h2)):
        lines.append(f"alter vh2_b{bit} dc = {vdd * value:g}")
    return lines


def sweep_deck(f1_hz, band, codes, vdd):
    """One run: the gain at f1 with rejection off, then f1 and 3f1 at each code."""
    first = codes[0]
    control = ["op"]
    control += reference_check().strip().splitlines()
    control += [f"let h1_vds = @{H1_DEVICE}[vds]",
                f"let h1_vdss = @{H1_DEVICE}[vdss]",
                'echo "HEADROOM $&h1_vds $&h1_vdss"']

    # rejection off
    control += ["alter vhr_en dc = 0",
                f"ac lin 1 {f1_hz:g} {f1_hz:g}",
                "let off_re = real(v(mix))",
                "let off_im = imag(v(mix))",
                'echo "OFF $&off_re $&off_im"',
                f"alter vhr_en dc = {vdd:g}"]

    # each code pair
    for h1, h2 in codes:
        control += code_lines(vdd, h1, h2)
        control += [f"ac lin 3 {f1_hz:g} {3 * f1_hz:g}",
                    "let mixv = v(mix)",
                    "let f1_re = real(mixv[0])",
                    "let f1_im = imag(mixv[0])",
                    "let f3_re = real(mixv[2])",
                    "let f3_im = imag(mixv[2])",
                    f'echo "CODE {h1} {h2} $&f1_re $&f1_im $&f3_re $&f3_im"']
    deck = fixture(vdd, first[0], first[1], enable=1, band=band)
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def parse_sweep(text):
    off, points, headroom = None, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "OFF":
            off = complex(float(words[1]), float(words[2]))
        elif words[0] == "CODE":
            values = [float(word) for word in words[3:7]]
            points[(int(words[1]), int(words[2]))] = (complex(values[0], values[1]), complex(values[2], values[3]))
        elif words[0] == "HEADROOM":
            headroom = float(words[1]) - float(words[2])
    if off is None or headroom is None:
        raise spice.SpiceError("code sweep: rejection-off gain or H1 operating point missing")
    return off, points, headroom


def score(result):
    """Rejection for pairs within the loss limit, else a rank that falls with the excess loss."""
    if not math.isfinite(result["rej_db"]):
        return -math.inf
    excess = result["loss_db"] - model.LOSS_LIMIT_DB
    if excess > 0:
        return -LOSS_PENALTY_DB - 10 * excess
    return result["rej_db"]


def simulate(name, f1_hz, band, codes, env):
    """Rejection and wanted loss of each code pair, from one ngspice run."""
    text = spice.run(name, sweep_deck(f1_hz, band, codes, env["vdd"]), env=env)
    off, points, margin = parse_sweep(text)
    missing = [code for code in codes if code not in points]
    if missing:
        raise spice.SpiceError(f"code sweep: no result for {missing}")
    results = {}
    for code, (gain_f1, gain_3f1) in points.items():
        results[code] = dict(h1=code[0], h2=code[1],
                             rej_db=measure.rejection_db(gain_f1, gain_3f1),
                             loss_db=measure.db20(off) - measure.db20(gain_f1))
    return results, margin


def ring_code(f1_hz, band, corner, env=None):
    """Best of the model's pair and its one-LSB neighbours, at transistor level."""
    env = env or spice.environment()
    choice = model.best_code(f1_hz, corner, band)
    start = (choice["h1"], choice["h2"])
    name = f"ring_{f1_hz / 1e9:.1f}g_{band}".replace(".", "g", 1)
    results, margin = simulate(name, f1_hz, band, neighbours(start), env)
    best = max(results, key=lambda code: score(results[code]))
    chosen = results[best]
    return dict(h1=chosen["h1"], h2=chosen["h2"], band=band, rej_db=chosen["rej_db"], loss_db=chosen["loss_db"],
                start=start, evaluations=len(results), headroom_v=margin)


def best_code(f1_hz, band, env=None, start=None, corner=None):
    """Best code pair at the corner by a 3 x 3 hill climb from the model's choice.

    Every round simulates the unvisited neighbours of the current pair in
    one ngspice run and moves to the best of them, until none improves or
    the evaluation count runs out.
    """
    env = env or spice.environment()
    if start is None:
        choice = model.best_code(f1_hz, corner or fitted_corner(env), band)
        start = (choice["h1"], choice["h2"])
    results = {}
    headroom = []
    current = tuple(start)
    name = f"trim_{f1_hz / 1e9:.1f}_b{band}".replace(".", "g")
    for step in range(MAX_ROUNDS):
        wanted = [code for code in neighbours(current) if code not in results]
        wanted = wanted[:max(0, MAX_EVALUATIONS - len(results))]
        if wanted:
            found, margin = simulate(f"{name}_{step}", f1_hz, band, wanted, env)
            headroom.append(margin)
            results.update(found)
        known = [code for code in neighbours(current) if code in results]
        best = max(known, key=lambda code: score(results[code]))
        if score(results[best]) <= score(results[current]):
            break
        current = best
    chosen = results[current]
    return dict(h1=chosen["h1"], h2=chosen["h2"], band=band, rej_db=chosen["rej_db"], loss_db=chosen["loss_db"],
                start=tuple(start), evaluations=len(results), headroom_v=min(headroom))
