#!/usr/bin/env python3
# ==========================================================================
# gmid.py   gm/ID tables for sg13_lv MOS from ngspice
# ==========================================================================
"""Sweep sg13_lv NMOS and PMOS in ngspice and write gm/ID tables.

Each table row holds one bias point of a 10 um wide device (5 fingers):
length, Vgs, drain current density, gm/ID, fT, gm/gds and Vth, at
|Vds| = 0.6 V.  One CSV is written per corner and device under build/gmid/.
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

CORNERS = {
    "tt": ("mos_tt", 27),
    "slow_cold": ("mos_ss", -20),
    "fast_hot": ("mos_ff", 85),
}
LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
WIDTH_UM = 10.0
FINGERS = 5
VDS = 0.6
COLUMNS = ["l_um", "vgs", "id_per_um", "gm_id", "ft_ghz", "gm_gds", "vth"]

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
"""


def deck(device, lib, temp, length_um, outfile):
    sign = 1 if device == "nmos" else -1
    inst = "n.xm.nsg13_lv_" + device
    params = ["ids", "gm", "gds", "cgg", "vth"]
    saves = " ".join(f"@{inst}[{p}]" for p in params)
    return f"""gmid sweep {device} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib {lib}
.temp {temp}
Vd d 0 {sign * VDS}
Vg g 0 0
XM d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng={FINGERS}
.control
save {saves}
dc Vg 0 {sign * 1.2} {sign * 0.01}
wrdata {outfile} {saves}
.endc
.end
"""


def sweep(device, corner, workdir):
    lib, temp = CORNERS[corner]
    rows = []
    for length in LENGTHS_UM:
        out = workdir / f"{device}_{corner}_{length}.dat"
        spfile = workdir / f"{device}_{corner}_{length}.sp"
        spfile.write_text(deck(device, lib, temp, length, out.name))
        run = subprocess.run(["ngspice", "-b", spfile.name], cwd=workdir,
                             capture_output=True, text=True, timeout=300)
        if run.returncode != 0 or not out.exists():
            sys.exit(f"gmid: ngspice failed for {spfile.name}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")

        # wrdata writes a sweep column before every vector
        data = np.loadtxt(out)
        vgs = np.abs(data[:, 0])
        ids, gm, gds, cgg, vth = (np.abs(data[:, 2 * k + 1]) for k in range(5))
        keep = ids > 1e-9 * WIDTH_UM
        for v, i, g, o, c, t in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep], vth[keep]):
            rows.append([length, v, i / WIDTH_UM, g / i, g / (2 * np.pi * c) / 1e9, g / o, t])
    return rows


def plot(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 3, figsize=(12, 3.6))
    for device, style in (("nmos", "-"), ("pmos", "--")):
        rows = np.array(tables[(device, "tt")])
        for length in (0.13, 0.5, 2.0):
            sel = rows[rows[:, 0] == length]
            label = f"{device} L={length}u"
            axes[0].semilogy(sel[:, 3], sel[:, 2] * 1e6, style, label=label)
            axes[1].semilogy(sel[:, 3], sel[:, 4], style, label=label)
            axes[2].plot(sel[:, 3], sel[:, 5], style, label=label)
    titles = ("current density (uA/um)", "fT (GHz)", "gm/gds")
    for ax, title in zip(axes, titles):
        ax.set_xlabel("gm/ID (1/V)")
        ax.set_title(title)
        ax.set_xlim(3, 25)
        ax.grid(True, which="both", alpha=0.3)
    axes[2].set_ylim(0, 80)
    axes[0].legend(fontsize=7)
    fig.suptitle("sg13_lv at tt, 27 C, |Vds| = 0.6 V")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--png", default=None)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    tables = {}
    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        (work / ".spiceinit").write_text(SPICEINIT)
        for corner in CORNERS:
            for device in ("nmos", "pmos"):
                rows = sweep(device, corner, work)
                tables[(device, corner)] = rows
                with open(out / f"{device}_{corner}.csv", "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(COLUMNS)
                    writer.writerows([f"{x:.5g}" for x in row] for row in rows)
    if args.png:
        plot(tables, args.png)
    print(f"gmid: {len(tables)} tables in {out}")


if __name__ == "__main__":
    main()
