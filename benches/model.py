#!/usr/bin/env python3
# ==========================================================================
# model.py   model fit and H-path agreement at one corner
# ==========================================================================
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import modelfit, spice  # noqa: E402

PARAMETER_FILE = "parameters.json"


def main():
    env = spice.environment()
    fit_pairs = {band: modelfit.fit_pairs(band) for band in modelfit.STATES}
    check_pairs = modelfit.agreement_pairs()

    # fit from device values and the H path in place at the fit codes
    table, h_data = modelfit.fit_corner(env, check_pairs, noise=True)
    (env["dir"] / PARAMETER_FILE).write_text(json.dumps(table, indent=1, default=float))

    # agreement with the H path in place at codes the fit never saw
    corner = modelfit.corner_model(table, env["corner"])
    rows = modelfit.errors(corner, h_data, modelfit.points(check_pairs))
    worst = max(rows, key=lambda row: abs(row["err_db"]))
    fit_rows = modelfit.errors(corner, h_data, modelfit.points(fit_pairs))

    for row in rows:
        print(f"point band {row['band']} h1 {row['h1']:2d} h2 {row['h2']:2d} at {row['freq'] / 1e9:.1f} GHz: "
              f"{row['err_db']:+.2f} dB {row['err_deg']:+.1f} deg")
    figures = {
        "hp_err_db": abs(worst["err_db"]),
        "hp_err_deg": max(abs(row["err_deg"]) for row in rows),
        "hp_err_h1_code": worst["h1"],
        "hp_err_h2_code": worst["h2"],
        "hp_err_f1_ghz": worst["freq"] / 3e9,
        "hp_fit_err_db": max(abs(row["err_db"]) for row in fit_rows),
    }
    steps = modelfit.array_steps(env)
    figures.update({"c1_step_err_lsb": steps["c1"], "c2_step_err_lsb": steps["c2"],
                    "step_err_lsb": max(steps.values())})
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError, KeyError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
