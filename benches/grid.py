#!/usr/bin/env python3
# ==========================================================================
# grid.py   trim range and noise over the band at one corner
# ==========================================================================
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import measure, model, spice, trimsearch  # noqa: E402
from goshrx.fixture import alter_lines, fixture, frequency_label, reference_check  # noqa: E402

GRID_HZ = [round(0.4e9 + 0.1e9 * step) for step in range(17)]
OUTPUT = "grid.csv"
H_CELLS = re.compile(r"\.xcore\.xhpf[12]\.")
SUB_CELL = re.compile(r"\.xcore\.xsub\.")


def label(f1, band):
    return f"{frequency_label(f1)}_s{band}" if f1 in GRID_HZ else f"{f1 / 1e9:.2f}".replace(".", "g") + f"_s{band}"


def requests():
    """Every grid f1 in its own state, and both edges of every state."""
    found = [(f1, model.band_for(f1)) for f1 in GRID_HZ]
    edges = []
    for band in range(model.STATES):
        low, high = model.band_range(band)
        edges += [(low, band), (high, band)]
    return list(dict.fromkeys(found + edges)), edges


# ---------------------------------------------------------------------------
# noise figure at each trimmed point
# ---------------------------------------------------------------------------

def noise_deck(band, points, vdd):
    """Gain and .noise at each point's f1 and pair, in one state."""
    control = ["op"] + reference_check().strip().splitlines()
    for index, (f1, h1, h2) in enumerate(points):
        control += alter_lines(vdd, h1, h2)
        control += [f"ac lin 1 {f1:g} {f1:g}",
                    "let g_re = real(v(mix))", "let g_im = imag(v(mix))",
                    f'echo "GAIN {index} $&g_re $&g_im"',
                    f"noise v(mix) vs lin 1 {f1:g} {f1:g} 1",
                    f"print all > grid_noise_{band}_{index}.txt"]
    deck = fixture(vdd, points[0][1], points[0][2], enable=1, band=band)
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def noise_figures(band, points, env):
    """Noise figure and the shares of the H cells and the SUB in the output noise at each point."""
    name = f"grid_noise_{band}"
    text = spice.run(name, noise_deck(band, points, env["vdd"]), env=env, nodeset=True)
    gains = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "GAIN":
            gains[int(words[1])] = complex(float(words[2]), float(words[3]))
    results = []
    for index in range(len(points)):
        if index not in gains:
            raise spice.SpiceError(f"{name}: gain of point {index} missing")
        total, devices = spice.read_noise(env["dir"] / f"grid_noise_{band}_{index}.txt")
        h_cells = sum(power for device, power in devices.items() if H_CELLS.search(device))
        sub = sum(power for device, power in devices.items() if SUB_CELL.search(device))
        results.append((measure.noise_figure_db(total, abs(gains[index])), h_cells / total, sub / total))
    return results


def write_table(path, rings, noise, corner_name):
    lines = [f"# trimmed rejection (best of the model's pair and its one-LSB neighbours), wanted loss, "
             f"and noise figure from .noise at that pair, goshrx at {corner_name}",
             "f1_hz,band,h1,h2,rej_db,loss_db,nf_db,h_share,sub_share"]
    for key, ring in sorted(rings.items()):
        nf, share, sub = noise.get(key, (float("nan"),) * 3)
        lines.append(f"{key[0]:g},{key[1]},{ring['h1']},{ring['h2']},{ring['rej_db']:.6g},{ring['loss_db']:.6g},"
                     f"{nf:.6g},{share:.4g},{sub:.4g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    env = spice.environment()
    corner = trimsearch.fitted_corner(env)
    wanted, edges = requests()

    # every ring of a state in one run
    rings = dict(zip(wanted, trimsearch.ring_codes(wanted, corner, env=env, name="grid")))

    # noise figure at the ring's pair of every grid point
    noise = {}
    grid = [(f1, model.band_for(f1)) for f1 in GRID_HZ]
    for band in range(model.STATES):
        keys = [key for key in grid if key[1] == band]
        points = [(f1, rings[(f1, band)]["h1"], rings[(f1, band)]["h2"]) for f1, _ in keys]
        noise.update(zip(keys, noise_figures(band, points, env)))

    write_table(env["dir"] / OUTPUT, rings, noise, env["corner"])

    figures = {}
    for key, ring in sorted(rings.items()):
        tag = label(*key)
        figures[f"rej_{tag}_db"] = ring["rej_db"]
        figures[f"loss_{tag}_db"] = ring["loss_db"]
        figures[f"h1_code_{tag}"] = ring["h1"]
        figures[f"h2_code_{tag}"] = ring["h2"]
        if key in noise:
            figures[f"nf_{tag}_db"] = noise[key][0]
    worst_noise = max(noise, key=lambda key: noise[key][0])
    figures["grid_min_db"] = min(rings[key]["rej_db"] for key in grid)
    figures["edge_min_db"] = min(rings[key]["rej_db"] for key in edges)
    figures["code_margin_lsb"] = min(trimsearch.code_margin(ring["h1"], ring["h2"]) for ring in rings.values())
    figures["loss_max_db"] = max(ring["loss_db"] for ring in rings.values())
    figures["loss_min_db"] = min(ring["loss_db"] for ring in rings.values())
    figures["nf_max_db"] = noise[worst_noise][0]
    figures["nf_worst_f1_ghz"] = worst_noise[0] / 1e9
    figures["nf_worst_h_share_pct"] = 100 * noise[worst_noise][1]
    figures["nf_worst_sub_share_pct"] = 100 * noise[worst_noise][2]
    figures["h1_headroom_v"] = min(ring["headroom_v"] for ring in rings.values())

    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as exc:
        print(f"grid: {exc}", file=sys.stderr)
        sys.exit(1)
