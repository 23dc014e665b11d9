#!/usr/bin/env python3
# ==========================================================================
# merge_fingers.py   parallel fingers of an extracted netlist merged
# ==========================================================================
"""Merge the parallel fingers of a flat extracted netlist into one device each.

Magic writes every finger of a drawn transistor as its own instance: the
LNA's 7000 um header alone is 700 of them, and ngspice spends its time on
PSP evaluations, not on the circuit.  Fingers that share gate, bulk, the
same two channel nets and the same sizes and diffusion areas are parallel
and identical, so they are written as one instance with m = their count.
A finger drawn the other way round (drain and source exchanged, with its
areas exchanged too) is the same device.  Capacitors, resistors and the
kit's other devices pass through unchanged, so the wiring capacitance
is all kept.  The kit's mismatch models scale their sigma by 1/sqrt(m),
as they would over the separate fingers.

    python3 tools/merge_fingers.py build/extracted/goshrx_lna.spice \
        build/extracted/goshrx_lna.merged.spice
"""
import collections
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    """Join SPICE continuation lines ('+') onto the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def parse_mos(line):
    """(name, d, g, s, b, model, {param: value}) of a MOS line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or words[5] not in MOS:
        return None
    params = dict(w.split("=", 1) for w in words[6:])
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def key_of(d, g, s, b, model, params):
    """Orientation-free key: the lower-named channel net is written first."""
    if d > s:
        d, s = s, d
        params = {SWAP.get(k, k): v for k, v in params.items()}
    if "m" in params:                      # already multiplied: keep apart
        return None
    return (d, g, s, b, model, tuple(sorted(params.items())))


def merge(text):
    out, groups, order = [], collections.OrderedDict(), []
    for line in logical_lines(text):
        mos = parse_mos(line)
        key = key_of(*mos[1:]) if mos else None
        if key is None:
            out.append(line)
            if line.lower().startswith(".subckt"):
                order.append(len(out))     # merged devices follow the header
            continue
        groups.setdefault(key, 0)
        groups[key] += 1
    if len(order) != 1:
        sys.exit("merge_fingers: expected one .subckt in a flat netlist")
    merged = []
    for i, ((d, g, s, b, model, params), count) in enumerate(groups.items()):
        words = " ".join(f"{k}={v}" for k, v in params)
        merged.append(f"XM{i} {d} {g} {s} {b} {model} {words} m={count}")
    at = order[0]
    note = ["* parallel fingers merged by tools/merge_fingers.py (generated)"]
    return "\n".join(out[:at] + note + merged + out[at:]) + "\n", groups


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        text = f.read()
    result, groups = merge(text)
    fingers = sum(groups.values())
    if fingers == 0:
        sys.exit(f"merge_fingers: no transistor found in {argv[1]}")
    with open(argv[2], "w") as f:
        f.write(result)
    print(f"merge_fingers: {fingers} fingers into {len(groups)} devices -> {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
