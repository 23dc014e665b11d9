#!/usr/bin/env python3
# ==========================================================================
# reach.py   model reach of the 3f1 cancellation
# ==========================================================================
import argparse
import math
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import model  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
WANTED_HZ = [0.5e9, 1.0e9, 1.6e9]
GRID_HZ = [0.4e9 + 0.1e9 * step for step in range(17)]
NOISE_HZ = 0.8e9
NOISE_BAND = 0


def scaled(corner, g_sub_scale):
    """The corner with the SUB transconductance scaled, for the SUB sizing study."""
    bands = {}
    for band, values in corner.bands.items():
        main = replace(values.main, g_sub=tuple(g * g_sub_scale for g in values.main.g_sub))
        bands[band] = replace(values, main=main)
    return replace(corner, bands=bands)


def h_noise_db(f_hz, choice, corner):
    """H-path noise at X over the source's own noise at X, in dB."""
    band = choice["band"]
    main = corner.bands[band].main
    source = 4 * model.BOLTZMANN * model.T0 * 50.0 * main.a_emf ** 2
    total = sum(model.h_noise(f_hz, choice["h1"], choice["h2"], corner, band).values())
    return 10 * math.log10(total / source)


def main():
    parser = argparse.ArgumentParser(description="Model reach of the 3f1 cancellation")
    parser.add_argument("--g-sub-scale", type=float, default=1.0, help="scale of the SUB transconductance")
    args = parser.parse_args()

    print(f"{'corner':<10} {'f1 GHz':>6} {'band':>4} {'h1':>3} {'h2':>3} {'rej dB':>7} {'loss dB':>7} "
          f"{'step1':>6} {'step2':>6} {'Hnoise dB':>9}")
    worst = math.inf
    for name in CORNERS:
        corner = scaled(model.load(name), args.g_sub_scale)
        for f1 in WANTED_HZ:
            choice = model.best_code(f1, corner)
            step1, step2 = model.step_ratios(corner, choice["band"], choice["h1"], choice["h2"])
            worst = min(worst, choice["rej_db"])
            print(f"{name:<10} {f1 / 1e9:6.1f} {choice['band']:4d} {choice['h1']:3d} {choice['h2']:3d} "
                  f"{choice['rej_db']:7.1f} {choice['loss_db']:7.2f} {step1:6.3f} {step2:6.3f} "
                  f"{h_noise_db(f1, choice, corner):9.1f}")

    print()
    print(f"{'corner':<10} {'grid min dB':>11} {'at GHz':>6} {'margin LSB':>10} {'at GHz':>6}  codes H1/H2 over 0.4 to 2.0 GHz")
    for name in CORNERS:
        corner = scaled(model.load(name), args.g_sub_scale)
        choices = [model.best_code(f1, corner) for f1 in GRID_HZ]
        margins = [min(c["h1"], c["h2"], model.CODES - 1 - c["h1"], model.CODES - 1 - c["h2"]) for c in choices]
        low = min(range(len(GRID_HZ)), key=lambda index: choices[index]["rej_db"])
        tight = min(range(len(GRID_HZ)), key=lambda index: margins[index])
        codes = " ".join(f"{c['h1']}/{c['h2']}" for c in choices)
        print(f"{name:<10} {choices[low]['rej_db']:11.1f} {GRID_HZ[low] / 1e9:6.1f} {margins[tight]:10d} "
              f"{GRID_HZ[tight] / 1e9:6.1f}  {codes}")

    print()
    print(f"{'corner':<10} {'NF dB':>6}  H-path sources at 0.8 GHz, % of the source noise at X")
    for name in CORNERS:
        corner = scaled(model.load(name), args.g_sub_scale)
        choice = model.best_code(NOISE_HZ, corner, NOISE_BAND)
        nf = model.noise_figure_db(NOISE_HZ, choice["h1"], choice["h2"], corner, NOISE_BAND)
        source = 4 * model.BOLTZMANN * model.T0 * 50.0 * corner.bands[NOISE_BAND].main.a_emf ** 2
        parts = model.h_noise(NOISE_HZ, choice["h1"], choice["h2"], corner, NOISE_BAND)
        listed = "  ".join(f"{key} {100 * value / source:.1f}" for key, value in parts.items())
        print(f"{name:<10} {nf:6.2f}  {listed}")

    print()
    print(f"worst rejection {worst:.1f} dB")


if __name__ == "__main__":
    main()
