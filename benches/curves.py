#!/usr/bin/env python3
# ==========================================================================
# curves.py   gain and S11 curves for the datasheet
# ==========================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import measure, spice, trimsearch  # noqa: E402
from goshrx.fixture import fixture, reference_check  # noqa: E402

WANTED = [(0.5e9, 0), (1.0e9, 1), (1.6e9, 1)]
OUTPUT = "curves.csv"


def sweep(name, env, h1, h2, enable, band):
    deck = fixture(env["vdd"], h1, h2, enable=enable, band=band)
    control = ["op"] + reference_check().strip().splitlines()
    control += ["ac dec 100 0.1e9 6e9",
                "let gain = v(mix) / 0.5",
                "let s11 = 2 * v(port) - 1",
                f"wrdata {name}.txt gain s11"]
    spice.run(name, deck + "\n.control\n" + "\n".join(control) + "\n.endc\n", env=env)
    freqs, values = spice.read_wrdata(env["dir"] / f"{name}.txt", 2)
    return freqs, values[:, 0], values[:, 1]


def main():
    env = spice.environment()
    columns = {}
    freqs, gain, s11 = sweep("curves_off", env, 0, 0, 0, 0)
    columns["freq_hz"] = freqs
    columns["gain_off_db"] = 20 * np.log10(np.abs(gain))
    columns["s11_off_db"] = 20 * np.log10(np.abs(s11))
    corner = trimsearch.fitted_corner(env)
    for f1, band in WANTED:
        choice = trimsearch.ring_code(f1, band, corner, env=env)
        label = f"{f1 / 1e9:.1f}".replace(".", "g")
        _, gain, s11 = sweep(f"curves_{label}", env, choice["h1"], choice["h2"], 1, band)
        columns[f"gain_{label}_db"] = 20 * np.log10(np.abs(gain))
        columns[f"s11_{label}_db"] = 20 * np.log10(np.abs(s11))
        print(f"code_h1_{label} = {choice['h1']}")
        print(f"code_h2_{label} = {choice['h2']}")
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(env["dir"] / OUTPUT, table, delimiter=",", header=",".join(names), comments="", fmt="%.6g")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError) as exc:
        print(f"curves: {exc}", file=sys.stderr)
        sys.exit(1)
