#!/usr/bin/env python3
# ==========================================================================
# goshrx_core.py   gdstk drawing of goshrx_lna and goshrx_hpf1
# ==========================================================================
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

LAYER = dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), nsd=(7, 0), m1=(8, 0),
    m2=(10, 0), psd=(14, 0), via1=(19, 0), res=(24, 0), salblock=(28, 0),
    via2=(29, 0), m3=(30, 0), nwell=(31, 0), mim=(36, 0),
    via3=(49, 0), m4=(50, 0), via4=(66, 0), m5=(67, 0), extblock=(111, 0),
    topvia1=(125, 0), tm1=(126, 0), polyres=(128, 0), vmim=(129, 0),
)
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]

# cut, size, space, space in 2D arrays, lower and upper enclosure
CUT = {
    "m1": ("via1", 0.19, 0.22, 0.29, 0.05, 0.05),
    "m2": ("via2", 0.19, 0.22, 0.29, 0.05, 0.05),
    "m3": ("via3", 0.19, 0.22, 0.29, 0.05, 0.05),
    "m4": ("via4", 0.19, 0.22, 0.29, 0.05, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.42, 0.10, 0.42),
}


# ==========================================================================
# Shapes
# ==========================================================================

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))
    return (x0, y0, x1, y1)


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def cuts(cell, layer, rect, size, space, space_2d=None):
    """Centred array of square cuts inside rect."""
    x0, y0, x1, y1 = rect
    count = [max(1, int((hi - lo + space) / (size + space) + 1e-6)) for lo, hi in ((x0, x1), (y0, y1))]
    if space_2d and min(count) > 1:
        space = space_2d
        count = [max(1, int((hi - lo + space) / (size + space) + 1e-6)) for lo, hi in ((x0, x1), (y0, y1))]
    pitch = size + space
    left = snap((x0 + x1 - count[0] * pitch + space) / 2)
    bottom = snap((y0 + y1 - count[1] * pitch + space) / 2)
    for i in range(count[0]):
        for j in range(count[1]):
            box(cell, layer, left + i * pitch, bottom + j * pitch,
                left + i * pitch + size, bottom + j * pitch + size)


def stack(cell, rect, low, high):
    """Metal from low to high over rect, with every via level between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(cell, metal, *rect)
    for metal in levels[:-1]:
        cut, size, space, space_2d, enclosure_low, enclosure_high = CUT[metal]
        margin = max(enclosure_low, enclosure_high)
        cuts(cell, cut, grow(rect, -margin), size, space, space_2d)
    return rect


def label(cell, metal, rect, name):
    pin = (LAYER[metal][0], 2)
    text = (LAYER[metal][0], 25)
    cell.add(gdstk.rectangle(rect[:2], rect[2:], *pin))
    centre = ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
    cell.add(gdstk.Label(name, centre, layer=text[0], texttype=text[1]))
    cell.add(gdstk.Label(name, centre, layer=pin[0], texttype=pin[1]))


# ==========================================================================
# Devices
# ==========================================================================

def mos(cell, x, y, kind, w, l, ng, flip=False, drain_up=True, strap=None, partial=False):
    """ng vertical fingers of width w from the active's lower left corner.

    The gate bar lies below the active (above it with flip), and the source
    and drain strips are joined by two Metal2 straps of height strap over the
    active, the drain in the upper one when drain_up. With partial, each
    strip is contacted under its own strap only. Returns the terminals'
    rectangles.
    """
    pitch = l + 0.38
    width = ng * pitch + 0.30
    active = box(cell, "activ", x, y, x + width, y + w)

    # gate fingers and bar
    bar = (y - 0.55, y - 0.25) if not flip else (y + w + 0.25, y + w + 0.55)
    centres = [x + 0.34 + i * pitch + l / 2 for i in range(ng)]
    for cx in centres:
        box(cell, "poly", cx - l / 2, min(y - 0.18, bar[0]), cx + l / 2, max(y + w + 0.18, bar[1]))
        box(cell, "cont", cx - 0.08, bar[0] + 0.07, cx + 0.08, bar[0] + 0.23)
    gate = (min(centres[0] - l / 2, centres[0] - 0.15), bar[0],
            max(centres[-1] + l / 2, centres[-1] + 0.15), bar[1])
    box(cell, "poly", *gate)
    box(cell, "m1", *gate)

    # source and drain strips
    count = int((w - 0.14 + 0.18) / 0.34 + 1e-6)
    first = snap(y + (w - count * 0.34 + 0.18) / 2)
    strap = strap or w / 2 - 0.15
    low = (y, y + strap)
    high = (y + w - strap, y + w)
    straps = {}
    for j in range(ng + 1):
        sx = x + 0.07 + j * pitch
        net = "d" if j % 2 else "s"
        span = high if (net == "d") == drain_up else low
        for k in range(count):
            if not partial or span[0] <= first + k * 0.34 - 0.07 and first + k * 0.34 + 0.23 <= span[1]:
                box(cell, "cont", sx, first + k * 0.34, sx + 0.16, first + k * 0.34 + 0.16)
        if not partial:
            box(cell, "m1", sx, y, sx + 0.16, y + w)
        box(cell, "m1", sx - 0.025, span[0], sx + 0.185, span[1])
        cuts(cell, "via1", (sx - 0.015, span[0] + 0.05, sx + 0.175, span[1] - 0.05), 0.19, 0.29)
        straps.setdefault(net, [sx, sx])[1] = sx
    for net, (left, right) in straps.items():
        span = high if (net == "d") == drain_up else low
        pad = max(0.0, 0.6 - (right + 0.21 - left)) / 2
        straps[net] = box(cell, "m2", left - 0.025 - pad, span[0], right + 0.185 + pad, span[1])

    # implant of the PMOS
    if kind == "p":
        box(cell, "psd", x - 0.18, min(y, bar[0]) - 0.3, x + width + 0.18, max(y + w, bar[1]) + 0.3)
    return dict(g=gate, d=straps["d"], s=straps["s"], active=active)


def tap_ring(cell, rect, kind, width=0.5):
    """Substrate (p) or well (n) tie ring whose outer edge is rect."""
    x0, y0, x1, y1 = rect
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for i, side in enumerate(sides):
        box(cell, "activ", *side)
        box(cell, "m1", *side)
        inner = grow(side, -0.17) if i < 2 else grow(side, -0.17, -0.17 - width)
        cuts(cell, "cont", inner, 0.16, 0.34)
    if kind == "p":
        for side in sides:
            box(cell, "psd", *grow(side, 0.03))
    else:
        box(cell, "nwell", *grow(rect, 0.24))
    return rect


def tap_strip(cell, rect, kind):
    """Straight tie across a ring, from side to side."""
    box(cell, "activ", *rect)
    box(cell, "m1", *rect)
    cuts(cell, "cont", grow(rect, -0.67, -0.17), 0.16, 0.34)
    if kind == "p":
        box(cell, "psd", *grow(rect, 0.03))
    return rect


def resistor(cell, x, y, kind, w, l, horizontal=False):
    """Straight poly resistor, body w by l from (x, y), running up or right."""
    def put(layer, a0, b0, a1, b1):
        if horizontal:
            return box(cell, layer, x + b0, y + a0, x + b1, y + a1)
        return box(cell, layer, x + a0, y + b0, x + a1, y + b1)

    head, contact, metal = {"rsil": (0.35, 0.12, 0.05), "rppd": (0.43, 0.20, 0.07),
                            "rhigh": (0.43, 0.20, 0.05)}[kind]
    ends = []
    for start, sign in ((0, -1), (l, 1)):
        put("poly", 0, start, w, start + sign * head)
        row = sorted((start + sign * contact, start + sign * (contact + 0.16)))
        count = int((w - 0.14 + 0.18) / 0.34 + 1e-6)
        first = (w - count * 0.34 + 0.18) / 2
        for k in range(count):
            put("cont", first + k * 0.34, row[0], first + k * 0.34 + 0.16, row[1])
        ends.append(put("m1", 0.02, row[0] - metal, w - 0.02, row[1] + metal))
    put("polyres", 0, 0, w, l)
    if kind == "rsil":
        put("res", 0, 0, w, l)
        put("extblock", -0.18, -0.53, w + 0.18, l + 0.53)
    else:
        put("salblock", -0.2, 0, w + 0.2, l)
        put("extblock", -0.2, -0.61, w + 0.2, l + 0.61)
        put("psd", -0.18, -0.61, w + 0.18, l + 0.61)
        if kind == "rhigh":
            put("nsd", -0.18, -0.61, w + 0.18, l + 0.61)
    return dict(a=ends[0], b=ends[1])


def cmim(cell, x, y, w, l):
    """MIM capacitor from (x, y); top plate on TopMetal1, bottom on Metal5."""
    box(cell, "mim", x, y, x + w, y + l)
    bottom = box(cell, "m5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    nx = int((w - 0.72 + 0.84) / 1.26 + 1e-6)
    ny = int((l - 0.72 + 0.84) / 1.26 + 1e-6)
    x0 = snap(x + (w - nx * 1.26 + 0.84) / 2)
    y0 = snap(y + (l - ny * 1.26 + 0.84) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, "vmim", x0 + i * 1.26, y0 + j * 1.26, x0 + i * 1.26 + 0.42, y0 + j * 1.26 + 0.42)
    top = box(cell, "tm1", x0 - 0.42, y0 - 0.42, x0 + (nx - 1) * 1.26 + 0.84, y0 + (ny - 1) * 1.26 + 0.84)
    return dict(top=top, bottom=bottom)


# ==========================================================================
# Groups and wiring
# ==========================================================================

ROW_GAP = 2.35   # tie strip, gate bar and spacings between two rows


def mos_rows(cell, xc, y, kind, w, l, counts, drain_up=True):
    """Rows centred on xc, the first tie strip at y and one above each row."""
    rows = []
    for i, ng in enumerate(counts):
        width = ng * (l + 0.38) + 0.30
        rows.append(mos(cell, xc - width / 2, y + 1.65 + i * (w + ROW_GAP), kind, w, l, ng, drain_up=drain_up))
    top = y + len(counts) * (w + ROW_GAP)
    return rows, [y + i * (w + ROW_GAP) for i in range(len(counts) + 1)], top + 0.5


def jumpers(cell, strap, y_strip, step=8.0):
    """Metal2 drops from a strap to the tie strip at y_strip, one every step."""
    x0, y0, x1, y1 = strap
    count = max(1, int((x1 - x0) / step))
    for i in range(count):
        xc = x0 + (x1 - x0) * (i + 0.5) / count
        low, high = (y_strip, y0) if y_strip < y0 else (y1, y_strip + 0.5)
        box(cell, "m2", xc - 0.3, low, xc + 0.3, high)
        cuts(cell, "via1", (xc - 0.25, y_strip + 0.05, xc + 0.25, y_strip + 0.45), 0.19, 0.22)


def gate_riser(cell, gates, x):
    """Gate bars extended in Metal1 to a Metal3 riser at x."""
    for gate in gates:
        box(cell, "m1", min(gate[0], x - 0.4), gate[1], max(gate[2], x + 0.4), gate[3])
        stack(cell, (x - 0.4, gate[1], x + 0.4, gate[3]), "m1", "m3")
    return box(cell, "m3", x - 0.4, min(g[1] for g in gates), x + 0.4, max(g[3] for g in gates))


def strap_riser(cell, straps, x):
    """Metal2 straps extended to a Metal3 riser at x."""
    for strap in straps:
        box(cell, "m2", min(strap[0], x - 0.4), strap[1], max(strap[2], x + 0.4), strap[3])
        stack(cell, (x - 0.4, strap[1], x + 0.4, strap[3]), "m2", "m3")
    return box(cell, "m3", x - 0.4, min(s[1] for s in straps), x + 0.4, max(s[3] for s in straps))


def ringed(cell, x, y, kind, w, l, ng, flip=False, **options):
    """A device in its own tie ring, the ring's lower left corner at (x, y)."""
    width = ng * (l + 0.38) + 0.30
    below, above = (1.2, 1.65) if flip else (1.65, 1.2)
    device = mos(cell, x + 2.5, y + below, kind, w, l, ng, flip=flip, **options)
    tie = "p" if kind == "n" else "n"
    device["ring"] = tap_ring(cell, (x, y, x + width + 5.0, y + below + w + above), tie)
    return device


