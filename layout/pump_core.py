#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "hvntm": (125, 20),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

SHEET = {"li": 12.8, "met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT_OHMS = {"ndc": 185.0, "pdc": 585.0, "mcon": 9.3, "via": 4.5, "via2": 3.41}

# thin and thick gate pitch, both with 0.29 contacted source and drain
SD = 0.29
TRACK_PITCH = 0.6
BAND_TRACKS = 20

shapes = []
labels = []
pins = {"band": [], "high": []}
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
    """centred array of square cuts inside the box, returns the count"""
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


# devices

def strip(x0, y0, w, l, lengths):
    """diffusion with a gate between every pair of lengths, returns node centres and gate spans"""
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
    """licon, li and mcon over one source or drain, with a met1 stub that may run on"""
    count, (c0, c1) = cuts("licon", xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04, 0.17, 0.17)
    l0, l1 = min(y0, c0 - 0.08), max(y1, c1 + 0.08)
    box("li", xc - 0.085, l0, xc + 0.085, l1)
    mcons, (m0, m1) = cuts("mcon", xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06, 0.17, 0.19)
    s0 = m0 - 0.06 if down is None else min(m0 - 0.06, down)
    s1 = m1 + 0.06 if up is None else max(m1 + 0.06, up)
    box("met1", xc - 0.13, s0, xc + 0.13, s1)
    return count, mcons


def stack(xc, y0, y1):
    """via and via2 columns within y0..y1 from a met1 stub up to met3, returns the cut counts"""
    vias, (a0, a1) = cuts("via", xc - 0.075, y0, xc + 0.075, y1, 0.15, 0.17)
    box("met1", xc - 0.13, a0 - 0.085, xc + 0.13, a1 + 0.085)
    vias2, (b0, b1) = cuts("via2", xc - 0.1, y0, xc + 0.1, y1, 0.2, 0.2)
    box("met2", xc - 0.15, min(a0, b0) - 0.085, xc + 0.15, max(a1, b1) + 0.085)
    return vias, vias2


def poly_pad(xc, yc):
    """contacted poly head 0.33 tall, with li, mcon and a met1 landing"""
    box("poly", xc - 0.135, yc - 0.165, xc + 0.135, yc + 0.165)
    box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    if not BAND_ROW[0] < yc < BAND_ROW[1]:
        box("npc", xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    box("li", xc - 0.185, yc - 0.085, xc + 0.185, yc + 0.085)
    box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
    box("met1", xc - 0.13, yc - 0.16, xc + 0.13, yc + 0.16)


def gate_bar(gates, edge, side, pad=None, offset=0.16):
    """poly bar joining gates beyond the diffusion edge on one side, with a head at x pad"""
    near, far = (edge + side * offset, edge + side * (offset + 0.33))
    x0, x1 = gates[0][0], gates[-1][1]
    if pad is not None:
        x0, x1 = min(x0, pad - 0.135), max(x1, pad + 0.135)
        poly_pad(pad, (near + far) / 2)
    box("poly", x0, near, x1, far)
    for g0, g1 in gates:
        box("poly", g0, edge, g1, far)
    return (near + far) / 2


def endcaps(gates, y0, y1, top=True, bottom=True):
    for g0, g1 in gates:
        box("poly", g0, y1 if top else y0, g1, y1 + 0.13 if top else y0 - 0.13)
        if top and bottom:
            box("poly", g0, y0 - 0.13, g1, y0)


def tap_ring(x0, y0, x1, y1, kind, metal_sides="lrtb", width=0.41):
    """contacted tap ring whose outer edge is the box, li all round, met1 on the named sides"""
    sides = {
        "l": (x0, y0, x0 + width, y1), "r": (x1 - width, y0, x1, y1),
        "b": (x0, y0, x1, y0 + width), "t": (x0, y1 - width, x1, y1),
    }
    implant = "psdm" if kind == "p" else "nsdm"
    for key, (a, b, c, d) in sides.items():
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        inset = 0.12 if key in "lr" else 0.5
        cuts("licon", a + inset, b + 0.12, c - inset, d - 0.12, 0.17, 0.17)
        if key in metal_sides:
            cuts("mcon", a + inset, b + 0.12, c - inset, d - 0.12, 0.17, 0.19)
            box("met1", a + 0.06, b + 0.06, c - 0.06, d - 0.06)


# driver band: p row at the bottom, routing channel, n row at the top

P_TOP = 2.91
CHANNEL = P_TOP + 1.1
N_BOTTOM = CHANNEL + TRACK_PITCH * (BAND_TRACKS - 1) + 0.3 + 1.1
VDD_RAIL = (0.0, 0.41)
VSS_RAIL = (N_BOTTOM + 2.5, N_BOTTOM + 2.91)
BAND_TOP = VSS_RAIL[1] + 0.1
# band heads share one npc strip a row, since single ones would sit closer than npc spacing
BAND_ROW = (0.0, BAND_TOP)


class Tally:
    def __init__(self):
        self.paths = {}

    def add(self, path, what, ohms):
        self.paths.setdefault(path, []).append((what, ohms))

    def wire(self, path, layer, length, width):
        self.add(path, f"{layer} {length:.1f}/{width:.2f}", SHEET[layer] * length / width)

    def cut(self, path, kind, count):
        self.add(path, f"{count} {kind}", CUT_OHMS[kind] / count)


tally = Tally()


def plate_node(xc, y0, y1, kind, counts):
    licons, mcons = contact(xc, y0, y1)
    vias, vias2 = stack(xc, y0, y1)
    for key, value in ((kind, licons), ("mcon", mcons), ("via", vias), ("via2", vias2)):
        counts[key] += value


def segment(x, up_b, dn, counts):
    """one driver segment: pull-up strip in the n-well, pull-down strips above the channel"""
    y0 = P_TOP - 1.0
    centres, gates, x_end = strip(x, y0, 1.0, 0.15, [SD] * 11)
    for i, xc in enumerate(centres):
        if i in (1, 3):
            contact(xc, y0, P_TOP, down=VDD_RAIL[1] - 0.1)
        elif i % 2 == 0:
            contact(xc, y0, P_TOP, up=P_TOP + 0.86)
        else:
            plate_node(xc, y0, P_TOP, "pdc", counts)
    box("met1", centres[0] - 0.13, P_TOP + 0.6, centres[-1] + 0.13, P_TOP + 0.86)
    endcaps(gates, y0, P_TOP, top=False)
    yc = gate_bar(gates[:4], P_TOP, 1, x - 0.32)
    gate_bar(gates[4:], P_TOP, 1, x_end + 0.32)
    pin("band", "vctrl", x - 0.32, yc, 1)
    pin("band", up_b, x_end + 0.32, yc, 1)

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
                plate_node(xc, N_BOTTOM, y1, "ndc", counts)
        endcaps(gates, N_BOTTOM, y1, bottom=False)
        pad = x0 - 0.32 if gate == dn else x_end + 0.32
        yc = gate_bar(gates, N_BOTTOM, -1, pad)
        pin("band", gate, pad, yc, -1)
        ends.append(centres)
    box("met1", ends[0][0] - 0.13, N_BOTTOM - 0.86, ends[1][-1] + 0.13, N_BOTTOM - 0.6)


def lengths(nodes):
    return [0.29 if node in ("vdd", "vss") else 0.45 if node is None else 0.7 for node in nodes]


def logic(x1, row, w, nodes, gates):
    """a thin-oxide strip ending at x1, with one head under every gate"""
    sizes = lengths(nodes)
    x0 = x1 - sum(sizes) - 0.15 * len(gates)
    edge, side = (P_TOP, 1) if row == "p" else (N_BOTTOM, -1)
    y0 = P_TOP - w if row == "p" else N_BOTTOM
    centres, spans, _ = strip(x0, y0, w, 0.15, sizes)
    for xc, node in zip(centres, nodes):
        if node == "vdd":
            contact(xc, y0, y0 + w, down=VDD_RAIL[1] - 0.1)
        elif node == "vss":
            contact(xc, y0, y0 + w, up=VSS_RAIL[0] + 0.1)
        elif node is not None:
            contact(xc, y0, y0 + w)
            pin("band", node, xc, y0 + w / 2, side)
    endcaps(spans, y0, y0 + w, top=(side < 0), bottom=(side > 0))
    for (g0, g1), name in zip(spans, gates):
        yc = gate_bar([(g0, g1)], edge, side, (g0 + g1) / 2)
        pin("band", name, (g0 + g1) / 2, yc, side)
    return x0


def riser_xs(x1, nodes):
    """local x of the channel pins of a strip ending at x1"""
    sizes = lengths(nodes)
    x = x1 - sum(sizes) - 0.15 * (len(nodes) - 1)
    xs = []
    for i, (size, node) in enumerate(zip(sizes, nodes)):
        if node not in ("vdd", "vss", None):
            xs.append(x + size / 2)
        x += size
        if i < len(nodes) - 1:
            xs.append(x + 0.075)
            x += 0.15
    return xs


def place(x1, row, w, nodes, gates):
    """draws a strip leftwards from x1, sliding it clear of the other row's channel pins"""
    taken = [-p[1] if flip else p[1] for p in pins["band"]]
    while True:
        clash = [t for t in taken for r in riser_xs(x1, nodes) if abs(t - r) < 0.45]
        if not clash:
            break
        x1 -= 0.05
    return logic(x1, row, w, nodes, gates) - 0.6


def driver_half(centre_edge):
    """plate 1 drivers, gates and kick, from the centre outwards; mirrored for plate 2"""
    x = centre_edge
    for w, nodes, gates in (
        (1.0, ["vdd", "kick1"], ["up1_b"]),
        (1.0, ["vdd", "down1_high"], ["up2_high_b"]),
        (1.0, ["vdd", "down1"], ["up2_b"]),
        (2.0, ["vdd", "up1_high_b", "vdd"], ["phi1", "en_high"]),
        (2.0, ["vdd", "up1_b", "vdd"], ["phi1", "en"]),
    ):
        x = place(x, "p", w, nodes, gates)
    p_edge = x
    x = centre_edge
    for w, nodes, gates in (
        (0.42, ["vss", "kick1"], ["en_b"]),
        (0.5, ["vss", "kick1"], ["down1"]),
        (0.5, ["vss", "down1_high"], ["up2_high_b"]),
        (0.5, ["vss", "down1"], ["up2_b"]),
        (2.0, ["up1_high_b", None, "vss"], ["en_high", "phi1"]),
        (2.0, ["up1_b", None, "vss"], ["en", "phi1"]),
    ):
        x = place(x, "n", w, nodes, gates)
    x = min(x, p_edge)

    # plate hold under the plate met3
    counts = {"pdc": 0, "ndc": 0, "mcon": 0, "via": 0, "via2": 0}
    hold_right = x
    centres, spans, _ = strip(x - 0.73, N_BOTTOM, 1.0, 0.15, [SD, SD])
    plate_node(centres[0], N_BOTTOM, N_BOTTOM + 1.0, "ndc", counts)
    contact(centres[1], N_BOTTOM, N_BOTTOM + 1.0, up=VSS_RAIL[0] + 0.1)
    endcaps(spans, N_BOTTOM, N_BOTTOM + 1.0, bottom=False)
    yc = gate_bar(spans, N_BOTTOM, -1, (spans[0][0] + spans[0][1]) / 2)
    pin("band", "en_b", (spans[0][0] + spans[0][1]) / 2, yc, -1)
    counts = {key: 0 for key in counts}
    x -= 0.73 + 1.2

    # eight segments, segment 0 outermost
    pitch = 6.8
    for k in range(8):
        last = k == 7
        segment(x - 5.6 - k * pitch, "up1_b" if last else "up1_high_b", "down1" if last else "down1_high",
                counts)
    array_left = x - 5.6 - 7 * pitch - 0.9
    top, bottom = N_BOTTOM + 1.35, P_TOP - 1.35
    box("met3", array_left, bottom, hold_right + 0.3, top)
    if not flip:
        # the plate current enters the sheet along its length, so half of it is counted
        tally.wire("cbot1", "met3", (hold_right - array_left) / 2, top - bottom)
        for kind in ("pdc", "ndc", "mcon", "via", "via2"):
            tally.cut("cbot1", kind, counts[kind])
        tally.add("cbot1", "(cuts of 8 segments in parallel, p and n side each counted whole)", 0.0)
    label(net("cbot1"), "met3", array_left + 1.0, (top + bottom) / 2)
    return array_left


def centre_logic(edge):
    """enable decode and the vctrl_n replica (not mirrored)"""
    x = edge
    for w, nodes, gates in (
        (0.84, ["vdd", "en_b"], ["en"]),
        (0.84, ["vdd", "high_b", "vdd"], ["en", "seg_hi"]),
        (0.84, ["vdd", "en_high"], ["high_b"]),
        (1.0, ["vdd", None, "vctrl_n"], ["vctrl", "en_b"]),
    ):
        x = place(x, "p", w, nodes, gates)
    assert x > -edge, "centre p row too wide"
    x = edge
    for w, nodes, gates in (
        (0.42, ["vss", "en_b"], ["en"]),
        (0.84, ["high_b", None, "vss"], ["en", "seg_hi"]),
        (0.42, ["vss", "en_high"], ["high_b"]),
        (0.5, ["vctrl_n", "replica_n"], ["en"]),
        (0.75, ["replica_n", "vss"], ["vctrl_n"]),
        (0.42, ["vctrl_n", "vss"], ["en_b"]),
    ):
        x = place(x, "n", w, nodes, gates)
    assert x > -edge, f"centre n row too wide, {x}"


def check_pins(channel):
    risers = sorted((p for p in pins[channel] if p[3]), key=lambda p: p[1])
    for a, b in zip(risers, risers[1:]):
        if b[1] - a[1] < 0.4 and a[0] != b[0]:
            raise SystemExit(f"{channel} risers too close: {a} {b}")


def assign_tracks(channel, y_first):
    """one met2 track per net; nets whose spans do not overlap share a track"""
    spans = {}
    for name, x, _, _ in pins[channel]:
        lo, hi = spans.get(name, (x, x))
        spans[name] = (min(lo, x), max(hi, x))
    used, track = [], {}
    for name in sorted(spans, key=lambda n: (spans[n][0] - spans[n][1], n)):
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


# 5 V switches

HOLE = (-11.3, -1.0)
C_X = HOLE[0] + 1.71
PW_X = C_X + 1.87 + 1.1
O_X = -27.965
S_X = O_X + 6.61 + 1.6
NW_RIGHT = -1.5
EDGE = -34.0


def thick_node(xc, y0, y1, counts, vias=None):
    licons, mcons = contact(xc, y0, y1)
    counts["licon"] += licons
    counts["mcon"] += mcons
    if vias:
        v1, v2 = stack(xc, *vias)
        counts["via"] += v1
        counts["via2"] += v2


def report(path, counts, kind, pieces):
    if flip:
        return
    for layer, length, width in pieces:
        tally.wire(path, layer, length, width)
    tally.cut(path, kind, counts["licon"])
    for key in ("mcon", "via", "via2"):
        tally.cut(path, key, counts[key])


def pwell_half(ypd):
    """isolated p-well of one charge switch and its selectors, inside the shared deep n-well"""
    xd = -HOLE[0] + 1.5
    top = ypd + 18.91
    box("dnwell", -xd, ypd, 0, top)
    box("nwell", -xd - 0.5, ypd - 0.5, -xd + 1.5, top + 0.5)
    box("nwell", -xd - 0.5, ypd - 0.5, 0, ypd + 1.5)
    box("nwell", -xd - 0.5, top - 1.5, 0, top + 0.5)
    box("nwell", -1.0, ypd - 0.5, 0, top + 0.5)

    # ring and divider taps on vdd, the divider carries the vdd trunk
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
    plate = {"licon": 0, "mcon": 0, "via": 0, "via2": 0}
    supply = dict(plate)
    centres, gates, c_end = strip(C_X, sy, 12.0, 0.5, [SD] * 3)
    for i, xc in enumerate(centres):
        if i == 1:
            thick_node(xc, sy, sy + 12.0, supply, (sy, sy + 5.7))
        else:
            thick_node(xc, sy, sy + 12.0, plate, (sy + 6.4, sy + 12.0))
    endcaps(gates, sy, sy + 12.0, top=False)
    yc = gate_bar(gates, sy + 12.0, 1, C_X - 0.32)
    pin("high", "ctop2", C_X - 0.32, yc, 1)
    box("hvntm", C_X - 0.185, sy - 0.185, c_end + 0.185, sy + 12.185)
    box("nsdm", C_X - 0.125, sy - 0.125, c_end + 0.125, sy + 12.125)

    # p-well selectors: pw1, ctop1 (gate vdd), pw1, vdd (gate ctop1), pw1
    centres, gates, p_end = strip(PW_X, sy, 10.0, 0.5, [SD] * 5)
    for i, xc in enumerate(centres):
        if i % 2 == 0:
            contact(xc, sy, sy + 10.0, down=hole_y0 + 0.6)
        else:
            thick_node(xc, sy, sy + 10.0, dict(plate), (sy, sy + 10.0))
    endcaps(gates[2:], sy, sy + 10.0, top=False)
    endcaps(gates[:2], sy, sy + 10.0, bottom=False)
    yc = gate_bar(gates[2:], sy + 10.0, 1, p_end + 0.32)
    pin("high", "ctop1", p_end + 0.32, yc, 1)
    yv = gate_bar(gates[:2], sy, -1, p_end + 0.32, offset=0.47)
    box("via", p_end + 0.245, yv - 0.075, p_end + 0.395, yv + 0.075)
    box("met2", p_end + 0.135, yv - 0.185, p_end + 0.505, yv + 0.185)
    box("via2", p_end + 0.22, yv - 0.1, p_end + 0.42, yv + 0.1)
    box("hvntm", PW_X - 0.185, sy - 0.185, p_end + 0.185, sy + 10.185)
    box("nsdm", PW_X - 0.125, sy - 0.125, p_end + 0.125, sy + 10.125)

    # ctop1 over the upper charge switch and the left selector, vdd over the right one
    split = centres[2]
    box("met3", EDGE, sy + 6.2, split - 0.25, sy + 12.1)
    box("met3", PW_X - 0.2, sy - 0.1, split - 0.25, sy + 12.1)
    box("met3", split + 0.25, sy - 0.1, -0.8, sy + 10.1)
    box("met3", split + 0.25, yv - 0.3, p_end + 0.6, sy)
    box("met3", EDGE, sy - 0.2, c_end + 0.2, sy + 5.7)
    label(net("vdd_charge1"), "met3", EDGE + 0.5, sy + 2.8)
    cuts("via", -0.075, sy, 0.075, sy + 10.0, 0.15, 0.17)
    box("met2", -0.15, sy - 0.1, 0, sy + 10.1)
    cuts("via2", -0.1, sy, 0.1, sy + 10.0, 0.2, 0.2)

    report("vdd_charge1", supply, "ndc", [("met3", C_X - EDGE - 0.5, 5.9), ("met1", 12.0 / 3, 0.26)])
    report("ctop1 charge", plate, "ndc", [("met3", 33.0 - 31.5, 2.5), ("met3", C_X + 31.5, 5.9),
                                          ("met1", 12.0 / 3, 0.26 * 2)])
    return sy


def nwell_half(yn, track_y):
    """output switch and its n-well selectors in their own n-well"""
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
    plate = {"licon": 0, "mcon": 0, "via": 0, "via2": 0}
    supply = dict(plate)
    centres, gates, o_end = strip(O_X, sy, 15.0, 0.5, [SD] * 9)
    for i, xc in enumerate(centres):
        if i % 2 == 0:
            thick_node(xc, sy, sy + 15.0, plate, (sy, sy + 7.0))
        else:
            thick_node(xc, sy, sy + 15.0, supply, (sy + 8.0, sy + 15.0))
    endcaps(gates, sy, sy + 15.0, bottom=False)
    yc = gate_bar(gates, sy, -1, o_end + 0.32)
    pin("high", "ctop2", o_end + 0.32, yc, -1)
    box("psdm", O_X - 0.125, sy - 0.125, o_end + 0.125, sy + 15.125)

    # selectors: nw1 on even nodes, ctop1 then vout on odd nodes
    centres, gates, s_end = strip(S_X, sy, 10.0, 0.5, [SD] * 21)
    for i, xc in enumerate(centres):
        if i % 2 == 0:
            contact(xc, sy, sy + 10.0, up=top - 0.6)
        else:
            thick_node(xc, sy, sy + 10.0, dict(plate), (sy, sy + 10.0))
    endcaps(gates, sy, sy + 10.0, bottom=False)
    yc = gate_bar(gates[:10], sy, -1, S_X - 0.32)
    pin("high", "vout", S_X - 0.32, yc, -1)
    yc = gate_bar(gates[10:], sy, -1, s_end + 0.32)
    pin("high", "ctop1", s_end + 0.32, yc, -1)
    box("psdm", S_X - 0.125, sy - 0.125, s_end + 0.125, sy + 10.125)
    split = centres[10]

    # ctop1 low on the output switch and over the left selector, vout_switch1 high
    box("met3", EDGE, sy - 0.2, o_end + 0.2, sy + 7.1)
    box("met3", o_end, sy - 0.2, S_X, sy + 7.1)
    box("met3", S_X - 0.2, sy - 0.2, split - 0.25, sy + 10.2)
    box("met3", EDGE, sy + 7.9, o_end + 0.2, sy + 15.2)
    box("met3", split + 0.25, sy - 0.2, s_end + 0.2, sy + 10.2)
    box("met3", s_end - 1.8, track_y - 0.3, s_end - 0.2, sy)
    pin("high", "vout", s_end - 1.0, track_y, 0)
    label(net("vout_switch1"), "met3", EDGE + 0.5, sy + 11.5)
    label("vout", "met3", s_end - 1.0, sy + 5.0)

    report("vout_switch1", supply, "pdc", [("met3", O_X + 3.3 - EDGE - 0.5, 7.3), ("met1", 15.0 / 3, 0.26 * 4)])
    report("ctop1 output", plate, "pdc", [("met3", sy + 3.5 - (yn - 10.0), 2.5), ("met3", O_X + 3.3 + 31.5, 7.3),
                                          ("met1", 15.0 / 3, 0.26 * 5)])


def build(out, plot):
    global flip, SWAP
    for name in ("cbot1", "ctop1", "pw1", "nw1", "vdd_charge1", "vout_switch1", "kick1", "phi1",
                 "up1_b", "up1_high_b", "down1", "down1_high"):
        other = name.replace("1", "2", 1)
        SWAP[name], SWAP[other] = other, name

    # driver band, plate 1 on the left
    centre = -10.0
    for side in (False, True):
        flip = side
        array_left = driver_half(centre - 0.3)
    flip = False
    centre_logic(-centre - 0.3)
    check_pins("band")
    track, spans = assign_tracks("band", CHANNEL + 0.15)
    used = len(set(track.values()))
    assert used <= BAND_TRACKS, f"{used} band tracks"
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
    box("npc", -half, P_TOP + 0.14, half, P_TOP + 0.51)
    box("npc", -half, N_BOTTOM - 0.51, half, N_BOTTOM - 0.14)

    # switches and their wells
    ypd = BAND_TOP + 1.5 + 1.41
    yn = ypd + 18.91 + 5.0
    high_y = ypd + 18.91 + 1.7
    for side in (False, True):
        flip = side
        pwell_half(ypd)
        nwell_half(yn, high_y)
        # ctop1 trunk joins both switches and lands on the gate tracks
        box("met3", EDGE, ypd + 3.7 + 6.2, EDGE + 2.5, yn + 2.2 + 7.1)
        pin("high", "ctop1", EDGE + 1.25, high_y, 0)
        label(net("ctop1"), "met3", EDGE + 1.25, yn - 1.0)
    flip = False
    check_pins("high")
    assign_tracks("high", high_y)
    top = yn + 18.91 + 0.91
    box("hvi", EDGE - 1.0, ypd - 1.7, -EDGE + 1.0, top + 0.3)

    # vdd trunk from the rail to the deep n-well ring
    box("met3", -0.8, VDD_RAIL[0] - 0.1, 0.8, ypd + 18.0)
    for y0, y1 in ((VDD_RAIL[0] - 0.05, VDD_RAIL[1] + 0.05), (ypd + 0.35, ypd + 0.65)):
        cuts("via", -0.6, y0, 0.6, y1, 0.15, 0.17)
        box("met2", -0.7, y0 - 0.05, 0.7, y1 + 0.05)
        cuts("via2", -0.6, y0, 0.6, y1, 0.2, 0.2)

    # block guard ring on vss, joined to the band rail and the switch rings
    ring = (-half - 1.3, -1.31, half + 1.3, top + 1.5)
    tap_ring(*ring, "p")
    box("met1", ring[0], VSS_RAIL[0] - 0.1, ring[2], VSS_RAIL[1] + 0.1)
    for side in (False, True):
        flip = side
        box("met1", ring[0] + 0.2, yn + 9.0, O_X - 2.3, yn + 9.5)
        box("met1", ring[0] + 0.2, ypd + 9.0, -14.0, ypd + 9.5)
    flip = False

    for name in ("phi1", "phi2", "seg_hi", "en", "vctrl", "kick1", "kick2"):
        label(name, "met2", spans[name][0], track[name])
    label("vdd", "met1", 0.0, 0.205)
    label("vss", "met1", ring[0] + 0.2, (ring[1] + ring[3]) / 2)
    write(out, plot, ring)


def write(out, plot, ring):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("pump_core")
    by_layer = {}
    for layer, x0, y0, x1, y1 in shapes:
        by_layer.setdefault(layer, []).append(gdstk.rectangle((x0, y0), (x1, y1)))
    for layer, rects in by_layer.items():
        number, datatype = LAYERS[layer]
        if layer in ("licon", "mcon", "via", "via2"):
            unique = {tuple(map(tuple, r.points)) for r in rects}
            cell.add(*[gdstk.Polygon(points, layer=number, datatype=datatype) for points in unique])
        else:
            cell.add(*gdstk.boolean(rects, [], "or", precision=1e-3, layer=number, datatype=datatype))
    for name, layer, x, y in labels:
        cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)

    width, height = ring[2] - ring[0], ring[3] - ring[1]
    print(f"pump_core {width:.1f} x {height:.1f} um, {len(shapes)} rectangles")
    print("path resistance from drawn squares and cut counts, budget 50 ohm a path")
    for path, parts in tally.paths.items():
        total = sum(ohms for _, ohms in parts)
        detail = ", ".join(f"{what} {ohms:.2f}" for what, ohms in parts if ohms)
        print(f"  {path:<14} {total:6.2f} ohm  {'ok' if total <= 50 else 'over'}  {detail}")
    if plot:
        render(out, plot)


def render(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1200, 700)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("-o", "--out", type=Path, default=Path("build/gds/pump_core.gds"))
    parser.add_argument("--plot", type=Path)
    args = parser.parse_args()
    build(args.out, args.plot)
