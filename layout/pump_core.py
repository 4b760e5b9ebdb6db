#!/usr/bin/env python3
import argparse
from pathlib import Path

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvntm": (125, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ohm a square, and ohm a cut from Magic's sky130A extraction tables
SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT_OHMS = {"ndc": 185.0, "pdc": 585.0, "mcon": 9.3, "via": 4.5, "via2": 3.41}
BUDGET = 50.0

SD = 0.29
TRACK_PITCH = 0.6
BAND_TRACKS = 14

shapes = []
labels = []
pins = {"band": [], "high": []}
paths = {}
flip = False
SWAP = {}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def net(name):
    return SWAP.get(name, name) if flip else name


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    if flip:
        x0, x1 = -x1, -x0
    shapes.append((layer, snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(layer, x0, y0, x1, y1, size, space):
    """centred array of cuts inside the box, returns the count and the y extent"""
    pitch = size + space
    nx = max(1, int((x1 - x0 + space + 1e-6) // pitch))
    ny = max(1, int((y1 - y0 + space + 1e-6) // pitch))
    sx = snap((x0 + x1 - nx * pitch + space) / 2)
    sy = snap((y0 + y1 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
    return nx * ny, (sy, sy + ny * pitch - space)


def pin(channel, name, x, y, direction):
    pins[channel].append((net(name), snap(-x if flip else x), snap(y), direction))


def label(name, layer, x, y):
    labels.append((name, layer, snap(-x if flip else x), snap(y)))


def wire(path, layer, length, width):
    if not flip:
        paths.setdefault(path, []).append((f"{layer} {length:.1f}/{width:.2f}", SHEET[layer] * length / width))


def cut(path, kind, count):
    if not flip:
        paths.setdefault(path, []).append((f"{count} {kind}", CUT_OHMS[kind] / count))


def rail(path, length, widths):
    """met1 and met2 in parallel"""
    siemens = sum(width / (SHEET[layer] * length) for layer, width in widths)
    paths.setdefault(path, []).append((f"met1+met2 {length:.1f}", 1 / siemens))


# devices

def strip(x0, y0, w, l, lengths):
    """diffusion with a gate between neighbouring lengths, returns node centres and gate spans"""
    centres, gates = [], []
    x = x0
    for i, length in enumerate(lengths):
        centres.append(x + length / 2)
        x += length
        if i < len(lengths) - 1:
            gates.append((x, x + l))
            box("poly", x, y0, x + l, y0 + w)
            x += l
    box("diff", x0, y0, x, y0 + w)
    return centres, gates, x


def contact(xc, y0, y1, down=None, up=None):
    count, (c0, c1) = cuts("licon", xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04, 0.17, 0.17)
    l0, l1 = min(y0, c0 - 0.08), max(y1, c1 + 0.08)
    box("li", xc - 0.085, l0, xc + 0.085, l1)
    mcons, (m0, m1) = cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.19)
    s0 = m0 - 0.06 if down is None else min(m0 - 0.06, down)
    s1 = m1 + 0.06 if up is None else max(m1 + 0.06, up)
    box("met1", xc - 0.13, s0, xc + 0.13, s1)
    return count, mcons


def stack(xc, y0, y1):
    """via and via2 columns within y0..y1, from a met1 stub to the met3 above"""
    vias, (a0, a1) = cuts("via", xc - 0.075, y0, xc + 0.075, y1, 0.15, 0.17)
    box("met1", xc - 0.13, a0 - 0.085, xc + 0.13, a1 + 0.085)
    vias2, (b0, b1) = cuts("via2", xc - 0.1, y0, xc + 0.1, y1, 0.2, 0.2)
    box("met2", xc - 0.15, min(a0, b0) - 0.085, xc + 0.15, max(a1, b1) + 0.085)
    return vias, vias2


def node(xc, y0, y1, kind, counts, vias=None):
    """a source or drain on a switch or plate path, counting its cuts"""
    licons, mcons = contact(xc, y0, y1)
    counts[kind] = counts.get(kind, 0) + licons
    counts["mcon"] = counts.get("mcon", 0) + mcons
    if vias:
        v1, v2 = stack(xc, *vias)
        counts["via"] = counts.get("via", 0) + v1
        counts["via2"] = counts.get("via2", 0) + v2


def head(xc, yc, npc=True):
    box("poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
    box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    if npc:
        box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box("li", xc - 0.185, yc - 0.085, xc + 0.185, yc + 0.085)
    box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    box("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)


def gate_bar(gates, edge, side, pad, offset=0.16, npc=True):
    """poly bar joining gates beyond one diffusion edge, contacted at x pad"""
    near, far = edge + side * offset, edge + side * (offset + 0.33)
    head(pad, (near + far) / 2, npc)
    box("poly", min(gates[0][0], pad - 0.135), near, max(gates[-1][1], pad + 0.135), far)
    for g0, g1 in gates:
        box("poly", g0, edge, g1, far)
    return (near + far) / 2


def endcaps(gates, edge, side):
    for g0, g1 in gates:
        box("poly", g0, edge, g1, edge + side * 0.13)


def tap_ring(x0, y0, x1, y1, kind, metal_sides="lrtb", width=0.41):
    """tap ring inside the box, li all round and met1 on the named sides"""
    sides = {
        "l": (x0, y0, x0 + width, y1), "r": (x1 - width, y0, x1, y1),
        "b": (x0, y0, x1, y0 + width), "t": (x0, y1 - width, x1, y1),
    }
    for key, (a, b, c, d) in sides.items():
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box("psdm" if kind == "p" else "nsdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        inset = 0.12 if key in "lr" else 0.5
        cuts("licon", a + inset, b + 0.12, c - inset, d - 0.12, 0.17, 0.17)
        if key in metal_sides:
            cuts("mcon", a + inset, b + 0.12, c - inset, d - 0.12, 0.17, 0.19)
            box("met1", a + 0.06, b + 0.06, c - 0.06, d - 0.06)


# 1.8 V band: vdd rail, p row, routing channel, n row, vss rail

P_TOP = 2.91
CHANNEL = P_TOP + 1.1
N_BOTTOM = CHANNEL + TRACK_PITCH * (BAND_TRACKS - 1) + 0.3 + 1.1
VDD_RAIL = (0.0, 0.41)
VSS_RAIL = (N_BOTTOM + 2.5, N_BOTTOM + 2.91)
BAND_TOP = VSS_RAIL[1] + 0.1


def segment(x, up_b, dn, counts):
    """one driver segment from x, with its pull-up under the channel and pull-down over it"""
    y0 = P_TOP - 1.0
    centres, gates, x_end = strip(x, y0, 1.0, 0.15, [SD] * 11)
    for i, xc in enumerate(centres):
        if i in (1, 3):
            contact(xc, y0, P_TOP, down=VDD_RAIL[1] - 0.1)
        elif i % 2 == 0:
            contact(xc, y0, P_TOP, up=P_TOP + 0.86)
        else:
            node(xc, y0, P_TOP, "pdc", counts["up"], (y0, P_TOP))
    box("met1", centres[0] - 0.13, P_TOP + 0.6, centres[-1] + 0.13, P_TOP + 0.86)
    endcaps(gates, y0, -1)
    yc = gate_bar(gates[:4], P_TOP, 1, x - 0.32, npc=False)
    gate_bar(gates[4:], P_TOP, 1, x_end + 0.32, npc=False)
    pin("band", "vctrl", x - 0.32, yc, 1)
    pin("band", up_b, x_end + 0.32, yc, 1)

    # switch then starve, the heads outside the pull-up heads
    ends = []
    for x0, w, gate in ((x - 0.45, 0.5, dn), (x + 3.09, 0.75, "vctrl_n")):
        y1 = N_BOTTOM + w
        centres, gates, x_end = strip(x0, N_BOTTOM, w, 0.15, [SD] * 5)
        for i, xc in enumerate(centres):
            if i % 2 == 0:
                contact(xc, N_BOTTOM, y1, down=N_BOTTOM - 0.86)
            elif gate == "vctrl_n":
                contact(xc, N_BOTTOM, y1, up=VSS_RAIL[0] + 0.1)
            else:
                node(xc, N_BOTTOM, y1, "ndc", counts["down"], (N_BOTTOM, y1))
        endcaps(gates, y1, 1)
        pad = x0 - 0.32 if gate == dn else x_end + 0.32
        yc = gate_bar(gates, N_BOTTOM, -1, pad, npc=False)
        pin("band", gate, pad, yc, -1)
        ends.append(centres)
    box("met1", ends[0][0] - 0.13, N_BOTTOM - 0.86, ends[1][-1] + 0.13, N_BOTTOM - 0.6)


def lengths(nodes):
    return [0.29 if n in ("vdd", "vss") else 0.45 if n is None else 0.7 for n in nodes]


def logic(x1, row, w, nodes, gates):
    """a thin-oxide strip ending at x1, with a head under every gate"""
    sizes = lengths(nodes)
    x0 = x1 - sum(sizes) - 0.15 * len(gates)
    edge, side = (P_TOP, 1) if row == "p" else (N_BOTTOM, -1)
    y0 = P_TOP - w if row == "p" else N_BOTTOM
    centres, spans, _ = strip(x0, y0, w, 0.15, sizes)
    for xc, name in zip(centres, nodes):
        if name == "vdd":
            contact(xc, y0, y0 + w, down=VDD_RAIL[1] - 0.1)
        elif name == "vss":
            contact(xc, y0, y0 + w, up=VSS_RAIL[0] + 0.1)
        elif name is not None:
            contact(xc, y0, y0 + w)
            pin("band", name, xc, y0 + w / 2, side)
    endcaps(spans, edge - side * w, -side)
    for (g0, g1), name in zip(spans, gates):
        yc = gate_bar([(g0, g1)], edge, side, (g0 + g1) / 2, npc=False)
        pin("band", name, (g0 + g1) / 2, yc, side)
    return x0


def riser_xs(x1, nodes):
    sizes = lengths(nodes)
    x = x1 - sum(sizes) - 0.15 * (len(nodes) - 1)
    xs = []
    for i, (size, name) in enumerate(zip(sizes, nodes)):
        if name not in ("vdd", "vss", None):
            xs.append(x + size / 2)
        x += size
        if i < len(nodes) - 1:
            xs.append(x + 0.075)
            x += 0.15
    return xs


def place(x1, row, w, nodes, gates):
    """draws a strip leftwards from x1, slid clear of the risers already placed"""
    taken = [-p[1] if flip else p[1] for p in pins["band"]]
    while any(abs(t - r) < 0.45 for t in taken for r in riser_xs(x1, nodes)):
        x1 -= 0.05
    return logic(x1, row, w, nodes, gates) - 0.6


def driver_half(x):
    """plate 1 gates, kick, hold and drivers from the centre outwards; drawn mirrored for plate 2"""
    p_row = [
        (1.0, ["vdd", "kick1"], ["up1_b"]),
        (1.0, ["vdd", "down1_high"], ["up2_high_b"]),
        (1.0, ["vdd", "down1"], ["up2_b"]),
        (2.0, ["vdd", "up1_high_b", "vdd"], ["phi1", "en_high"]),
        (2.0, ["vdd", "up1_b", "vdd"], ["phi1", "en"]),
    ]
    n_row = [
        (0.42, ["vss", "kick1"], ["en_b"]),
        (0.5, ["vss", "kick1"], ["down1"]),
        (0.5, ["vss", "down1_high"], ["up2_high_b"]),
        (0.5, ["vss", "down1"], ["up2_b"]),
        (2.0, ["up1_high_b", None, "vss"], ["en_high", "phi1"]),
        (2.0, ["up1_b", None, "vss"], ["en", "phi1"]),
    ]
    ends = []
    for row, strips in (("p", p_row), ("n", n_row)):
        left = x
        for w, nodes, gates in strips:
            left = place(left, row, w, nodes, gates)
        ends.append(left)
    x = min(ends)

    # plate hold
    counts = {"up": {}, "down": {}}
    hold_right = x
    centres, spans, _ = strip(x - 0.73, N_BOTTOM, 1.0, 0.15, [SD, SD])
    node(centres[0], N_BOTTOM, N_BOTTOM + 1.0, "ndc", {}, (N_BOTTOM, N_BOTTOM + 1.0))
    contact(centres[1], N_BOTTOM, N_BOTTOM + 1.0, up=VSS_RAIL[0] + 0.1)
    endcaps(spans, N_BOTTOM + 1.0, 1)
    gate = (spans[0][0] + spans[0][1]) / 2
    pin("band", "en_b", gate, gate_bar(spans, N_BOTTOM, -1, gate, npc=False), -1)
    x -= 0.73 + 1.2

    # eight segments on a 6.8 pitch, segment 0 outermost
    for k in range(8):
        outer = k == 7
        segment(x - 5.6 - k * 6.8, "up1_b" if outer else "up1_high_b", "down1" if outer else "down1_high", counts)
    array_left = x - 5.6 - 7 * 6.8 - 0.9
    bottom, top = P_TOP - 1.35, N_BOTTOM + 1.35
    box("met3", array_left, bottom, hold_right + 0.3, top)
    label(net("cbot1"), "met3", array_left + 1.0, (top + bottom) / 2)

    # current enters the plate sheet along its length, so half its length is counted
    for side, kind in (("up", "pdc"), ("down", "ndc")):
        wire(f"cbot1 {side}", "met3", (hold_right - array_left) / 2, top - bottom)
        for key in (kind, "mcon", "via", "via2"):
            cut(f"cbot1 {side}", key, counts[side][key])
    return array_left, (array_left + hold_right) / 2


def centre_logic(x):
    """enable decode and the vctrl_n replica, shared by both plates"""
    for row, strips in (
        ("p", [
            (0.84, ["vdd", "en_b"], ["en"]),
            (0.84, ["vdd", "high_b", "vdd"], ["en", "seg_hi"]),
            (0.84, ["vdd", "en_high"], ["high_b"]),
            (1.0, ["vdd", None, "vctrl_n"], ["vctrl", "en_b"]),
        ]),
        ("n", [
            (0.42, ["vss", "en_b"], ["en"]),
            (0.84, ["high_b", None, "vss"], ["en", "seg_hi"]),
            (0.42, ["vss", "en_high"], ["high_b"]),
            (0.5, ["vctrl_n", "replica_n"], ["en"]),
            (0.75, ["replica_n", "vss"], ["vctrl_n"]),
            (0.42, ["vctrl_n", "vss"], ["en_b"]),
        ]),
    ):
        left = x
        for w, nodes, gates in strips:
            left = place(left, row, w, nodes, gates)
        assert left > -x, f"centre {row} row reaches {left:.2f}"


def check_pins(channel):
    risers = sorted((p for p in pins[channel] if p[3]), key=lambda p: p[1])
    for a, b in zip(risers, risers[1:]):
        if b[1] - a[1] < 0.4 and a[0] != b[0]:
            raise SystemExit(f"{channel} risers too close: {a} {b}")


def assign_tracks(channel, y_first, fixed=()):
    """a met2 track for each net, shared by nets whose spans do not overlap, the fixed nets first"""
    spans = {}
    for name, x, _, _ in pins[channel]:
        lo, hi = spans.get(name, (x, x))
        spans[name] = (min(lo, x), max(hi, x))
    used, track = [], {}
    for k, name in enumerate(fixed):
        used.append((k, *spans[name]))
        track[name] = y_first + TRACK_PITCH * k
    for name in sorted(set(spans) - set(fixed), key=lambda n: (spans[n][0] - spans[n][1], n)):
        lo, hi = spans[name]
        k = 0
        while any(t == k and lo - 0.8 < h and hi + 0.8 > l for t, l, h in used):
            k += 1
        used.append((k, lo, hi))
        track[name] = y_first + TRACK_PITCH * k
    for name, (lo, hi) in spans.items():
        box("met2", lo - 0.25, track[name] - 0.15, hi + 0.25, track[name] + 0.15)
    for name, x, y, direction in pins[channel]:
        yc = track[name]
        if direction:
            box("via", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)
            box("met1", x - 0.13, min(y, yc - 0.16), x + 0.13, max(y, yc + 0.16))
        else:
            box("via2", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
    return track, spans


# 5 V switches: a deep n-well with the two isolated p-wells, and the two output n-wells above

HOLE = (-11.3, -1.0)
C_X = HOLE[0] + 1.71
PW_X = C_X + 1.87 + 1.1
O_X = -27.965
S_X = O_X + 6.61 + 1.6
NW_RIGHT = -1.5
EDGE = -34.0
TRUNK = (EDGE, EDGE + 2.5)


def pwell_half(ypd):
    """charge switch and its p-well selectors in pw1, half of the shared deep n-well"""
    xd = -HOLE[0] + 1.5
    top = ypd + 18.91
    box("dnwell", -xd, ypd, 0, top)
    box("nwell", -xd - 0.5, ypd - 0.5, -xd + 1.5, top + 0.5)
    box("nwell", -xd - 0.5, ypd - 0.5, 0, ypd + 1.5)
    box("nwell", -xd - 0.5, top - 1.5, 0, top + 0.5)
    box("nwell", -1.0, ypd - 0.5, 0, top + 0.5)

    # vdd taps in the ring and the divider
    tap_ring(-xd + 0.295, ypd + 0.295, xd - 0.295, top - 0.295, "n", metal_sides="lrb")
    box("tap", -0.205, ypd + 0.295, 0, top - 0.295)
    box("li", -0.205, ypd + 0.295, 0, top - 0.295)
    box("nsdm", -0.33, ypd + 0.17, 0, top - 0.17)
    cuts("licon", -0.085, ypd + 0.8, 0.085, top - 0.8, 0.17, 0.17)
    cuts("mcon", -0.085, ypd + 0.8, 0.085, top - 0.8, 0.17, 0.19)
    box("met1", -0.145, ypd + 0.35, 0, top - 0.7)
    tap_ring(-xd - 1.41, ypd - 1.41, xd + 1.41, top + 1.41, "p", metal_sides="lrb")

    hole_y0, hole_y1 = ypd + 1.5, top - 1.5
    sy = hole_y0 + 2.2
    tap_ring(HOLE[0] + 0.5, hole_y0 + 0.5, HOLE[1] - 0.5, hole_y1 - 0.5, "p", metal_sides="lrb")
    label(net("pw1"), "met1", HOLE[0] + 0.705, (hole_y0 + hole_y1) / 2)

    # charge switch, two fingers of 12: ctop1, vdd_charge1, ctop1
    plate, supply = {}, {}
    centres, gates, c_end = strip(C_X, sy, 12.0, 0.5, [SD] * 3)
    for i, xc in enumerate(centres):
        if i == 1:
            node(xc, sy, sy + 12.0, "ndc", supply, (sy, sy + 5.7))
        else:
            node(xc, sy, sy + 12.0, "ndc", plate, (sy + 6.4, sy + 12.0))
    endcaps(gates, sy, -1)
    pin("high", "ctop2", C_X - 0.32, gate_bar(gates, sy + 12.0, 1, C_X - 0.32), 1)
    box("hvntm", C_X - 0.185, sy - 0.185, c_end + 0.185, sy + 12.185)
    box("nsdm", C_X - 0.125, sy - 0.125, c_end + 0.125, sy + 12.125)

    # p-well selectors: pw1, ctop1 (gate vdd), pw1, vdd (gate ctop1), pw1
    centres, gates, p_end = strip(PW_X, sy, 10.0, 0.5, [SD] * 5)
    for i, xc in enumerate(centres):
        if i % 2 == 0:
            contact(xc, sy, sy + 10.0, down=hole_y0 + 0.6)
        else:
            node(xc, sy, sy + 10.0, "ndc", {}, (sy, sy + 10.0))
    endcaps(gates[2:], sy, -1)
    endcaps(gates[:2], sy + 10.0, 1)
    pin("high", "ctop1", p_end + 0.32, gate_bar(gates[2:], sy + 10.0, 1, p_end + 0.32), 1)
    # the vdd gates pass under the others to a head that drops onto the vdd strap
    yv = gate_bar(gates[:2], sy, -1, p_end + 0.32, offset=0.47)
    box("via", p_end + 0.245, yv - 0.075, p_end + 0.395, yv + 0.075)
    box("met2", p_end + 0.135, yv - 0.185, p_end + 0.505, yv + 0.185)
    box("via2", p_end + 0.22, yv - 0.1, p_end + 0.42, yv + 0.1)
    box("hvntm", PW_X - 0.185, sy - 0.185, p_end + 0.185, sy + 10.185)
    box("nsdm", PW_X - 0.125, sy - 0.125, p_end + 0.125, sy + 10.125)

    # straps: vdd_charge1 low on the charge switch, ctop1 high and over the left selector,
    # vdd over the right selector into the vdd trunk on the divider
    split = centres[2]
    box("met3", EDGE, sy - 0.2, c_end + 0.2, sy + 5.7)
    box("met3", EDGE, sy + 6.2, split - 0.25, sy + 12.1)
    box("met3", PW_X - 0.2, sy - 0.1, split - 0.25, sy + 12.1)
    box("met3", split + 0.25, sy - 0.1, -0.8, sy + 10.1)
    box("met3", split + 0.25, yv - 0.3, p_end + 0.6, sy)
    label(net("vdd_charge1"), "met3", EDGE + 0.5, sy + 2.8)
    cuts("via", -0.075, sy, 0.075, sy + 10.0, 0.15, 0.17)
    box("met2", -0.15, sy - 0.1, 0, sy + 10.1)
    cuts("via2", -0.1, sy, 0.1, sy + 10.0, 0.2, 0.2)

    # stubs take current along their length, so a third of it is counted
    wire("vdd_charge1", "met3", C_X + 0.935 - (EDGE + 0.5), 5.9)
    wire("vdd_charge1", "met1", 12.0 / 3, 0.26)
    for kind, count in supply.items():
        cut("vdd_charge1", kind, count)
    return sy, plate


def nwell_half(yn, track_y):
    """output switch and its n-well selectors in nw1"""
    left, top = O_X - 1.71, yn + 18.91
    box("nwell", left, yn, NW_RIGHT, top)
    tap_ring(left + 0.5, yn + 0.5, NW_RIGHT - 0.5, top - 0.5, "n", metal_sides="lrt")
    label(net("nw1"), "met1", left + 0.705, yn + 9.0)
    tap_ring(left - 0.91, yn - 0.91, -left + 0.91, top + 0.91, "p", metal_sides="lrt")
    box("tap", -0.205, yn - 0.91, 0, top + 0.91)
    box("li", -0.205, yn - 0.91, 0, top + 0.91)
    box("psdm", -0.33, yn - 1.035, 0, top + 1.035)
    cuts("licon", -0.085, yn - 0.4, 0.085, top + 0.4, 0.17, 0.17)
    sy = yn + 2.2

    # output switch, eight fingers of 15: ctop1 on even nodes, vout_switch1 on odd
    plate, supply = {}, {}
    centres, gates, o_end = strip(O_X, sy, 15.0, 0.5, [SD] * 9)
    for i, xc in enumerate(centres):
        if i % 2 == 0:
            node(xc, sy, sy + 15.0, "pdc", plate, (sy, sy + 7.0))
        else:
            node(xc, sy, sy + 15.0, "pdc", supply, (sy + 8.0, sy + 15.0))
    endcaps(gates, sy + 15.0, 1)
    pin("high", "ctop2", o_end + 0.32, gate_bar(gates, sy, -1, o_end + 0.32), -1)
    box("psdm", O_X - 0.125, sy - 0.125, o_end + 0.125, sy + 15.125)

    # selectors: nw1 on even nodes, ctop1 then vout on odd nodes
    centres, gates, s_end = strip(S_X, sy, 10.0, 0.5, [SD] * 21)
    for i, xc in enumerate(centres):
        if i % 2 == 0:
            contact(xc, sy, sy + 10.0, up=top - 0.6)
        else:
            node(xc, sy, sy + 10.0, "pdc", {}, (sy, sy + 10.0))
    endcaps(gates, sy + 10.0, 1)
    pin("high", "vout", S_X - 0.32, gate_bar(gates[:10], sy, -1, S_X - 0.32), -1)
    pin("high", "ctop1", s_end + 0.32, gate_bar(gates[10:], sy, -1, s_end + 0.32), -1)
    box("psdm", S_X - 0.125, sy - 0.125, s_end + 0.125, sy + 10.125)
    split = centres[10]

    # straps: ctop1 low on the output switch and over the left selectors, vout_switch1 high,
    # vout over the right selectors with a drop onto its gate track
    box("met3", EDGE, sy - 0.2, o_end + 0.2, sy + 7.1)
    box("met3", o_end, sy - 0.2, S_X, sy + 7.1)
    box("met3", S_X - 0.2, sy - 0.2, split - 0.25, sy + 10.2)
    box("met3", EDGE, sy + 7.9, o_end + 0.2, sy + 15.2)
    box("met3", split + 0.25, sy - 0.2, s_end + 0.2, sy + 10.2)
    box("met3", s_end - 1.8, track_y - 0.3, s_end - 0.2, sy)
    pin("high", "vout", s_end - 1.0, track_y, 0)
    label(net("vout_switch1"), "met3", EDGE + 0.5, sy + 11.5)
    label("vout", "met3", s_end - 1.0, sy + 5.0)

    middle = (O_X + o_end) / 2
    wire("vout_switch1", "met3", middle - (EDGE + 0.5), 7.3)
    wire("vout_switch1", "met1", 15.0 / 3, 0.26 * 4)
    for kind, count in supply.items():
        cut("vout_switch1", kind, count)
    return sy, plate, middle


def build(out, plot):
    global flip
    for name in ("cbot1", "ctop1", "pw1", "nw1", "vdd_charge1", "vout_switch1", "kick1", "phi1",
                 "up1_b", "up1_high_b", "down1", "down1_high"):
        other = name.replace("1", "2", 1)
        SWAP[name], SWAP[other] = other, name

    # band, plate 1 on the left
    for flip in (False, True):
        array_left, array_middle = driver_half(-10.3)
    flip = False
    centre_logic(9.7)
    check_pins("band")
    # each starve bias runs between the two phases' up tracks, so their edges couple into it
    # equally and opposite, and the pull-downs of both plates see the same vctrl_n
    track, spans = assign_tracks("band", CHANNEL + 0.15,
                                 ("up1_b", "vctrl_n", "up2_b", "up1_high_b", "vctrl", "up2_high_b"))
    assert len(set(track.values())) <= BAND_TRACKS, "band channel is full"
    half = -array_left + 1.2

    box("nwell", -half, -0.4, half, P_TOP + 0.3)
    box("tap", -half + 0.4, VDD_RAIL[0], half - 0.4, VDD_RAIL[1])
    box("li", -half + 0.4, VDD_RAIL[0], half - 0.4, VDD_RAIL[1])
    cuts("licon", -half + 0.5, 0.12, half - 0.5, 0.29, 0.17, 0.17)
    cuts("mcon", -half + 0.5, 0.12, half - 0.5, 0.29, 0.17, 0.19)
    box("met1", -half + 0.4, VDD_RAIL[0] - 0.1, half - 0.4, VDD_RAIL[1] + 0.1)
    box("nsdm", -half + 0.275, -0.125, half - 0.275, 0.66)
    box("psdm", -half + 0.275, 0.66, half - 0.275, P_TOP + 0.3)
    box("nsdm", -half + 0.275, N_BOTTOM - 0.3, half - 0.275, VSS_RAIL[0] - 0.25)
    box("psdm", -half - 0.125, VSS_RAIL[0] - 0.25, half + 0.125, VSS_RAIL[1] + 0.125)
    box("tap", -half, VSS_RAIL[0], half, VSS_RAIL[1])
    box("li", -half, VSS_RAIL[0], half, VSS_RAIL[1])
    cuts("licon", -half + 0.5, VSS_RAIL[0] + 0.12, half - 0.5, VSS_RAIL[1] - 0.12, 0.17, 0.17)
    cuts("mcon", -half + 0.5, VSS_RAIL[0] + 0.12, half - 0.5, VSS_RAIL[1] - 0.12, 0.17, 0.19)
    # met2 over both rails, clear of the vdd trunk's own vias
    for y0, y1, m0, m1 in ((-0.045, 0.455, -0.4, 1.6), (VSS_RAIL[0] - 0.045, VSS_RAIL[1] + 0.045,
                                                        VSS_RAIL[0] - 0.55, VSS_RAIL[1] + 1.0)):
        box("met2", -half, m0, half, m1)
        for side in (-1, 1):
            cuts("via", side * 1.0, y0, side * (half - 0.6), y1, 0.15, 0.17)
    # one npc strip a row, since the heads are closer than the npc spacing
    box("npc", -half, P_TOP + 0.14, half, P_TOP + 0.51)
    box("npc", -half, N_BOTTOM - 0.51, half, N_BOTTOM - 0.14)

    # switches, their wells, and the ctop1 trunk that joins them and lands on the gate tracks
    ypd = BAND_TOP + 1.5 + 1.41
    yn = ypd + 18.91 + 5.0
    high_y = ypd + 18.91 + 1.7
    port_y = yn - 1.0
    for flip in (False, True):
        charge_y, charge = pwell_half(ypd)
        output_y, output, middle = nwell_half(yn, high_y)
        box("met3", TRUNK[0], charge_y + 6.2, TRUNK[1], output_y + 7.1)
        pin("high", "ctop1", sum(TRUNK) / 2, high_y, 0)
        label(net("ctop1"), "met3", sum(TRUNK) / 2, port_y)
    flip = False
    check_pins("high")
    assign_tracks("high", high_y)
    top = yn + 18.91 + 0.91
    box("hvi", EDGE - 1.0, ypd - 1.7, -EDGE + 1.0, top + 0.3)

    trunk = TRUNK[1] - TRUNK[0]
    wire("ctop1 charge", "met3", port_y - (charge_y + 9.15), trunk)
    wire("ctop1 charge", "met3", C_X + 0.935 - sum(TRUNK) / 2, 5.9)
    wire("ctop1 charge", "met1", 12.0 / 3, 0.26 * 2)
    for kind, count in charge.items():
        cut("ctop1 charge", kind, count)
    wire("ctop1 output", "met3", output_y + 3.45 - port_y, trunk)
    wire("ctop1 output", "met3", middle - sum(TRUNK) / 2, 7.3)
    wire("ctop1 output", "met1", 15.0 / 3, 0.26 * 5)
    for kind, count in output.items():
        cut("ctop1 output", kind, count)

    # vdd trunk from the band rail to the deep n-well ring and divider
    box("met3", -0.8, VDD_RAIL[0] - 0.1, 0.8, ypd + 18.0)
    for y0, y1 in ((VDD_RAIL[0] - 0.05, VDD_RAIL[1] + 0.05), (ypd + 0.35, ypd + 0.65)):
        cuts("via", -0.6, y0, 0.6, y1, 0.15, 0.17)
        box("met2", -0.7, y0 - 0.05, 0.7, y1 + 0.05)
        cuts("via2", -0.6, y0, 0.6, y1, 0.2, 0.2)

    # block guard ring, joined to the band rail and the switch rings
    ring = (-half - 1.3, -1.31, half + 1.3, top + 1.5)
    tap_ring(*ring, "p")
    box("met1", ring[0], VSS_RAIL[0] - 0.1, ring[2], VSS_RAIL[1] + 0.1)
    for flip in (False, True):
        box("met1", ring[0] + 0.2, yn + 9.0, O_X - 2.3, yn + 9.5)
        box("met1", ring[0] + 0.2, ypd + 9.0, -14.0, ypd + 9.5)
    flip = False

    # the supplies enter the rails at the centre (vdd) and at the ring (vss), up to the array middle
    rail("vdd rail", -array_middle, [("met1", 0.61), ("met2", 2.0)])
    rail("vss rail", array_middle - ring[0], [("met1", 0.61), ("met2", 1.96)])
    for name, parts in (("charge path", ("vdd_charge1", "ctop1 charge", "cbot1 down", "vss rail")),
                        ("delivery path", ("vdd rail", "cbot1 up", "ctop1 output", "vout_switch1"))):
        paths[name] = [(part, sum(ohms for _, ohms in paths[part])) for part in parts]

    for name in ("phi1", "phi2", "seg_hi", "en", "vctrl", "kick1", "kick2"):
        label(name, "met2", spans[name][0], track[name])
    label("vdd", "met1", 0.0, 0.205)
    label("vss", "met1", ring[0] + 0.2, (ring[1] + ring[3]) / 2)
    write(out, ring)
    if plot:
        render(out, plot)


def write(out, ring):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("pump_core")
    by_layer = {}
    for layer, x0, y0, x1, y1 in shapes:
        by_layer.setdefault(layer, set()).add((x0, y0, x1, y1))
    for layer, rects in by_layer.items():
        number, datatype = LAYERS[layer]
        polygons = [gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype) for x0, y0, x1, y1 in rects]
        if layer not in ("licon", "mcon", "via", "via2"):
            polygons = gdstk.boolean(polygons, [], "or", precision=1e-3, layer=number, datatype=datatype)
        cell.add(*polygons)
    for name, layer, x, y in labels:
        cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)

    print(f"pump_core {ring[2] - ring[0]:.1f} x {ring[3] - ring[1]:.1f} um")
    print("wire resistance of plate 1 from drawn squares and cut counts (plate 2 is its mirror image)")
    for path, parts in paths.items():
        total = sum(ohms for _, ohms in parts)
        if path.endswith(" path"):
            verdict = "within" if total <= BUDGET else "OVER"
            print(f"  {path:<13} {total:6.2f} ohm  {verdict} its {BUDGET:.0f} ohm of wiring: "
                  + " + ".join(what for what, _ in parts))
            continue
        detail = ", ".join(f"{what} {ohms:.2f}" for what, ohms in parts)
        print(f"  {path:<13} {total:6.2f} ohm  {detail}")


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1200, 560)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", type=Path, default=Path("build/gds/pump_core.gds"))
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args()
    build(args.out, args.plot)
