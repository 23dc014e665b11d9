#!/usr/bin/env python3
# ==========================================================================
# curves.py   datasheet curves at one corner
# ==========================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from goshrx import measure, model, spice, trimsearch  # noqa: E402
from goshrx.fixture import fixture, frequency_label, reference_check  # noqa: E402

WANTED = [(f1, model.band_for(f1)) for f1 in (0.5e9, 1.0e9, 1.6e9)]
OUTPUT = "curves.csv"
NOISE_OUTPUT = "curves_nf.csv"
SUPPLY_OUTPUT = "curves_supply.csv"
CODES_OUTPUT = "curves_codes.csv"

GAIN_SWEEP = "lin 296 0.1e9 6e9"
NOISE_SWEEP = "lin 33 0.4e9 2e9"
SUPPLY_SWEEP = "dec 50 1e6 6e9"
SAVED = "mix out port vdd xdut.xcore.ibn_lna xdut.xcore.ibp_lna"


def state_deck(name, vdd, h1, h2, enable, band):
    deck = fixture(vdd, h1, h2, enable=enable, band=band, supply_source=f"dc {vdd:g} ac 0")
    control = ["op"] + reference_check().strip().splitlines()

    # noise, with the gain from the source EMF on the same grid
    control += [f"ac {NOISE_SWEEP}",
                "let emf_gain = v(mix)",
                f"wrdata {name}_emf.txt emf_gain",
                f"noise v(mix) vs {NOISE_SWEEP}",
                "setplot previous",
                f"wrdata {name}_noise.txt onoise_spectrum"]

    # A save list stops .noise ("no data saved"), so it is set only after the noise run.
    control += [f"save {SAVED}"]

    # gain and S11 from the port
    control += [f"ac {GAIN_SWEEP}",
                "let gain = v(mix) / 0.5",
                "let s11 = 2 * v(port) - 1",
                f"wrdata {name}.txt gain s11"]

    # supply to the mixer port and to OUT, with the port source silent
    control += ["alter @vs[acmag] = 0",
                "alter @vsup[acmag] = 1",
                f"ac {SUPPLY_SWEEP}",
                "let supply = v(mix) / v(vdd)",
                "let supply_out = v(out) / v(vdd)",
                f"wrdata {name}_supply.txt supply supply_out"]
    return deck + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def run_state(name, env, h1, h2, enable, band):
    spice.run(name, state_deck(name, env["vdd"], h1, h2, enable, band), env=env)
    folder = env["dir"]
    freqs, values = spice.read_wrdata(folder / f"{name}.txt", 2)
    noise_freqs, emf = spice.read_wrdata(folder / f"{name}_emf.txt", 1)
    density_freqs, density = spice.read_wrdata(folder / f"{name}_noise.txt", 1)
    if density_freqs.shape != noise_freqs.shape or not np.allclose(density_freqs, noise_freqs):
        raise spice.SpiceError(f"{name}: noise and gain on different grids")
    nf = [measure.noise_figure_db(abs(v) ** 2, abs(g)) for v, g in zip(density[:, 0], emf[:, 0])]
    supply_freqs, supply = spice.read_wrdata(folder / f"{name}_supply.txt", 2)
    return dict(freqs=freqs, gain=values[:, 0], s11=values[:, 1], noise_freqs=noise_freqs, nf=np.array(nf),
                supply_freqs=supply_freqs, supply=supply[:, 0], supply_out=supply[:, 1])


def db(values):
    return 20 * np.log10(np.abs(values))


def write(path, title, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, delimiter=",", header=f"# {title}\n" + ",".join(names), comments="", fmt="%.6g")


def main():
    env = spice.environment()
    corner = trimsearch.fitted_corner(env)
    rings = trimsearch.ring_codes(WANTED, corner, env=env, name="curves_ring")

    # rejection off in the lowest and highest band states, whose SUB header
    # currents differ most, then each trimmed pair
    states = {"off": run_state("curves_off", env, 0, 0, 0, 0),
              "off_high": run_state("curves_off_high", env, 0, 0, 0, model.STATES - 1)}
    for (f1, band), ring in zip(WANTED, rings):
        label = frequency_label(f1)
        states[label] = run_state(f"curves_{label}", env, ring["h1"], ring["h2"], 1, band)
        print(f"code_h1_{label} = {ring['h1']}")
        print(f"code_h2_{label} = {ring['h2']}")
        state = states[label]
        print(f"nf_on_{label}_db = {np.interp(f1, state['noise_freqs'], state['nf']):.3f}")

    where = f"goshrx at {env['corner']}"
    gain = {"freq_hz": states["off"]["freqs"]}
    noise = {"freq_hz": states["off"]["noise_freqs"]}
    supply = {"freq_hz": states["off"]["supply_freqs"]}
    for label, state in states.items():
        gain[f"gain_{label}_db"] = db(state["gain"])
        gain[f"s11_{label}_db"] = db(state["s11"])
        noise[f"nf_{label}_db"] = state["nf"]
        supply[f"supply_{label}_db"] = db(state["supply"])
        supply[f"supply_out_{label}_db"] = db(state["supply_out"])
    write(env["dir"] / OUTPUT, f"gain into the mixer port from the available input voltage, and S11, {where}", gain)
    write(env["dir"] / NOISE_OUTPUT, f"noise figure from .noise, 50 ohm source at 290 K, {where}", noise)
    write(env["dir"] / SUPPLY_OUTPUT, f"supply gain from the VDD pin, v(mix) / v(vdd) and v(out) / v(vdd), {where}", supply)

    codes = ["state,f1_hz,band,h1,h2,rej_db,loss_db"]
    for (f1, band), ring in zip(WANTED, rings):
        codes.append(f"{frequency_label(f1)},{f1:g},{band},{ring['h1']},{ring['h2']},{ring['rej_db']:.6g},{ring['loss_db']:.6g}")
    (env["dir"] / CODES_OUTPUT).write_text(f"# trimmed pairs, {where}\n" + "\n".join(codes) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, measure.MeasureError, ValueError) as exc:
        print(f"curves: {exc}", file=sys.stderr)
        sys.exit(1)
