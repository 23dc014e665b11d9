#!/usr/bin/env python3
# ==========================================================================
# trim.py   trimmed rejection and noise figure at one corner
# ==========================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import measure, model, modelfit, spice, trimsearch  # noqa: E402
from goshrx.fixture import fixture, reference_check  # noqa: E402

POINTS = [(label, f1, model.band_for(f1)) for label, f1 in (("0g5", 0.5e9), ("1g0", 1.0e9), ("1g6", 1.6e9))]
NOISE_HZ = 0.8e9
NOISE_BAND = model.band_for(NOISE_HZ)
NOISE_FILE = "trim_noise.txt"

# noise groups of goshrx_hpf1, by the nets each device touches, so that
# an extracted netlist with Magic's instance names sorts the same way
HPF1_ROLES = [
    ("h1_source", {"o1", "d1", "pg1", "ibp_h1"}),
    ("n1_sink",   {"o2", "d2", "ng1", "ibn_n1"}),
]
HPF1_LOADS = [
    ("r1", {"n1"}),
    ("rz", {"nz", "vss"}),
]
R1_LEG_GATES = {"bh1", "bh3"}

# noise groups of the other blocks, by instance path below xdut.xcore
GROUPS = [
    ("h2_sink",   r"xhpf2\.x(mo1|ro1|md1|rd1|rf1|cf1)\."),
    ("h2",        r"xhpf2\."),
    ("lna",       r"xlna\."),
    ("sub",       r"xsub\."),
    ("bias",      r"xbias\."),
]
LABELS = [label for label, _ in HPF1_ROLES + HPF1_LOADS] + ["h1"] + [label for label, _ in GROUPS]


def hpf1_role(instance, cell):
    """Noise group of one goshrx_hpf1 instance, from its connections."""
    nodes, device, _, _ = cell[instance]
    for label, nets in HPF1_ROLES:
        if nets & set(nodes):
            return label
    # R1 is its base resistor and every leg that hangs from N1, with the legs' switches
    for label, nets in HPF1_LOADS:
        if device.startswith("rppd") and nets <= set(nodes) and (label != "r1" or "nz" not in nodes):
            return label
    if device == "sg13_lv_nmos" and nodes[1] in R1_LEG_GATES:
        return "r1"
    return "h1"


def group_of(name, hpf1):
    match = re.search(r"xcore\.xhpf1\.([^.]+)\.", name)
    if match:
        if match.group(1) not in hpf1:
            raise spice.SpiceError(f"trim_noise: {match.group(1)} is not an instance of goshrx_hpf1")
        return hpf1_role(match.group(1), hpf1)
    for label, pattern in GROUPS:
        if re.search(r"xcore\." + pattern, name):
            return label
    return None


def noise_deck(h1, h2, vdd):
    control = ["op"]
    control += reference_check().strip().splitlines()
    control += [f"ac lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                "let g_re = real(v(mix))",
                "let g_im = imag(v(mix))",
                'echo "GAIN $&g_re $&g_im"',
                f"noise v(mix) vs lin 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
                "setplot noise1",
                f"print all > {NOISE_FILE}"]
    deck = fixture(vdd, h1, h2, enable=1, band=NOISE_BAND)
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def noise_figure(h1, h2, env):
    text = spice.run("trim_noise", noise_deck(h1, h2, env["vdd"]), env=env)
    gain = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "GAIN":
            gain = complex(float(words[1]), float(words[2]))
    if gain is None:
        raise spice.SpiceError("trim_noise: gain output missing")
    total, devices = spice.read_noise(env["dir"] / NOISE_FILE)
    if not devices:
        raise spice.SpiceError("trim_noise: no device noise in the noise plot")

    _, hpf1 = modelfit.read_cell(env["netlist"], "goshrx_hpf1")
    shares = {label: 0.0 for label in LABELS}
    for name, power in devices.items():
        label = group_of(name, hpf1)
        if label is not None:
            shares[label] += power
    empty = [label for label, _ in HPF1_ROLES + HPF1_LOADS if shares[label] == 0.0]
    if empty:
        raise spice.SpiceError(f"trim_noise: no device noise found for {', '.join(empty)}")
    return measure.noise_figure_db(total, abs(gain)), {k: 100 * v / total for k, v in shares.items()}


def main():
    env = spice.environment()
    corner, table = trimsearch.fitted_corner(env, with_table=True)
    figures = {}
    headroom = []

    # rows: the model's pair and its one-LSB neighbours, one run per band
    rings = trimsearch.ring_codes([(f1, band) for _, f1, band in POINTS] + [(NOISE_HZ, NOISE_BAND)], corner, env=env)
    for (label, f1, band), ring in zip(POINTS, rings):
        headroom.append(ring["headroom_v"])
        figures[f"rej_{label}_db"] = ring["rej_db"]
        figures[f"loss_{label}_db"] = ring["loss_db"]
        figures[f"model_h1_{label}"] = ring["start"][0]
        figures[f"model_h2_{label}"] = ring["start"][1]
        figures[f"model_rej_{label}_db"] = ring["model_rej_db"]
        figures[f"h1_code_{label}"] = ring["h1"]
        figures[f"h2_code_{label}"] = ring["h2"]
        figures[f"code_margin_{label}_lsb"] = trimsearch.code_margin(ring["h1"], ring["h2"])

        # hill climb from the same pair, printed only, and the model's distance from its end
        climb = trimsearch.best_code(f1, band, env=env, start=ring["start"], corner=corner, known=ring["results"])
        headroom.append(climb["headroom_v"])
        figures[f"climb_rej_{label}_db"] = climb["rej_db"]
        figures[f"climb_h1_{label}"] = climb["h1"]
        figures[f"climb_h2_{label}"] = climb["h2"]
        figures[f"climb_evaluations_{label}"] = climb["evaluations"]
        figures[f"model_miss_lsb_{label}"] = max(abs(climb["h1"] - ring["start"][0]), abs(climb["h2"] - ring["start"][1]))

    # noise at the ring's pair for 0.8 GHz
    ring = rings[-1]
    nf_db, shares = noise_figure(ring["h1"], ring["h2"], env)
    figures["nf_0g8_db"] = nf_db
    figures["h1_code_0g8"] = ring["h1"]
    figures["h2_code_0g8"] = ring["h2"]
    figures["loss_0g8_db"] = ring["loss_db"]
    figures["h1_headroom_v"] = min(headroom)
    # saturation margins of the H path's sources and sinks over every band state (block run)
    for label, margin in table["margins"].items():
        figures[f"margin_{label}_v"] = margin
    figures["source_headroom_v"] = min(table["margins"][label] for label in ("src1", "snk1", "snk2"))
    for label, share in shares.items():
        figures[f"noise_{label}_pct"] = share

    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        sys.exit(1)
