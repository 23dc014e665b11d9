#!/usr/bin/env python3
# ==========================================================================
# range.py   trim range over the band at one corner
# ==========================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import measure, model, spice, trimsearch  # noqa: E402
from goshrx.fixture import frequency_label  # noqa: E402

GRID_HZ = [round(0.4e9 + 0.1e9 * step) for step in range(17)]
EDGES = [(0.4e9, 0), (2.0e9, 1)]
MARGIN_HZ = [0.4e9, 0.5e9, 1.0e9, 1.6e9, 2.0e9]
OUTPUT = "range.csv"


def label(f1, band):
    return f"{frequency_label(f1)}_b{band}"


def write_table(path, rings, corner_name):
    lines = [f"# trimmed rejection, best of the model's pair and its one-LSB neighbours, goshrx at {corner_name}",
             "f1_hz,band,h1,h2,rej_db,loss_db"]
    for (f1, band), ring in sorted(rings.items()):
        lines.append(f"{f1:g},{band},{ring['h1']},{ring['h2']},{ring['rej_db']:.6g},{ring['loss_db']:.6g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Trimmed rejection and codes over the band")
    parser.add_argument("--grid", action="store_true", help="every f1 of 0.4 to 2.0 GHz in 0.1 GHz steps")
    args = parser.parse_args()

    env = spice.environment()
    corner = trimsearch.fitted_corner(env)
    thresholds = [(model.BAND_SPLIT_HZ, 0), (model.BAND_SPLIT_HZ, 1)]
    if args.grid:
        requests = [(f1, model.band_for(f1)) for f1 in GRID_HZ] + thresholds
    else:
        requests = EDGES + thresholds + [(f1, model.band_for(f1)) for f1 in MARGIN_HZ]
    requests = list(dict.fromkeys(requests))

    # every ring of a band in one run
    rings = dict(zip(requests, trimsearch.ring_codes(requests, corner, env=env, name="range")))

    write_table(env["dir"] / OUTPUT, rings, env["corner"])

    figures = {}
    for (f1, band), ring in sorted(rings.items()):
        tag = label(f1, band)
        figures[f"rej_{tag}_db"] = ring["rej_db"]
        figures[f"loss_{tag}_db"] = ring["loss_db"]
        figures[f"h1_code_{tag}"] = ring["h1"]
        figures[f"h2_code_{tag}"] = ring["h2"]
    if args.grid:
        figures["grid_min_db"] = min(ring["rej_db"] for ring in rings.values())
    else:
        figures["edge_min_db"] = min(rings[request]["rej_db"] for request in EDGES + thresholds)
        figures["code_margin_lsb"] = min(trimsearch.code_margin(rings[(f1, model.band_for(f1))]["h1"],
                                                                rings[(f1, model.band_for(f1))]["h2"])
                                         for f1 in MARGIN_HZ)
    figures["loss_max_db"] = max(ring["loss_db"] for ring in rings.values())
    figures["h1_headroom_v"] = min(ring["headroom_v"] for ring in rings.values())

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as exc:
        print(f"range: {exc}", file=sys.stderr)
        sys.exit(1)