def gate_pad(cell, device, high="m3", gap=0.3, right=False):
    """Gate bar carried left of the active (right with right) to a via stack, gap clear of it."""
    gate, active = device["g"], device["active"]
    x0 = active[2] + gap if right else active[0] - 0.8 - gap
    box(cell, "m1", min(gate[0], x0), gate[1], max(gate[2], x0 + 0.8), gate[3])
    return stack(cell, (x0, gate[1], x0 + 0.8, gate[3]), "m1", high)


def strap_pad(cell, strap, x=None, high="m3"):
    """Via stack on a Metal2 strap, at its centre unless x is given."""
    x = (strap[0] + strap[2]) / 2 if x is None else x
    return stack(cell, (x - 0.4, strap[1], x + 0.4, strap[3]), "m2", high)


def diode(cell, device, gap=0.3):
    """Drain tied to gate on Metal3 beside the device; returns the gate's stack."""
    gate = gate_pad(cell, device, gap=gap)
    drain = strap_pad(cell, device["d"])
    box(cell, "m3", gate[0], gate[1], gate[2], drain[3])
    box(cell, "m3", gate[0], drain[1], drain[2], drain[3])
    return gate


def mirror_pattern(ng, nd=1):
    """Finger order of a mirror row: ng output fingers (o) split about nd diode fingers (d).

    Dummies (x) close the row and stand beside the diode. With an odd ng the
    smaller part has a second dummy beside the diode, which brings the two
    centroids within 0.05 um.
    """
    part = [ng // 2, ng - ng // 2]
    return "x" + "o" * part[0] + "x" * (1 + part[1] - part[0]) + "d" * nd + "x" + "o" * part[1] + "x"


def matched_row(cell, xc, y, kind, w, l, pattern, strap=None):
    """Fingers of several devices on one diffusion in a tie ring, centred on xc, the ring's foot at y.

    pattern holds a letter for each finger. A device's run of fingers starts
    with a source strip and meets in a gate bar below the row. A dummy (x)
    parts the strips beside it, or repeats the one net where only one side
    belongs to a device, and its gate is contacted above the row into the
    ring. Returns for each letter its gate bars and straps, with the active
    and the ring.
    """
    pitch = l + 0.38
    width = len(pattern) * pitch + 0.30
    ring = tap_ring(cell, (xc - width / 2 - 2.5, y, xc + width / 2 + 2.5, y + w + 2.85), "p" if kind == "n" else "n")
    x, y = xc - width / 2, y + 1.65
    active = box(cell, "activ", x, y, x + width, y + w)
    strap = strap or w / 2 - 0.15
    bands = {"s": (y, y + strap), "d": (y + w - strap, y + w)}
    count = int((w - 0.14 + 0.18) / 0.34 + 1e-6)
    first = snap(y + (w - count * 0.34 + 0.18) / 2)

    # strip nets
    nets = [None] * (len(pattern) + 1)
    for i, name in enumerate(pattern):
        if name != "x":
            if nets[i] not in (None, (name, "s"), (name, "d")):
                raise ValueError(f"finger {i} of '{pattern}' meets another device without a dummy")
            nets[i] = nets[i] or (name, "s")
            nets[i + 1] = (name, "d" if nets[i][1] == "s" else "s")
    for _ in pattern:
        for i, name in enumerate(pattern):
            if name == "x":
                nets[i] = nets[i] or nets[i + 1]
                nets[i + 1] = nets[i + 1] or nets[i]

    # gates
    devices = {}
    for i, name in enumerate(pattern):
        cx = x + 0.34 + i * pitch + l / 2
        if name == "x":
            box(cell, "poly", cx - l / 2, y - 0.18, cx + l / 2, y + w + 0.25)
            box(cell, "poly", cx - 0.15, y + w + 0.25, cx + 0.15, y + w + 0.55)
            box(cell, "cont", cx - 0.08, y + w + 0.32, cx + 0.08, y + w + 0.48)
            box(cell, "m1", cx - 0.15, y + w + 0.25, cx + 0.15, ring[3] - 0.5)
            continue
        box(cell, "poly", cx - l / 2, y - 0.55, cx + l / 2, y + w + 0.18)
        box(cell, "cont", cx - 0.08, y - 0.48, cx + 0.08, y - 0.32)
        device = devices.setdefault(name, dict(g=[], s=[], d=[]))
        if i and pattern[i - 1] == name:
            device["g"][-1][1] = cx
        else:
            device["g"].append([cx, cx])
    for device in devices.values():
        for k, (left, right) in enumerate(device["g"]):
            rect = (min(left - l / 2, left - 0.15), y - 0.55, max(right + l / 2, right + 0.15), y - 0.25)
            box(cell, "poly", *rect)
            device["g"][k] = box(cell, "m1", *rect)

    # source and drain strips, each contacted under its own strap
    segments = []
    for j, net in enumerate(nets):
        sx = x + 0.07 + j * pitch
        band = bands[net[1]]
        for k in range(count):
            if band[0] <= first + k * 0.34 - 0.07 and first + k * 0.34 + 0.23 <= band[1]:
                box(cell, "cont", sx, first + k * 0.34, sx + 0.16, first + k * 0.34 + 0.16)
        box(cell, "m1", sx - 0.025, band[0], sx + 0.185, band[1])
        cuts(cell, "via1", (sx - 0.015, band[0] + 0.05, sx + 0.175, band[1] - 0.05), 0.19, 0.29)
        same = [segment for segment in segments if segment[0][1] == net[1]]
        if same and same[-1][0] == net:
            same[-1][2] = sx
        else:
            segments.append([net, sx, sx])

    # straps, each broken where a strip of another net shares its band. A
    # strap of one strip is widened to 0.6 um, evenly where there is room
    # and away from a strap in its band that would come closer than 0.24 um,
    # the Metal2 space beside a line wider than 0.39 um (M2.e)
    edge = {"s": -1e9, "d": -1e9}
    for k, ((name, side), left, right) in enumerate(segments):
        x0, x1 = left - 0.025, right + 0.185
        later = [segment[1] - 0.025 for segment in segments[k + 1:] if segment[0][1] == side]
        room = (max(0.0, x0 - edge[side] - 0.24), max(0.0, later[0] - 0.24 - x1) if later else 1e9)
        pad = max(0.0, 0.6 - (x1 - x0))
        low = min(pad / 2, room[0])
        high = min(pad - low, room[1])
        low = min(pad - high, room[0])
        band = bands[side]
        strap = box(cell, "m2", x0 - low, band[0], x1 + high, band[1])
        edge[side] = strap[2]
        devices[name][side].append(strap)

    # implant of the PMOS
    if kind == "p":
        box(cell, "psd", x - 0.18, y - 0.85, x + width + 0.18, y + w + 0.3)
    return dict(devices, active=active, ring=ring)


def row_diode(cell, device):
    """Diode fingers of a matched row: drain and gate joined on Metal3 right of the gate.

    The stacks are 0.3 um wide, and the source's sits at the left end of its
    strap, because with two fingers the strap's centre lies over the drain.
    Returns the Metal3 stacks on its drain and source, which the caller
    carries on downward.
    """
    drain, source, gate = device["d"][0], device["s"][0], device["g"][0]
    drain = stack(cell, (centre(drain)[0] - 0.15, drain[1], centre(drain)[0] + 0.15, drain[3]), "m2", "m3")
    source = stack(cell, (source[0], source[1], source[0] + 0.3, source[3]), "m2", "m3")
    box(cell, "m1", gate[0], gate[1], drain[2], gate[3])
    stack(cell, (drain[0], gate[1] - 0.2, drain[2], gate[3]), "m1", "m3")
    box(cell, "m3", drain[0], gate[1] - 0.2, drain[2], drain[3])
    return drain, source


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


# ==========================================================================
# goshrx_lna
# ==========================================================================

LNA = dict(                    # finger w, l, fingers (um)
    mn=(4.0, 0.13, 96),        # XMN, input NMOS
    mp=(4.0, 0.13, 24),        # XMP, input PMOS
    mh=(10.0, 1.0, 70, 10),    # XMH header, fingers a row, rows
    mhd=(10.0, 1.0, 4),        # XMHD, a row of the header with its finger
    mdc=(10.0, 5.0, 20, 5),    # XMDC rail decap, fingers a row, rows
    mr=(5.0, 0.5, 2),          # XMR
    cp=36.0,                   # XCP side
    rf=71.0,                   # XRF rsil, every resistor 1 um wide
    rsh=19.0,                  # XRSH rppd
    rhf=15.0,                  # XRHF rhigh
    rpb=21.0,                  # XRPB rppd
    rpg=77.0,                  # XRPG rppd
)


def draw_lna(lib):
    cell = lib.new_cell("goshrx_lna")
    size = LNA

    # rail decap rows
    w, l, per_row, count = size["mdc"]
    half = (per_row * (l + 0.38) + 0.30) / 2
    xc = half + 3.0
    rows, strips, top = mos_rows(cell, xc, 0.0, "n", w, l, [per_row] * count)
    left, right = xc - half - 3.0, xc + half + 3.0
    decap = tap_ring(cell, (left, 0.0, right, top), "p")
    for y in strips[1:-1]:
        tap_strip(cell, (left, y, right, y + 0.5), "p")
    for i, row in enumerate(rows):
        jumpers(cell, row["s"], strips[i])
        jumpers(cell, row["d"], strips[i + 1])
    rail_decap = gate_riser(cell, [row["g"] for row in rows], xc + half + 1.5)
    label(cell, "m1", (left, 0.0, right, 0.5), "vss")

    # input pair, NMOS below X and PMOS above it
    y_band = top + 1.5
    xi = 68.5
    w, l, ng = size["mn"]
    yn = y_band + 3.5
    mn = mos(cell, xi - (ng * (l + 0.38) + 0.30) / 2, yn + 1.65, "n", w, l, ng, strap=1.2, partial=True)
    tap_ring(cell, (mn["active"][0] - 3.0, yn, mn["active"][2] + 3.0, yn + 6.85), "p")
    jumpers(cell, mn["s"], yn, step=4.0)
    w, l, ng = size["mp"]
    yp = yn + 8.05
    mp = mos(cell, xi - (ng * (l + 0.38) + 0.30) / 2, yp + 1.2, "p", w, l, ng, flip=True, drain_up=False,
             strap=1.2, partial=True)
    pring = tap_ring(cell, (mp["active"][0] - 3.0, yp, mp["active"][2] + 3.0, yp + 6.85), "n")
    jumpers(cell, mp["s"], yp + 6.35, step=4.0)
    for dx in (-4.0, 0.0, 4.0):
        x_wire = box(cell, "m2", xi + dx - 0.3, mn["d"][3], xi + dx + 0.3, mp["d"][1])
    label(cell, "m2", x_wire, "x")
    for dx in (-20.0, 20.0):
        box(cell, "m2", xi + dx - 0.3, top - 0.5, xi + dx + 0.3, yn + 0.5)
        cuts(cell, "via1", (xi + dx - 0.25, top - 0.45, xi + dx + 0.25, top - 0.05), 0.19, 0.22)
        cuts(cell, "via1", (xi + dx - 0.25, yn + 0.05, xi + dx + 0.25, yn + 0.45), 0.19, 0.22)

    # feedback resistor under the pair, rfin end to the left
    rf = resistor(cell, mn["active"][0] - 2.0, y_band + 1.0, "rsil", 1.0, size["rf"], horizontal=True)
    stack(cell, rf["a"], "m1", "m3")
    stack(cell, rf["b"], "m1", "m2")
    label(cell, "m2", rf["b"], "fb")

    # rfin: NMOS gate, XRF and the top plate of XCP
    x_rfin = mn["active"][0] - 1.5
    gate_riser(cell, [mn["g"]], x_rfin)
    cp = cmim(cell, 0.6, y_band + 0.6, size["cp"], size["cp"])
    y_gate = centre(mn["g"])[1]
    island = (cp["bottom"][2] + 1.0, y_gate - 0.82, cp["bottom"][2] + 2.64, y_gate + 0.82)
    box(cell, "tm1", cp["top"][2] - 1.0, island[1], island[2], island[3])
    stack(cell, island, "m3", "tm1")
    rfin = box(cell, "m3", island[0], y_gate - 0.4, x_rfin + 0.4, y_gate + 0.4)
    box(cell, "m3", x_rfin - 0.4, rf["a"][1], x_rfin + 0.4, y_gate)
    box(cell, "m3", rf["a"][0], rf["a"][1], x_rfin + 0.4, rf["a"][3])
    label(cell, "m3", rfin, "rfin")

    # gp: PMOS gate, XCP bottom plate and XRPG
    x_gp = mp["active"][0] - 1.5
    gate_riser(cell, [mp["g"]], x_gp)
    y_gp = centre(mp["g"])[1]
    tab = (cp["bottom"][2] + 1.0, y_gp - 0.82, cp["bottom"][2] + 2.64, y_gp + 0.82)
    box(cell, "m5", cp["bottom"][2] - 1.0, tab[1], tab[2], tab[3])
    stack(cell, tab, "m3", "m5")
    box(cell, "m3", tab[0], y_gp - 0.4, x_gp + 0.4, y_gp + 0.4)
    rpg = resistor(cell, -3.0, cp["bottom"][3] - 3.0 - size["rpg"], "rppd", 1.0, size["rpg"])
    stack(cell, rpg["b"], "m1", "m5")
    box(cell, "m5", rpg["b"][0], rpg["b"][1], cp["bottom"][0] + 1.0, rpg["b"][3])

    # PMOS gate bias: XMR diode, XRPB to vss
    rpb = resistor(cell, -3.0, rpg["a"][1] - 1.5 - size["rpb"], "rppd", 1.0, size["rpb"])
    box(cell, "m1", rpb["b"][0], rpb["b"][1], rpg["a"][2], rpg["a"][3])
    box(cell, "m1", rpb["a"][0], rpb["a"][1], decap[0] + 0.5, rpb["a"][3])
    box(cell, "m1", decap[0], rpb["a"][1], decap[0] + 0.5, decap[1] + 0.5)
    w, l, ng = size["mr"]
    x_mr = -12.0
    mr = mos(cell, x_mr, rpg["a"][1] - 4.0, "n", w, l, ng)
    tap_ring(cell, (mr["active"][0] - 3.0, mr["active"][1] - 1.65, mr["active"][2] + 1.5, mr["active"][3] + 1.2), "p")
    stack(cell, (mr["s"][2] - 0.6, mr["s"][1], mr["s"][2], mr["s"][3]), "m2", "m3")
    pgb = box(cell, "m3", mr["s"][2] - 0.6, mr["s"][1], rpg["a"][2], mr["s"][1] + 0.6)
    box(cell, "m3", rpg["a"][0], pgb[1], rpg["a"][2], rpg["a"][3])
    stack(cell, rpg["a"], "m1", "m3")
    x_ibn = mr["active"][0] - 1.5
    gate_riser(cell, [mr["g"]], x_ibn)
    strap_riser(cell, [mr["d"]], x_ibn)
    ibn = box(cell, "m3", x_ibn - 0.4, mr["g"][1], x_ibn + 0.4, mr["d"][3])
    label(cell, "m3", ibn, "ibn_lna")

    # header rows with the diode row at the centre
    w, l, per_row, count = size["mh"]
    y_head = cp["bottom"][3] + 1.5
    counts = [per_row] * (count // 2) + [size["mhd"][2]] + [per_row] * (count // 2)
    rows, strips, top = mos_rows(cell, xc, y_head, "p", w, l, counts)
    xmhd = rows.pop(count // 2)
    active = rows[0]["active"]
    head = tap_ring(cell, (active[0] - 3.0, y_head, active[2] + 3.0, top), "n")
    for y in strips[1:-1]:
        tap_strip(cell, (head[0], y, head[2], y + 0.5), "n")
    for i, row in enumerate(rows[:count // 2] + [xmhd] + rows[count // 2:]):
        jumpers(cell, row["s"], strips[i])
    hdg = gate_riser(cell, [row["g"] for row in rows], active[0] - 1.5)
    rail_head = strap_riser(cell, [row["d"] for row in rows], active[2] + 1.5)
    label(cell, "m1", (head[0], top - 0.5, head[2], top), "vdd")

    # XMHD ties its drain to its gate and leaves upward on Metal3
    x_hdd = xmhd["active"][0] - 1.0
    box(cell, "m1", x_hdd - 0.4, xmhd["g"][1], xmhd["g"][2], xmhd["g"][3])
    stack(cell, (x_hdd - 0.4, xmhd["g"][1], x_hdd + 0.4, xmhd["g"][3]), "m1", "m3")
    strap_riser(cell, [xmhd["d"]], x_hdd)
    y_res = top + 2.0
    box(cell, "m3", x_hdd - 0.4, xmhd["g"][1], x_hdd + 0.4, y_res + 0.9)

    # XRHF from hdd to the header gate, XRSH from ibp_lna to hdd
    rhf = resistor(cell, hdg[0] + 4.0, y_res, "rhigh", 1.0, size["rhf"], horizontal=True)
    rsh = resistor(cell, x_hdd + 3.0, y_res, "rppd", 1.0, size["rsh"], horizontal=True)
    for end in (rhf["a"], rhf["b"], rsh["a"]):
        stack(cell, end, "m1", "m3")
    box(cell, "m3", hdg[0], hdg[3], hdg[2], y_res + 0.5)
    box(cell, "m3", hdg[0], y_res + 0.1, rhf["a"][2], y_res + 0.9)
    box(cell, "m3", rhf["b"][0], y_res + 0.1, rsh["a"][2], y_res + 0.9)
    label(cell, "m1", rsh["b"], "ibp_lna")

    # rail: header drains, PMOS source and well, decap gates
    x_rail = decap[2] + 2.5
    low, high = decap[3] + 0.2, head[1] - 1.0
    box(cell, "m3", rail_decap[0], rail_decap[3], rail_decap[2], low + 0.8)
    box(cell, "m3", rail_decap[0], low, x_rail + 1.0, low + 0.8)
    box(cell, "m3", x_rail - 1.0, low, x_rail + 1.0, high + 0.8)
    box(cell, "m3", rail_head[0], high, x_rail + 1.0, high + 0.8)
    box(cell, "m3", rail_head[0], high, rail_head[2], rail_head[1])
    tie = (pring[2] - 0.5, pring[1] + 2.0, pring[2], pring[1] + 4.0)
    stack(cell, tie, "m1", "m3")
    box(cell, "m3", tie[0], tie[1], x_rail + 1.0, tie[3])
    return cell


# ==========================================================================
# goshrx_hpf1
# ==========================================================================

HPF1 = dict(                   # finger w, l, fingers (um), resistor w, l (um)
    cc1=61.1,                  # XCC1 side
    mgb=(2.0, 1.0, 2),         # XMGB
    rgb=(2.0, 27.42),          # XRGB rppd
    rg1=(1.0, 22.0),           # XRG1 rhigh
    mh1=(5.0, 0.13, 20),       # XMH1
    md1=(6.86, 0.25, 1),       # XMD1, at the centre of the XMO1 row
    rd1=(2.0, 10.61),          # XRD1 rppd
    rf1=(1.0, 77.0),           # XRF1 rppd
    cf1=40.0,                  # XCF1 side
    mo1=(6.86, 0.25, 44),      # XMO1, 22 fingers each side of XMD1
    ro1=(20.0, 2.19),          # XRO1 rppd
    unit=6.27,                 # C1 unit side, also of the band-state units
    sw=(2.0, 0.13, 4),         # C1 switch
    r1=(2.0, 15.8),            # XR1 rppd
    r1a=(2.0, 4.27),           # XR1A rppd
    sr1a=(3.25, 0.13, 2),      # XSR1A
    r1b=(2.0, 6.23),           # XR1B rppd
    sr1b=(2.6, 0.13, 2),       # XSR1B
    cn1=7.75,                  # XCN1 side
    sn1=(2.0, 0.13, 4),        # XSN1
    cz=38.5,                   # XCZ side
    rz=(2.0, 35.88),           # XRZ rppd
    md2=(2.8, 0.25, 2),        # XMD2, at the centre of the XMO2 row
    rd2=(2.0, 10.05),          # XRD2 rppd
    rf2=(1.0, 77.0),           # XRF2 rppd
    cf2=40.0,                  # XCF2 side
    mo2=(2.8, 0.25, 74),       # XMO2, 37 fingers each side of XMD2
    ro2=(20.0, 2.5),           # XRO2 rppd
)

# Units at s1 on each gate line: the C1 bits, then the band-state groups
C1_LINES = [
    ("h1_b0", 1), ("h1_b1", 2), ("h1_b2", 4), ("h1_b3", 8), ("h1_b4", 16),
    ("bl1", 4), ("bl2", 7), ("bl3", 6),
]
C1_COLUMNS = 8


def c1_plan(lines, columns):
    """Gate line of each core cell, keyed by row and column from 1, and the core's rows.

    Every line takes pairs of cells point-symmetric about the core's centre.
    The odd units left over share the pairs nearest the centre, the other
    pairs are dealt out so that each line has pairs both near the centre and
    far from it, and cells left over hold spare units.
    """
    singles = [k for k, (_, count) in enumerate(lines) if count % 2]
    singles += ["spare"] * (len(singles) % 2)
    dealt = sorted(((i + 0.5) / (count // 2), k) for k, (_, count) in enumerate(lines) for i in range(count // 2))
    contents = list(zip(singles[::2], singles[1::2])) + [(k, k) for _, k in dealt]
    rows = -(-2 * len(contents) // columns)
    middle = ((rows + 1) / 2, (columns + 1) / 2)
    cells = [(r, c) for r in range(1, rows + 1) for c in range(1, columns + 1)]
    pairs = sorted({tuple(sorted([(r, c), (rows + 1 - r, columns + 1 - c)])) for r, c in cells},
                   key=lambda pair: ((pair[0][0] - middle[0]) ** 2 + (pair[0][1] - middle[1]) ** 2, pair))
    contents += [("spare", "spare")] * (len(pairs) - len(contents))
    plan = {}
    for (first, second), (a, b) in zip(pairs, contents):
        plan[first], plan[second] = a, b
    return plan, rows


def c1_array(cell, ax, ay, unit, sw, lines):
    """C1 core in a ring of dummies, each switch right of its unit.

    A switch's gate drops to its line in the band below its row, and the
    lines run left to one bus each. Returns the spine of s1, the buses and
    the ring.
    """
    plan, rows = c1_plan(lines, C1_COLUMNS)
    columns = C1_COLUMNS
    px, py = unit + 5.73, unit + 6.23

    def line_y(oy, k):
        return oy - 1.0 - 0.55 * k

    def strip(oy):
        return oy - 5.8, oy - 5.3

    # units, switches and shorted dummies
    for r in range(rows + 2):
        for c in range(columns + 2):
            ox, oy = ax + c * px, ay + r * py
            cap = cmim(cell, ox, oy, unit, unit)
            line = plan.get((r, c))
            if not isinstance(line, int):
                xm = ox + unit / 2
                box(cell, "m5", xm - 0.82, oy - 2.3, xm + 0.82, oy - 0.6)
                box(cell, "topvia1", xm - 0.21, oy - 2.1, xm + 0.21, oy - 1.68)
                if line is not None:
                    box(cell, "tm1", xm - 0.82, oy - 2.52, xm + 0.82, oy + unit / 2)
                    continue

                # ring dummies to the nearest substrate tie, so that no plate floats
                box(cell, "tm1", xm - 0.82, oy - 2.52, xm + 0.82, cap["top"][1] + 1.0)
                if r == rows + 1:
                    tie = (xm - 0.82, oy + unit + 1.5, xm + 0.82, oy + unit + 2.0)
                elif r == 0:
                    tie = (xm - 0.82, ay - 3.0, xm + 0.82, ay - 2.5)
                else:
                    tie = (xm - 0.82, strip(oy)[0], xm + 0.82, strip(oy)[1])
                box(cell, "m5", tie[0], min(tie[1], oy), tie[2], max(tie[3], oy))
                stack(cell, tie, "m1", "m5")
                continue
            w, l, ng = sw
            switch = mos(cell, ox + unit + 1.63, oy + (unit - w) / 2, "n", w, l, ng, partial=True)
            drain, source, gate = switch["d"], switch["s"], switch["g"]
            stack(cell, drain, "m2", "m5")
            box(cell, "m5", cap["bottom"][2] - 0.1, drain[1], drain[2], drain[3])
            y = line_y(oy, line)
            box(cell, "m1", gate[0], y - 0.15, gate[0] + 0.4, gate[1])
            stack(cell, (gate[0], y - 0.15, gate[0] + 0.5, y + 0.15), "m1", "m3")
            low, high = strip(oy)
            box(cell, "m2", source[2] - 0.6, low, source[2], source[3])
            cuts(cell, "via1", (source[2] - 0.55, low + 0.05, source[2] - 0.05, high - 0.05), 0.19, 0.22)

    # s1: a TopMetal1 strap along each core row and a spine out at the bottom
    x_spine = ax + (columns + 1) / 2 * px + unit / 2
    for r in range(1, rows + 1):
        y = ay + r * py + unit / 2
        box(cell, "tm1", ax + px, y - 0.82, ax + columns * px + unit, y + 0.82)
    spine = box(cell, "tm1", x_spine - 0.82, ay - 8.0, x_spine + 0.82, ay + rows * py + unit / 2)

    # gate lines in the bands below the core rows, buses on the left
    buses = []
    for k in range(len(lines)):
        x_bus = ax - 2.2 - 0.9 * k
        for r in range(1, rows + 1):
            y = line_y(ay + r * py, k)
            box(cell, "m3", x_bus - 0.2, y - 0.15, ax + columns * px + unit + 4.0, y + 0.15)
            stack(cell, (x_bus - 0.2, y - 0.15, x_bus + 0.2, y + 0.15), "m3", "m4")
        buses.append(box(cell, "m4", x_bus - 0.2, line_y(ay + py, k) - 0.15,
                         x_bus + 0.2, line_y(ay + rows * py, k) + 0.15))

    # substrate ties: a strip at the foot of each band and a ring around
    ring = tap_ring(cell, (ax - 10.0, ay - 3.0, ax + (columns + 1) * px + unit + 2.0,
                           ay + (rows + 1) * py + unit + 2.0), "p")
    for r in range(1, rows + 1):
        tap_strip(cell, (ring[0], strip(ay + r * py)[0], ring[2], strip(ay + r * py)[1]), "p")
    return dict(spine=spine, buses=buses, ring=ring)


def draw_hpf1(lib):
    cell = lib.new_cell("goshrx_hpf1")
    size = HPF1

    # C1 array with the band-state units, a port on each line's bus
    ax, ay = 82.0, 110.0
    array = c1_array(cell, ax, ay, size["unit"], size["sw"], C1_LINES)
    buses = {name: bus for (name, _), bus in zip(C1_LINES, array["buses"])}
    for name, bus in buses.items():
        label(cell, "m4", bus, name)
    ring = array["ring"]
    label(cell, "m1", (ring[0], ring[3] - 0.5, ring[2], ring[3]), "vss")

    # s1 on Metal4 under the array, fed by the spine
    x_s1 = centre(array["spine"])[0]
    y_s1 = ay - 7.2
    stack(cell, (x_s1 - 0.82, y_s1 - 0.82, x_s1 + 0.82, y_s1 + 0.82), "m4", "tm1")
    top = y_s1 - 1.8

    # H1 source mirror in one row with XMD1 at its centre, and H1 to the left
    w, l, ng = size["mo1"]
    mirror = matched_row(cell, x_s1, top - w - 2.85, "p", w, l, mirror_pattern(ng))
    mo1, md1, ring1 = mirror["o"], mirror["d"], mirror["ring"]
    w, l, ng = size["mh1"]
    mh1 = ringed(cell, ring1[0] - 2.5 - (ng * (l + 0.38) + 5.3), top - w - 2.85, "p", w, l, ng,
                 drain_up=False, partial=True)
    jumpers(cell, mh1["s"], mh1["ring"][3] - 0.5)

    # s1: H1 source and XMO1 drains
    for strap in [mh1["s"]] + mo1["d"]:
        pad = strap_pad(cell, strap, high="m4")
        box(cell, "m4", pad[0], pad[1], pad[2], y_s1 + 0.4)
    box(cell, "m4", centre(mh1["s"])[0] - 0.4, y_s1 - 0.4, centre(mo1["d"][1])[0] + 0.4, y_s1 + 0.4)

    # o1 on Metal2 under the ring, dropped from the source straps, pg1 on Metal4 below it
    y_o1 = ring1[1] - 1.5
    o1 = box(cell, "m2", mo1["s"][0][0], y_o1, mo1["s"][1][2], y_o1 + 1.0)
    for strap in mo1["s"]:
        for part in (1, 3, 5):
            x = strap[0] + (strap[2] - strap[0]) * part / 6
            box(cell, "m2", x - 0.5, y_o1, x + 0.5, strap[1])
    y_pg = y_o1 - 1.0
    pads = [gate_pad(cell, dict(g=gate, active=mirror["active"]), high="m4", right=k == 1)
            for k, gate in enumerate(mo1["g"])]
    for pad in pads:
        box(cell, "m4", pad[0], y_pg - 0.4, pad[2], pad[3])
    pg1 = box(cell, "m4", pads[0][0], y_pg - 0.4, pads[1][2], y_pg + 0.4)

    # XMD1 diode, ibp_h1 and d1 leave downward on Metal3
    tied, d1 = row_diode(cell, md1)

    # XCC1 left of the array, from x to the H1 gate
    side = size["cc1"]
    cc1 = cmim(cell, ring[0] - 8.0 - side - 0.6, ay, side, side)
    label(cell, "tm1", cc1["top"], "x")
    g1 = gate_pad(cell, mh1)
    tab = (cc1["bottom"][2] + 0.4, ay, cc1["bottom"][2] + 2.04, ay + 1.64)
    box(cell, "m5", cc1["bottom"][2] - 1.0, tab[1], tab[2], tab[3])
    stack(cell, tab, "m3", "m5")
    x_g1 = tab[0] + 0.8
    box(cell, "m3", x_g1 - 0.4, g1[1], x_g1 + 0.4, tab[3])
    box(cell, "m3", x_g1 - 0.4, g1[1], g1[2], g1[3])

    # N1 sink in one row under H1 with XMD2 at its centre, ending below the XMO1 ring's left side
    top = y_pg - 1.5
    w, l, ng = size["mo2"]
    pattern = mirror_pattern(ng, size["md2"][2])
    x_mid = ring1[0] + 0.45 - (len(pattern) * (l + 0.38) + 0.30) / 2
    sink = matched_row(cell, x_mid, top - w - 2.85, "n", w, l, pattern)
    mo2, md2, vss = sink["o"], sink["d"], sink["ring"]

    # n1: H1 drain and XMO2 drains
    y_n1 = top + 0.9
    pads = [strap_pad(cell, strap) for strap in mo2["d"]]
    for pad in pads:
        box(cell, "m3", pad[0], pad[1], pad[2], y_n1 + 0.4)
    pads.append(strap_pad(cell, mh1["d"]))
    box(cell, "m3", pads[-1][0], y_n1 - 0.4, pads[-1][2], pads[-1][3])

    # N1 network: R1 and its legs down from n1, XCN1 beside them, the switches in one ring below
    x_ng = vss[0] - 1.2
    right = x_ng - 6.0
    y_top = y_n1 - 2.0
    legs = {}
    for name, x in (("r1", right - 4.5), ("r1a", right - 9.0), ("r1b", right - 13.5)):
        w, l = size[name]
        leg = legs[name] = resistor(cell, x, y_top - l, "rppd", w, l)
        stack(cell, leg["b"], "m1", "m3")
        box(cell, "m3", leg["b"][0], leg["b"][1], leg["b"][0] + 0.8, y_n1)
    side = size["cn1"]
    x_cn = right - 16.0 - side
    cn1 = cmim(cell, x_cn, y_n1 - 2.1 - side, side, side)
    n1_tab = stack(cell, (x_cn + side / 2 - 0.82, y_n1 - 0.82, x_cn + side / 2 + 0.82, y_n1 + 0.82), "m3", "tm1")
    box(cell, "tm1", n1_tab[0], cn1["top"][3] - 1.0, n1_tab[2], n1_tab[3])

    # switches, each at the vss end of its leg or under XCN1
    ring_top = y_top - size["r1"][1] - 1.61
    height = 1.65 + max(size[name][0] for name in ("sr1a", "sr1b", "sn1")) + 1.2
    ring_n1 = tap_ring(cell, (x_cn - 2.8, ring_top - height, right, ring_top), "p")
    y_sw = ring_n1[1] + 1.65
    switches = {}
    for name, leg in (("sr1a", "r1a"), ("sr1b", "r1b")):
        w, l, ng = size[name]
        switch = switches[name] = mos(cell, centre(legs[leg]["a"])[0] - 0.66, y_sw, "n", w, l, ng, partial=True)
        end, drain = legs[leg]["a"], switch["d"]
        stack(cell, end, "m1", "m2")
        box(cell, "m2", centre(drain)[0] - 0.3, drain[1], centre(drain)[0] + 0.3, end[3])
    w, l, ng = size["sn1"]
    sn1 = switches["sn1"] = mos(cell, x_cn - 0.3, y_sw, "n", w, l, ng, partial=True)
    stack(cell, sn1["d"], "m2", "m5")
    box(cell, "m5", sn1["d"][0], sn1["d"][1], sn1["d"][2], cn1["bottom"][1] + 1.0)
    for switch in switches.values():
        jumpers(cell, switch["s"], ring_n1[1])
    box(cell, "m1", legs["r1"]["a"][0], ring_top - 0.5, legs["r1"]["a"][2], legs["r1"]["a"][3])

    # bh1 and bh3 leave below the ring, bl1 comes down from its bus on Metal4
    for name, port in (("sr1a", "bh1"), ("sr1b", "bh3")):
        pad = gate_pad(cell, switches[name], gap=0.6)
        label(cell, "m3", box(cell, "m3", pad[0], ring_n1[1] - 2.0, pad[2], pad[3]), port)
    pad = gate_pad(cell, sn1, high="m4", gap=0.6)
    bus, y_bl = buses["bl1"], y_n1 + 7.0
    box(cell, "m4", bus[0], y_bl - 0.4, bus[2], bus[1])
    box(cell, "m4", pad[0], y_bl - 0.4, bus[2], y_bl + 0.4)
    box(cell, "m4", pad[0], pad[1], pad[2], y_bl + 0.4)

    # XCZ under the network, its top plate up to n1 right of the ring, XRZ to its left
    side = size["cz"]
    x_riser = x_ng - 4.5
    cz = cmim(cell, x_riser - 1.1 - side, ring_n1[1] - 3.6 - side, side, side)
    plate = (cz["bottom"][2] + 0.5, cz["top"][3] - 1.64, cz["bottom"][2] + 2.14, cz["top"][3])
    box(cell, "tm1", cz["top"][2] - 1.0, plate[1], plate[2], plate[3])
    stack(cell, plate, "m3", "tm1")
    box(cell, "m3", plate[0], plate[1], plate[0] + 0.8, y_n1 + 0.4)
    n1 = box(cell, "m3", n1_tab[0], y_n1 - 0.4, max(rect[2] for rect in pads), y_n1 + 0.4)
    label(cell, "m3", n1, "n1")
    rz = resistor(cell, cz["bottom"][0] - 4.0, cz["bottom"][3] - 1.0 - size["rz"][1], "rppd", *size["rz"])
    stack(cell, rz["b"], "m1", "m5")
    box(cell, "m5", rz["b"][0], rz["b"][1], cz["bottom"][0] + 1.0, rz["b"][3])

    # o2 on Metal4 under the sink, XRO2 below with its vss end up
    y_o2 = vss[1] - 1.4
    pads = [strap_pad(cell, strap, high="m4") for strap in mo2["s"]]
    for pad in pads:
        box(cell, "m4", pad[0], y_o2 - 0.4, pad[2], pad[3])
    w, l = size["ro2"]
    ro2 = resistor(cell, vss[0] + 1.0, y_o2 - 4.5 - l, "rppd", w, l)
    box(cell, "m4", ro2["a"][0], y_o2 - 0.4, pads[1][2], y_o2 + 0.4)
    stack(cell, (ro2["a"][0], ro2["a"][1], ro2["a"][0] + 0.8, ro2["a"][3]), "m1", "m4")
    box(cell, "m4", ro2["a"][0], ro2["a"][1], ro2["a"][0] + 0.8, y_o2)
    box(cell, "m1", vss[0], ro2["b"][1], ro2["b"][0] + 0.5, ro2["b"][3])
    box(cell, "m1", vss[0], ro2["b"][1], vss[0] + 0.5, vss[1] + 0.5)

    # ng1 on Metal2, XRF2 down from it, XRD2 and XCF2 below the sink
    y_ng = y_o2 - 1.0
    pads = [gate_pad(cell, dict(g=gate, active=sink["active"]), high="m2", right=k == 1)
            for k, gate in enumerate(mo2["g"])]
    for pad in pads:
        box(cell, "m2", pad[0], y_ng - 0.3, pad[2], pad[3])
    box(cell, "m2", x_ng - 0.3, y_ng - 0.3, pads[1][2], y_ng + 0.3)
    w, l = size["rf2"]
    rf2 = resistor(cell, x_ng - 2.5, y_ng - 1.0 - l, "rppd", w, l)
    stack(cell, rf2["b"], "m1", "m2")
    box(cell, "m2", rf2["b"][0], rf2["b"][1], x_ng + 0.3, rf2["b"][3])
    w, l = size["rd2"]
    drain, source = row_diode(cell, md2)
    rd2 = resistor(cell, source[2] - w, y_ng - 1.5 - l, "rppd", w, l)
    side = size["cf2"]
    cf2 = cmim(cell, vss[0] + 3.0, rd2["a"][1] - 2.0 - side, side, side)
    corner = (x_ng - 0.82, cf2["top"][3] - 1.64, x_ng + 0.82, cf2["top"][3])
    box(cell, "tm1", corner[0], corner[1], cf2["top"][0] + 1.0, corner[3])
    stack(cell, corner, "m2", "tm1")
    box(cell, "m2", x_ng - 0.3, corner[3], x_ng + 0.3, y_ng)
    box(cell, "m1", vss[0], cf2["bottom"][3] + 0.5, vss[0] + 0.5, ro2["b"][3])
    stack(cell, (vss[0], cf2["bottom"][3] + 0.5, vss[0] + 1.0, cf2["bottom"][3] + 1.5), "m1", "m5")
    box(cell, "m5", vss[0], cf2["bottom"][3] - 1.0, cf2["bottom"][0] + 1.0, cf2["bottom"][3] + 1.5)

    # XMD2 diode, ibn_n1 to the foot of XRF2, d2 to XRD2
    stack(cell, rf2["a"], "m1", "m3")
    ibn = box(cell, "m3", drain[0], rf2["a"][1], drain[2], drain[3])
    box(cell, "m3", rf2["a"][0], rf2["a"][1], drain[2], rf2["a"][3])
    label(cell, "m3", ibn, "ibn_n1")
    stack(cell, rd2["b"], "m1", "m3")
    box(cell, "m3", source[0], rd2["b"][1], source[2], source[3])
    stack(cell, rd2["a"], "m1", "m5")
    box(cell, "m5", rd2["a"][0], cf2["bottom"][3] - 1.0, rd2["a"][2], rd2["a"][3])

    # o1 to XRO1 on a Metal2 plate, d1 to XRD1, both to vdd on Metal5 with XCF1 and the well
    w, l = size["ro1"]
    ro1 = resistor(cell, ring1[0] + 4.7, y_pg - 2.5 - l, "rppd", w, l)
    stack(cell, ro1["b"], "m1", "m2")
    box(cell, "m2", ro1["b"][0], ro1["b"][1], ro1["b"][2], o1[3])
    w, l = size["rd1"]
    rd1 = resistor(cell, d1[2] - w, ro1["a"][1] - 3.0 - l, "rppd", w, l)
    stack(cell, rd1["b"], "m1", "m3")
    box(cell, "m3", d1[0], rd1["b"][1], d1[2], d1[3])
    side = size["cf1"]
    cf1 = cmim(cell, ring1[2] - 6.7, rd1["a"][1] - 2.0 - side, side, side)
    y_vdd = rd1["a"][1] - 1.5
    stack(cell, rd1["a"], "m1", "m5")
    box(cell, "m5", rd1["a"][0], y_vdd, rd1["a"][2], rd1["a"][3])
    stack(cell, (ro1["a"][0], ro1["a"][1], ro1["a"][0] + 0.8, ro1["a"][3]), "m1", "m5")
    box(cell, "m5", ro1["a"][0], y_vdd, ro1["a"][0] + 0.8, y_pg + 0.4)
    stack(cell, (ring1[0], ring1[1], ring1[0] + 0.8, ring1[1] + 0.5), "m1", "m5")
    box(cell, "m5", ring1[0], y_pg - 0.4, ring1[0] + 0.8, ring1[1] + 0.5)
    box(cell, "m5", ring1[0], y_pg - 0.4, ro1["a"][0] + 0.8, y_pg + 0.4)
    vdd = box(cell, "m5", ro1["a"][0], y_vdd, cf1["bottom"][0] + 1.0, y_vdd + 1.0)
    label(cell, "m5", vdd, "vdd")

    # pg1 to XCF1 and to the top of XRF1, ibp_h1 from the XMD1 diode to its foot
    w, l = size["rf1"]
    rf1 = resistor(cell, cf1["bottom"][0] - 2.5, y_pg - 2.5 - l, "rppd", w, l)
    x_pg = cf1["bottom"][0] + 1.0
    box(cell, "m4", pg1[0], y_pg - 0.4, x_pg + 0.82, y_pg + 0.4)
    corner = (x_pg - 0.82, y_pg - 0.82, x_pg + 0.82, y_pg + 0.82)
    stack(cell, corner, "m4", "tm1")
    box(cell, "tm1", corner[0], cf1["top"][3] - 1.64, corner[2], corner[3])
    box(cell, "tm1", corner[0], cf1["top"][3] - 1.64, cf1["top"][0] + 1.0, cf1["top"][3])
    stack(cell, rf1["b"], "m1", "m4")
    box(cell, "m4", rf1["b"][0], rf1["b"][1], rf1["b"][2], y_pg)
    ibp = stack(cell, rf1["a"], "m1", "m3")
    box(cell, "m3", tied[0], rf1["a"][1], tied[2], tied[3])
    box(cell, "m3", tied[0], rf1["a"][1], rf1["a"][2], rf1["a"][3])
    label(cell, "m3", ibp, "ibp_h1")

    # XRZ to vss on Metal4 under XCZ, into the bottom plate of XCF2
    stack(cell, rz["a"], "m1", "m4")
    y = max(rz["a"][1], cf2["bottom"][1] + 0.5)
    box(cell, "m4", rz["a"][0], rz["a"][1], rz["a"][0] + 0.8, y + 0.8)
    box(cell, "m4", rz["a"][0], y, cf2["bottom"][0] + 1.64, y + 0.8)
    stack(cell, (cf2["bottom"][0], y, cf2["bottom"][0] + 1.64, y + 0.8), "m4", "m5")

    # H1 gate bias: XMGB diode, XRGB to vss, XRG1 into the bottom plate of XCC1
    w, l, ng = size["mgb"]
    mgb = ringed(cell, cc1["bottom"][0], cc1["bottom"][1] - 12.0, "n", w, l, ng)
    gate = diode(cell, mgb)
    ibn = box(cell, "m3", gate[0], mgb["ring"][1] - 3.0, gate[2], gate[1])
    label(cell, "m3", ibn, "ibn_h1g")
    source = mgb["s"]
    x_gb = mgb["ring"][2] + 1.5
    box(cell, "m2", source[0], source[1], x_gb + 0.4, source[3])
    stack(cell, (x_gb - 0.4, source[1], x_gb + 0.4, source[3]), "m2", "m3")
    w, l = size["rgb"]
    rgb = resistor(cell, x_gb + 2.0, source[3] - l, "rppd", w, l)
    w, l = size["rg1"]
    rg1 = resistor(cell, x_gb + 6.0, cc1["bottom"][1] - 3.0, "rhigh", w, l, horizontal=True)
    for end in (rgb["b"], rg1["a"]):
        stack(cell, end, "m1", "m3")
    box(cell, "m3", x_gb - 0.4, source[1], x_gb + 0.4, rg1["a"][3])
    box(cell, "m3", x_gb - 0.4, rgb["b"][1], rgb["b"][2], rgb["b"][3])
    box(cell, "m3", x_gb - 0.4, rg1["a"][1], rg1["a"][2], rg1["a"][3])
    stack(cell, rg1["b"], "m1", "m5")
    box(cell, "m5", rg1["b"][0], rg1["b"][1], rg1["b"][2], cc1["bottom"][1] + 1.0)
    box(cell, "m1", mgb["ring"][0], rgb["a"][1], rgb["a"][2], rgb["a"][3])
    box(cell, "m1", mgb["ring"][0], rgb["a"][1], mgb["ring"][0] + 0.5, mgb["ring"][1] + 0.5)

    # local substrate ties joined to the array's ring on Metal2
    y_link = ring[1] - 4.0
    for tie, x in ((mgb["ring"], mgb["ring"][0] + 1.0), (vss, vss[0] + 0.25), (ring_n1, ring_n1[0] + 0.25)):
        box(cell, "m2", x - 0.3, tie[3] - 0.5, x + 0.3, y_link + 0.3)
        cuts(cell, "via1", (x - 0.25, tie[3] - 0.45, x + 0.25, tie[3] - 0.05), 0.19, 0.22)
    box(cell, "m2", mgb["ring"][0] + 0.7, y_link - 0.3, max(vss[0] + 0.55, ring[0] + 0.5), y_link + 0.3)
    box(cell, "m2", ring[0], y_link - 0.3, ring[0] + 0.5, ring[1] + 0.5)
    cuts(cell, "via1", (ring[0], ring[1] + 0.05, ring[0] + 0.5, ring[1] + 0.45), 0.19, 0.22)
    return cell


# ==========================================================================
# Output
# ==========================================================================

COLOUR = {"nwell": "#d8d8b0", "activ": "#2e8b57", "psd": "#f0c0c0", "poly": "#cc2020",
          "m1": "#3050d0", "m2": "#a040c0", "m3": "#20a0a0", "m4": "#c08020",
          "m5": "#808080", "mim": "#e0e040", "tm1": "#e07020", "polyres": "#ff6060"}


def plot(cell, path):
    """Layer plot of a drawn cell; make layout-plot generates doc/layout_*.png with it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=(6.5, 6.5), dpi=100)
    polygons = cell.get_polygons()
    for name, colour in COLOUR.items():
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == LAYER[name]]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um, drawn by layout/goshrx_core.py")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_lna, draw_hpf1):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw(lib)
        lib.write_gds(out / f"{cell.name}.gds")
        print(f"wrote build/gds/{cell.name}.gds")
        if "--png" in sys.argv:
            folder = Path(sys.argv[sys.argv.index("--png") + 1])
            path = folder / f"layout_{cell.name.removeprefix('goshrx_')}.png"
            plot(cell, path)
            print(f"wrote {path}")


if __name__ == "__main__":
    main()
