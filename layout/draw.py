import math
import os
import sys

import klayout.db as db

# LAYERS

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
}

LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut: size, space, enclosure by the metal below, enclosure by the metal above
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.08, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1",
               ("met2", "met3"): "via2", ("met3", "met4"): "via3"}

WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

LAYOUT = db.Layout()
LAYOUT.dbu = 0.001


# SHAPES

def nm(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    """Rectangle on a drawing layer, corners in um in any order, on the 5 nm grid."""
    left, right = sorted((snap(x0), snap(x1)))
    bottom, top = sorted((snap(y0), snap(y1)))
    shape = db.Box(nm(left), nm(bottom), nm(right), nm(top))
    cell.shapes(LAYOUT.layer(*LAYERS[layer])).insert(shape)
    return (left, bottom, right, top)


def label(cell, layer, x, y, net):
    """Port or net name as text on a metal, read by Magic as a label on that metal."""
    cell.shapes(LAYOUT.layer(*LABELS[layer])).insert(db.Text(net, db.Trans(nm(x), nm(y))))


def center(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def count(length, size, space):
    """How many cuts of this size and spacing fit in a length."""
    return max(0, int(math.floor((length + space + 1e-9) / (size + space))))


def cuts(cell, cut, x0, y0, x1, y1):
    """Fills a rectangle with an array of cuts, centred, and returns how many."""
    size, space, _, _ = CUTS[cut]
    left, right = sorted((x0, x1))
    bottom, top = sorted((y0, y1))
    columns = count(right - left, size, space)
    rows = count(top - bottom, size, space)
    if columns == 0 or rows == 0:
        raise ValueError(f"no room for {cut} in {left:.3f} {bottom:.3f} {right:.3f} {top:.3f}")
    pitch = size + space
    start_x = snap(left + (right - left - (columns * pitch - space)) / 2)
    start_y = snap(bottom + (top - bottom - (rows * pitch - space)) / 2)
    for i in range(columns):
        for j in range(rows):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, cut, x, y, x + size, y + size)
    return columns * rows


def stack(cell, x0, y0, x1, y1, bottom, top):
    """Vias from one metal up to another over a rectangle, with each metal drawn over it.

    The rectangle must hold one cut of every level with its enclosures."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for layer in levels:
        box(cell, layer, x0, y0, x1, y1)
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[(lower, upper)]
        margin = max(CUTS[cut][2], CUTS[cut][3])
        cuts(cell, cut, min(x0, x1) + margin, min(y0, y1) + margin,
             max(x0, x1) - margin, max(y0, y1) - margin)
    return (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Smallest via stack with an array of cuts, centred on a point."""
    x, y = snap(x), snap(y)
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    width = height = 0
    for lower, upper in zip(levels, levels[1:]):
        size, space, below, above = CUTS[CUT_BETWEEN[(lower, upper)]]
        margin = max(below, above)
        width = max(width, columns * (size + space) - space + 2 * margin)
        height = max(height, rows * (size + space) - space + 2 * margin)
    if {"met3", "met4"} & set(levels):
        # met3 and met4 need 0.24 um2
        width, height = max(width, 0.49), max(height, 0.49)
    half_w = snap(width / 2 + 0.0049)
    half_h = snap(height / 2 + 0.0049)
    return stack(cell, x - half_w, y - half_h, x + half_w, y + half_h, bottom, top)


def wire(cell, layer, points, width=None):
    """Manhattan path of rectangles through the points, each segment extended by half a width."""
    width = width or max(WIDTH[layer], 0.3)
    half = width / 2
    rects = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wire segments must be horizontal or vertical")
        rects.append(box(cell, layer, min(xa, xb) - half, min(ya, yb) - half,
                         max(xa, xb) + half, max(ya, yb) + half))
    return rects


# MOS

SD = 0.29            # source and drain strip between gates, as in the netlists' ad and as
GATE_BAR = 0.33      # poly under the gate contacts
BAR_GAP = 0.16       # gate contacts 0.235 from p+ diffusion
TAP = 0.41           # body tap row


class Mos:
    """Where a drawn transistor's terminals are, in um."""

    def __init__(self):
        self.buses = {}      # net: met2 rectangle above the diffusion
        self.gate = None     # met1 rectangle under the diffusion
        self.gates = {}      # net: met1 gate bar, or the strap of a split net
        self.body = None     # met1 rectangle over the tap row
        self.strips = []     # (x centre, net) of every diffusion strip
        self.extent = None   # diffusion and tap, without implants and well


def alternate(source, drain, fingers):
    """Strip nets of a plain multi-finger device, source at both ends when fingers is even."""
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


def mos(cell, x, y, kind, w, l, nets, gate, body, dummy=False, bus=0.5, order=None, well=True,
        top_tap=None, labels=False, gates=None):
    """Multi-finger nfet_01v8 or pfet_01v8 with its diffusion's lower left corner at (x, y).

    nets names every source or drain strip from left to right, so the device has
    len(nets) - 1 fingers of width w / fingers. Every strip gets a met1 strap up to
    a met2 bus for its net, stacked above the diffusion in the order given (first
    nearest). Gates join on a poly bar below the diffusion with a met1 bar, and a
    body tap row with its own met1 bar lies below that. A dummy finger at each end
    has its gate and its outer strip on the end strip's net. Fingers too tall for
    the latch-up rule (15 um from diffusion to tap) get a second tap row above the
    diffusion, tied to the lower one by li at both ends. With labels, the buses,
    gate bar and body bar carry their nets' names, which benches need to probe
    inner nets of an extracted cell under a layout fault.

    gates, when given, names the gate net of every finger for an interdigitated
    pair. Each run of fingers on one net gets its own bar, listed in .gates, and
    a net split into several runs is joined by a met1 strap between the gate bars
    and the body bar. Only one net may be split, and every run needs two fingers."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(kind)
    fingers = len(nets) - 1
    width = snap(w / fingers)
    if abs(width * fingers - w) > 1e-6 or width < 0.42:
        raise ValueError(f"{kind} w={w} does not split into {fingers} fingers on the grid")
    strip_nets = list(nets)
    roles = ["gate"] * fingers
    if dummy:
        strip_nets = [nets[0]] + strip_nets + [nets[-1]]
        roles = ["dummy"] + roles + ["dummy"]
    order = list(order or dict.fromkeys(nets))
    device = Mos()
    pitch = SD + l

    # DIFFUSION
    right = x + len(strip_nets) * SD + len(roles) * l
    box(cell, "diff", x, y, right, y + width)
    implant, tap_implant = ("nsdm", "psdm") if kind == "nfet" else ("psdm", "nsdm")
    box(cell, implant, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)

    # STRIPS
    licon_rows = count(width - 0.12, 0.17, 0.17)
    licon_y = snap(y + (width - (licon_rows * 0.34 - 0.17)) / 2)
    mcon_rows = count(width - 0.12, 0.17, 0.19)
    mcon_y = snap(y + (width - (mcon_rows * 0.36 - 0.19)) / 2)
    bus_y = {}
    if top_tap is None:
        top_tap = width > 13.5
    level = y + width + (1.21 if top_tap else 0.4)
    strip_li = []
    for net in order:
        bus_y[net] = (level, level + bus)
        level += bus + 0.3
    for i, net in enumerate(strip_nets):
        left = x + i * pitch
        middle = left + SD / 2
        device.strips.append((middle, net))
        for j in range(licon_rows):
            box(cell, "licon", left + 0.06, licon_y + j * 0.34, left + 0.23, licon_y + j * 0.34 + 0.17)
        strip_li.append(box(cell, "li", left + 0.06, min(licon_y - 0.08, mcon_y),
            left + 0.23, max(licon_y + licon_rows * 0.34 - 0.09, mcon_y + mcon_rows * 0.36 - 0.19)))
        for j in range(mcon_rows):
            box(cell, "mcon", left + 0.06, mcon_y + j * 0.36, left + 0.23, mcon_y + j * 0.36 + 0.17)
        strap_top = bus_y[net][1]
        box(cell, "met1", middle - 0.13, mcon_y - 0.06, middle + 0.13, strap_top)
        cuts(cell, "via1", middle - 0.075, bus_y[net][0] + 0.085, middle + 0.075, bus_y[net][1] - 0.085)
    for net, (bottom, top) in bus_y.items():
        device.buses[net] = box(cell, "met2", x - 0.1, bottom, right + 0.1, top)

    # GATES
    bar_bottom = y - BAR_GAP - GATE_BAR
    gate_lefts = [x + SD + i * pitch for i in range(len(roles))]
    for left, role in zip(gate_lefts, roles):
        box(cell, "poly", left, bar_bottom, left + l, y + width + 0.13)
    main = [left for left, role in zip(gate_lefts, roles) if role == "gate"]
    runs = []
    for left, net in zip(main, gates or [gate] * fingers):
        if runs and runs[-1][0] == net:
            runs[-1][2] = left
        else:
            runs.append([net, left, left])
    contact_bottom = bar_bottom + 0.08
    npc_left = npc_right = None
    bars = []
    for index, (net, first, last) in enumerate(runs):
        # inner ends stop at the finger edge to keep poly spacing between runs
        bar = box(cell, "poly", first - (0.06 if index == 0 else 0.0), bar_bottom,
                  last + l + (0.06 if index == len(runs) - 1 else 0.0), y - BAR_GAP)
        contacts = count(bar[2] - bar[0] - 0.1, 0.17, 0.17)
        if contacts == 0:
            raise ValueError(f"gate run of {net} has no room for a contact")
        start = snap(bar[0] + (bar[2] - bar[0] - (contacts * 0.34 - 0.17)) / 2)
        for j in range(contacts):
            box(cell, "licon", start + j * 0.34, contact_bottom, start + j * 0.34 + 0.17, contact_bottom + 0.17)
        li_bar = box(cell, "li", start - 0.08, contact_bottom, start + contacts * 0.34 - 0.17 + 0.08,
                     contact_bottom + 0.17)
        cuts(cell, "mcon", li_bar[0], li_bar[1], li_bar[2], li_bar[3])
        bars.append((net, box(cell, "met1", li_bar[0] - 0.06, contact_bottom - 0.03, li_bar[2] + 0.06,
                              contact_bottom + 0.2)))
        npc_left = start - 0.1 if npc_left is None else npc_left
        npc_right = start + contacts * 0.34 - 0.17 + 0.1
    device.gate = bars[0][1]
    split = [net for net in dict.fromkeys(net for net, _ in bars) if [n for n, _ in bars].count(net) > 1]
    if len(split) > 1:
        raise ValueError("only one gate net may be split into several runs")
    for net, rect in bars:
        device.gates.setdefault(net, rect)
    for net in split:
        own = [rect for other, rect in bars if other == net]
        strap = box(cell, "met1", center(own[0])[0] - 0.11, y - 0.8, center(own[-1])[0] + 0.11, y - 0.58)
        for rect in own:
            box(cell, "met1", rect[0], strap[1], rect[2], rect[3])
        device.gates[net] = strap

    # BODY TAPS
    tap_top = bar_bottom - 0.36
    tap_bottom = tap_top - TAP
    tap_right = max(right, x + 0.58)
    box(cell, "tap", x, tap_bottom, tap_right, tap_top)
    box(cell, tap_implant, x - 0.125, tap_bottom - 0.125, tap_right + 0.125, tap_top + 0.125)
    cuts(cell, "licon", x + 0.12, tap_bottom + 0.12, tap_right - 0.12, tap_top - 0.12)
    tap_li = box(cell, "li", x + 0.04, tap_bottom + 0.12, tap_right - 0.04, tap_top - 0.12)
    cuts(cell, "mcon", tap_li[0] + 0.06, tap_li[1], tap_li[2] - 0.06, tap_li[3])
    device.body = box(cell, "met1", x, tap_li[1] - 0.03, tap_right, tap_li[3] + 0.03)

    # DUMMY GATES
    # each dummy gate is tied through a pad on its outer side to its own outer strip, so the
    # dummy is shorted on every terminal but the body and drops out of LVS
    for left, role in zip(gate_lefts, roles):
        if role != "dummy":
            continue
        if left < main[0]:
            outer = strip_li[0]
            pad = box(cell, "poly", min(left, left + l - 0.33), bar_bottom, left + l, y - BAR_GAP)
            pad_x = pad[0] + 0.05
            box(cell, "li", outer[0], contact_bottom, pad_x + 0.25, contact_bottom + 0.17)
        else:
            outer = strip_li[-1]
            pad = box(cell, "poly", left, bar_bottom, max(left + l, left + 0.33), y - BAR_GAP)
            pad_x = pad[2] - 0.22
            box(cell, "li", pad_x - 0.08, contact_bottom, outer[2], contact_bottom + 0.17)
        box(cell, "licon", pad_x, contact_bottom, pad_x + 0.17, contact_bottom + 0.17)
        box(cell, "li", outer[0], contact_bottom, outer[2], outer[1] + 0.1)
        npc_left = min(npc_left, pad_x - 0.1)
        npc_right = max(npc_right, pad_x + 0.27)
    box(cell, "npc", npc_left, contact_bottom - 0.1, npc_right, contact_bottom + 0.27)

    # UPPER TAPS
    upper = y + width
    if top_tap:
        upper = y + width + 0.81
        box(cell, "tap", x, upper - TAP, tap_right, upper)
        box(cell, tap_implant, x - 0.125, upper - TAP - 0.125, tap_right + 0.125, upper + 0.125)
        cuts(cell, "licon", x + 0.12, upper - TAP + 0.12, tap_right - 0.12, upper - 0.12)
        box(cell, "li", x - 0.45, upper - TAP + 0.12, tap_right + 0.45, upper - 0.12)
        box(cell, "li", x - 0.45, tap_li[1], x + 0.04, tap_li[3])
        box(cell, "li", tap_right - 0.04, tap_li[1], tap_right + 0.45, tap_li[3])
        box(cell, "li", x - 0.45, tap_li[1], x - 0.28, upper - 0.12)
        box(cell, "li", tap_right + 0.28, tap_li[1], tap_right + 0.45, upper - 0.12)

    # WELL
    if kind == "pfet" and well:
        box(cell, "nwell", x - 0.18, tap_bottom - 0.18, max(right, tap_right) + 0.18, max(upper, y + width) + 0.18)
    device.extent = (x - 0.45 * top_tap, tap_bottom, max(right, tap_right) + 0.45 * top_tap, upper)

    if labels:
        for net, rect in device.buses.items():
            label(cell, "met2", *center(rect), net)
        for net, rect in (device.gates.items() if gates else [(gate, device.gate)]):
            label(cell, "met1", *center(rect), net)
        label(cell, "met1", *center(device.body), body)
    return device


# MIM CAPACITOR

def mim(cell, x, y, w, l, plate=0.2):
    """cap_mim_m3_1 of w by l with its lower left corner at (x, y).

    The top plate is contacted to met4, which is returned. The met3 bottom plate is
    drawn around the capm by plate, and a caller that joins several units draws one
    larger met3 plate instead (plate=0)."""
    capm = box(cell, "capm", x, y, x + w, y + l)
    if plate:
        box(cell, "met3", x - plate, y - plate, x + w + plate, y + l + plate)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
    top = box(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    return {"capm": capm, "top": top}


# POLY RESISTOR

RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_HEAD = 2.08


def poly_res(cell, x, y, w, l, horizontal=False):
    """res_high_po of width w and body length l, body's lower left corner at (x, y).

    The body runs up, or to the right when horizontal. Returns the met1 of the
    two heads, lower or left one first. The body's third terminal is whatever
    well or substrate it sits on."""
    if w not in RES_WIDTHS:
        raise ValueError(f"res_high_po width {w} is not one of the kit's {RES_WIDTHS}")

    # along is the body's direction, across its width
    def place(along0, across0, along1, across1):
        if horizontal:
            return (along0, across0, along1, across1)
        return (across0, along0, across1, along1)

    def put(layer, *corners):
        return box(cell, layer, *place(*corners))

    start, side = (x, y) if horizontal else (y, x)
    first_end = start - RES_HEAD
    last_end = start + l + RES_HEAD
    put("poly", first_end, side, last_end, side + w)
    put("polyres", start, side, start + l, side + w)
    put("psdm", first_end - 0.11, side - 0.11, last_end + 0.11, side + w + 0.11)
    put("npc", first_end - 0.095, side - 0.095, last_end + 0.095, side + w + 0.095)
    spread = max(0.0, (1.27 - w - 0.4) / 2)
    put("rpm", first_end - 0.2, side - 0.2 - spread, last_end + 0.2, side + w + 0.2 + spread)
    columns = max(1, count(w - 0.16, 0.19, 0.17))
    first = snap(side + (w - (columns * 0.36 - 0.17)) / 2)
    heads = []
    for head in (first_end, start + l):
        for i in range(columns):
            put("licon", head, first + i * 0.36, head + 2.0, first + i * 0.36 + 0.19)
        across0, across1 = first - 0.08, first + columns * 0.36 - 0.17 + 0.08
        put("li", head - 0.08, across0, head + 2.08, across1)
        for i in range(columns):
            middle = first + i * 0.36 + 0.095
            cuts(cell, "mcon", *place(head - 0.02, middle - 0.085, head + 2.02, middle + 0.085))
        heads.append(put("met1", head - 0.05, across0 + 0.04, head + 2.05, across1 - 0.04))
    return heads


# HQ_LATCH

def pair_row(cell, y, finger_w, tail, outer, inner, outer_drain, inner_drain, l=0.15):
    """Two nFETs on a shared tail, interdigitated ABBA about x = 0, four fingers each.

    The outer device (gate outer, drain outer_drain) takes both ends and the inner
    one the middle, so both have their centroid on the axis. The tail strips are
    at the ends, where the dummies join it."""
    nets = [tail, outer_drain, tail, inner_drain, tail, inner_drain, tail, outer_drain, tail]
    gates = [outer] * 2 + [inner] * 4 + [outer] * 2
    span = (len(nets) + 2) * SD + (len(gates) + 2) * l
    return mos(cell, -span / 2, y, "nfet", 8 * finger_w, l, nets, None, "vss", dummy=True,
               bus=0.32, order=[tail, outer_drain, inner_drain], gates=gates)


def gate_exit(cell, device, net, x):
    """Via from a split gate's strap, carried out past the row's end to x."""
    strap = device.gates[net]
    middle = center(strap)[1]
    if x < strap[0]:
        box(cell, "met1", x - 0.16, strap[1], strap[0], strap[3])
    else:
        box(cell, "met1", strap[2], strap[1], x + 0.16, strap[3])
    return via(cell, x, middle, "met1", "met2")


def bar_via(cell, x, y):
    """via1 on the inner gate bar of a row at y, flattened to clear the strips above and the strap below."""
    box(cell, "met1", x - 0.165, y - 0.44, x + 0.165, y - 0.135)
    box(cell, "via1", x - 0.075, y - 0.365, x + 0.075, y - 0.215)
    return box(cell, "met2", x - 0.165, y - 0.44, x + 0.165, y - 0.135)


def draw_hq_latch(cell):
    clock = pair_row(cell, 0.0, 11.25, "vss", "clk_p", "clk_n", "st", "sh")
    track_y = snap(max(bus[3] for bus in clock.buses.values()) + 1.5)
    track = pair_row(cell, track_y, 5.0, "st", "d_p", "d_n", "q_n", "q_p")
    hold_y = snap(max(bus[3] for bus in track.buses.values()) + 1.5)
    hold = pair_row(cell, hold_y, 5.0, "sh", "q_p", "q_n", "q_n", "q_p")
    edge = clock.extent[0]

    # CLOCK INPUTS
    # both leave downwards on met2, the split gate from its strap and the inner one from its bar
    port_y = clock.body[1] - 1.0
    outer = gate_exit(cell, clock, "clk_p", edge - 0.6)
    wire(cell, "met2", [center(outer), (center(outer)[0], port_y)], 0.3)
    inner = bar_via(cell, 0.0, 0.0)
    wire(cell, "met2", [center(inner), (0.0, port_y)], 0.3)
    label(cell, "met2", center(outer)[0], port_y, "clk_p")
    label(cell, "met2", 0.0, port_y, "clk_n")

    # DATA INPUTS
    outer = gate_exit(cell, track, "d_p", edge - 0.6)
    wire(cell, "met2", [center(outer), (edge - 1.5, center(outer)[1])], 0.3)
    label(cell, "met2", edge - 1.5, center(outer)[1], "d_p")
    inner = bar_via(cell, 0.0, track_y)
    wire(cell, "met2", [center(inner), (-edge + 1.5, center(inner)[1])], 0.3)
    label(cell, "met2", -edge + 1.5, center(inner)[1], "d_n")

    # TAILS
    # each riser runs over a tail strip of the rows it crosses, between a q_p and a q_n strip
    for net, row, strip in (("st", track, 3), ("sh", hold, 7)):
        x = track.strips[strip][0]
        lower = center(clock.buses[net])
        upper = center(row.buses[net])
        via(cell, x, lower[1], "met2", "met3")
        via(cell, x, upper[1], "met2", "met3")
        wire(cell, "met3", [(x, lower[1]), (x, upper[1])], 0.3)
        label(cell, "met3", x, upper[1], net)

    # GROUND
    # one met3 spine joins the three tap rows and the clock sources, clear of the gate straps
    x = 2.15
    for rect in (clock.body, track.body, hold.body):
        via(cell, x, center(rect)[1], "met1", "met3")
    via(cell, x, center(clock.buses["vss"])[1], "met2", "met3")
    wire(cell, "met3", [(x, center(clock.body)[1]), (x, center(hold.body)[1])], 0.4)
    label(cell, "met3", x, center(clock.body)[1], "vss")

    # OUTPUTS
    # q_p rises on the left and q_n on the right, each from its track bus to its hold bus,
    # and the hold pair's gates cross over: the split q_p gate leaves left on its strap,
    # the inner q_n gate right on met2
    riser = edge - 1.0
    for side, net in ((-1, "q_p"), (1, "q_n")):
        x = side * -riser
        for row in (track, hold):
            bus = row.buses[net]
            box(cell, "met2", x, bus[1], bus[0] if side < 0 else bus[2], bus[3])
        wire(cell, "met2", [(x, center(track.buses[net])[1]), (x, center(hold.buses[net])[1])], 0.3)
    gate_exit(cell, hold, "q_p", riser)
    inner = bar_via(cell, 0.0, hold_y)
    wire(cell, "met2", [center(inner), (-riser, center(inner)[1])], 0.3)

    # LOADS
    # bodies beside the rows, lower heads on the output risers, upper heads on one vdd bar
    res_y = snap(center(hold.buses["q_n"])[1] - 3.0)
    heads = {}
    for side, net in ((-1, "q_p"), (1, "q_n")):
        near = side * (-riser + 0.6)
        x0 = near - 5.73 if side < 0 else near
        heads[net] = poly_res(cell, x0, res_y, 5.73, 7.12)
        # a short tab into the inner end of the head keeps the output light
        lower = heads[net][0]
        inner_edge = lower[2] if side < 0 else lower[0]
        middle = center(lower)[1]
        box(cell, "met2", side * -riser, middle - 0.5, inner_edge + side * 1.0, middle + 0.5)
        cuts(cell, "via1", inner_edge + side * 0.9, middle - 0.4, inner_edge + side * 0.1, middle + 0.4)
        label(cell, "met2", side * -riser, center(hold.buses[net])[1], net)
    top = center(heads["q_p"][1])[1]
    wire(cell, "met1", [(center(heads["q_p"][1])[0], top), (center(heads["q_n"][1])[0], top)], 1.0)
    label(cell, "met1", 0.0, top, "vdd")


# HQ_COUPLER

def substrate_tap(cell, x0, y0, x1, y1):
    """p+ tap strip on the substrate with li and met1 over it; returns the met1."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    li = box(cell, "li", x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
    cuts(cell, "mcon", li[0] + 0.06, li[1], li[2] - 0.06, li[3])
    return box(cell, "met1", x0, li[1] - 0.03, x1, li[3] + 0.03)


def draw_hq_coupler(cell):
    # BIAS RESISTORS
    # vclk heads meet on the axis, clock heads outside, under their own capacitor
    length = 2.65
    inner = 0.65
    heads = {}
    for side, net in ((-1, "clk_p"), (1, "clk_n")):
        x0 = -inner - RES_HEAD - length if side < 0 else inner + RES_HEAD
        ends = poly_res(cell, x0, 0.0, 0.35, length, horizontal=True)
        heads[net] = ends[0] if side < 0 else ends[1]
        vclk_head = ends[1] if side < 0 else ends[0]
        box(cell, "met1", vclk_head[0] if side > 0 else 0.0, vclk_head[1],
            0.0 if side > 0 else vclk_head[2], vclk_head[3])
    label(cell, "met1", 0.0, 0.175, "vclk")

    # COUPLING CAPACITORS
    # top plate on the clock node, bottom plate on the tank, a mirrored pair
    size = 27.0
    bottom = 2.5
    for side, clock, tank in ((-1, "clk_p", "tank_p"), (1, "clk_n", "tank_n")):
        x0 = -1.6 - size if side < 0 else 1.6
        unit = mim(cell, x0, bottom, size, size, plate=0.2)
        x, y = center(heads[clock])
        via(cell, x, y, "met1", "met4")
        wire(cell, "met4", [(x, y), (x, unit["top"][1] + 0.5)], 0.6)
        label(cell, "met4", *center(unit["top"]), clock)
        label(cell, "met3", x0 + size / 2, bottom - 0.1, tank)

    # GROUND
    # the resistor bodies sit on the substrate, tapped here as the one ground
    tap = substrate_tap(cell, -2.0, -2.0, 2.0, -1.59)
    label(cell, "met1", *center(tap), "vss")


# HQ_BUFFER

def draw_hq_buffer(cell):
    # TAIL
    fingers = 8
    span = (fingers + 3) * SD + (fingers + 2) * 0.5
    tail = mos(cell, -span / 2, 0.0, "nfet", 64, 0.5, alternate("vss", "tail", fingers), "nbias", "vss",
               dummy=True, bus=0.32, order=["tail", "vss"])
    pair_y = snap(max(bus[3] for bus in tail.buses.values()) + 1.5)
    pair = pair_row(cell, pair_y, 6.0, "tail", "in_p", "in_n", "out_n", "out_p", l=0.3)
    edge = pair.extent[0]

    # BIAS INPUT
    gate = bar_via(cell, 0.0, 0.0)
    port_y = tail.body[1] - 0.5
    wire(cell, "met2", [center(gate), (0.0, port_y)], 0.3)
    label(cell, "met2", 0.0, port_y, "nbias")

    # SIGNAL INPUTS
    # both leave sideways at the same distance from the axis, to keep the latch outputs light
    outer = gate_exit(cell, pair, "in_p", edge - 0.6)
    label(cell, "met2", *center(outer), "in_p")
    inner = bar_via(cell, 0.0, pair_y)
    wire(cell, "met2", [center(inner), (-edge + 0.6, center(inner)[1])], 0.3)
    label(cell, "met2", -edge + 0.6, center(inner)[1], "in_n")

    # TAIL NODE
    x = pair.strips[5][0]
    lower = center(tail.buses["tail"])
    upper = center(pair.buses["tail"])
    via(cell, x, lower[1], "met2", "met3")
    via(cell, x, upper[1], "met2", "met3")
    wire(cell, "met3", [(x, lower[1]), (x, upper[1])], 0.3)
    label(cell, "met3", x, upper[1], "tail")

    # GROUND
    # the spine is as wide as its via pads, and met2 joins the source bus to the pair's taps,
    # since the thin buses leave those pads closer than the spacing rules allow
    x = -edge - 0.3
    for rect in (tail.body, pair.body):
        via(cell, x, center(rect)[1], "met1", "met3")
    via(cell, x, center(tail.buses["vss"])[1], "met2", "met3")
    wire(cell, "met3", [(x, center(tail.body)[1]), (x, center(pair.body)[1])], 0.5)
    wire(cell, "met2", [(x, center(tail.buses["vss"])[1]), (x, center(pair.body)[1])], 0.5)
    label(cell, "met3", x, center(tail.body)[1], "vss")

    # LOADS
    # lower heads level with the pair's buses, out_p on the left and out_n on the right
    riser = edge - 1.0
    middle = (center(pair.buses["out_n"])[1] + center(pair.buses["out_p"])[1]) / 2
    res_y = snap(middle + 1.08)
    heads = {}
    for side, net in ((-1, "out_p"), (1, "out_n")):
        x = side * -riser
        bus = pair.buses[net]
        box(cell, "met2", x, bus[1], bus[0] if side < 0 else bus[2], bus[3])
        wire(cell, "met2", [(x, center(bus)[1]), (x, res_y - 1.08)], 0.3)
        near = side * (-riser + 0.6)
        x0 = near - 5.73 if side < 0 else near
        heads[net] = poly_res(cell, x0, res_y, 5.73, 4.18)
        lower = heads[net][0]
        inner_edge = lower[2] if side < 0 else lower[0]
        level = center(lower)[1]
        box(cell, "met2", x, level - 0.5, inner_edge + side * 1.0, level + 0.5)
        cuts(cell, "via1", inner_edge + side * 0.9, level - 0.4, inner_edge + side * 0.1, level + 0.4)
        label(cell, "met2", x, center(bus)[1], net)
    top = center(heads["out_p"][1])[1]
    wire(cell, "met1", [(center(heads["out_p"][1])[0], top), (center(heads["out_n"][1])[0], top)], 1.0)
    label(cell, "met1", 0.0, top, "vdd")


# HQ_CAPBANK

def switch_pair(cell, y, fingers, finger_w, p, n, gate):
    """Bank switch between the nodes p and n, as two mirrored halves about x = 0.

    Each half has fingers fingers of finger_w and a dummy at each end. Its lower
    bus is its own side's node (p on the left) and the upper buses cross over at
    the axis. Returns both halves."""
    left_nets = alternate(n, p, fingers)
    right_nets = alternate(p, n, fingers)
    strips = len(left_nets) + 2
    span = strips * SD + (strips - 1) * 0.15
    left = mos(cell, -1.5 - span, y, "nfet", fingers * finger_w, 0.15, left_nets, gate, "vss",
               dummy=True, bus=1.0, order=[p, n], labels=True)
    right = mos(cell, 1.5, y, "nfet", fingers * finger_w, 0.15, right_nets, gate, "vss",
                dummy=True, bus=1.0, order=[n, p], labels=True)
    box(cell, "met1", left.gate[2], left.gate[1], right.gate[0], left.gate[3])
    box(cell, "met1", left.body[2], left.body[1], right.body[0], left.body[3])

    # BUS CROSSOVER
    low = left.buses[p]
    high = left.buses[n]
    box(cell, "met2", low[2], low[1], 0.3, low[3])
    box(cell, "met2", -0.2, low[1], 0.3, high[3])
    box(cell, "met2", -0.2, high[1], right.buses[p][0], high[3])
    box(cell, "met2", high[2], high[1], -0.8, high[3])
    box(cell, "met2", 0.8, low[1], right.buses[n][0], low[3])
    cross_high = center((-1.4, high[1], -0.8, high[3]))
    cross_low = center((0.8, low[1], 1.4, low[3]))
    via(cell, cross_high[0], cross_high[1], "met2", "met3")
    via(cell, cross_low[0], cross_low[1], "met2", "met3")
    wire(cell, "met3", [cross_high, (cross_low[0], cross_high[1]), cross_low], 0.4)
    return left, right


def plate_tap(cell, device, net, plate_edge, side):
    """met3 from a bottom plate's inner edge over a switch half's buses, with vias into its own bus."""
    bus = device.buses[net]
    others = [rect for other, rect in device.buses.items() if other != net]
    top = max([bus[3]] + [rect[3] for rect in others])
    inner = -2.0 if side < 0 else 2.0
    box(cell, "met3", plate_edge, bus[1], inner, top)
    start = bus[0] + 0.4 if side < 0 else bus[2] - 0.4
    cuts(cell, "via2", min(start, inner) + 0.085, bus[1] + 0.085, max(start, inner) - 0.085, bus[3] - 0.085)


UNIT = 8.4           # bank MIM unit, 0.15 pF
SLICE = 34.5         # bank bit pitch
EDGE = 50.0          # tank trunks; supply trunks 2 um further out


def capbank_bit(cell, bit, base):
    p, n, gate, back, code = f"s{bit}p", f"s{bit}n", f"g{bit}", f"cb{bit}", f"code{bit}"
    y = base + 9.5
    units = 2 ** bit

    # SWITCH
    left, right = switch_pair(cell, y, 2 * units, 12.0, p, n, gate)

    # MIM UNITS
    rows = 1 if units == 1 else 2
    columns = units // rows
    inner = max(right.extent[2] + 1.5, 8.5)
    bottom = y - 1.5
    height = rows * UNIT + (rows - 1) * 1.0
    width = columns * UNIT + (columns - 1) * 1.0
    plates = {}
    for side, net, tank, device in ((-1, p, "tank_p", left), (1, n, "tank_n", right)):
        near, far = side * inner, side * (inner + width)
        plate = box(cell, "met3", near - side * 0.2, bottom - 0.2, far + side * 0.2,
                    max(bottom + height + 0.2, device.buses[net][3]))
        plates[side] = plate
        for column in range(columns):
            for row in range(rows):
                x0 = near + side * column * (UNIT + 1.0)
                x0 = x0 if side > 0 else x0 - UNIT
                mim(cell, x0, bottom + row * (UNIT + 1.0), UNIT, UNIT, plate=0)
        plate_tap(cell, device, net, near - side * 0.2, side)

        # top plates to the tank trunk, one strip a row
        for row in range(rows):
            middle = bottom + row * (UNIT + 1.0) + UNIT / 2
            box(cell, "met4", near + side * 0.2, middle - 1.0, side * EDGE, middle + 1.0)
            via(cell, side * EDGE, middle, "met3", "met4", 2, 4)

    # DRIVERS
    wide = 2 if bit >= 2 else 1
    first = mos(cell, -7.0, base, "nfet", 1, 0.15, ["vss", back], code, "vss")
    second = mos(cell, -4.0, base, "pfet", 2, 0.15, ["vdd", back], code, "vdd")
    third = mos(cell, 1.5, base, "pfet", 2 * wide, 0.15, ["vdd", gate], back, "vdd")
    fourth = mos(cell, 5.0, base, "nfet", wide, 0.15, ["vss", gate], back, "vss")
    box(cell, "met1", first.gate[2], first.gate[1], second.gate[0], first.gate[3])
    box(cell, "met1", -0.2, third.gate[1], third.gate[0], third.gate[3])
    box(cell, "met1", third.gate[2], third.gate[1], fourth.gate[0], third.gate[3])
    label(cell, "met1", *center(first.gate), code)

    # PULL-UPS
    # returned to the first inverter's output, so an on switch draws no current
    level = base - 6.5
    res_left = poly_res(cell, -1.2 - RES_HEAD - 22.0, level - 0.175, 0.35, 22.0, horizontal=True)
    res_right = poly_res(cell, 1.2 + RES_HEAD, level - 0.175, 0.35, 22.0, horizontal=True)
    box(cell, "met1", res_left[1][2], res_left[1][1], res_right[0][0], res_left[1][3])
    for head, plate, side in ((res_left[0], plates[-1], -1), (res_right[1], plates[1], 1)):
        x, _ = center(head)
        via(cell, x, level, "met1", "met3")
        link = plate[1] + 1.0
        wire(cell, "met3", [(x, level), (x, link), (plate[2] if side < 0 else plate[0], link)], 0.6)

    # INVERTER OUTPUT TO PULL-UPS AND SECOND GATE
    line = base + 6.5
    via(cell, 0.0, center(third.gate)[1], "met1", "met3")
    via(cell, 0.0, level, "met1", "met3")
    wire(cell, "met3", [(0.0, level), (0.0, line)], 0.4)
    via(cell, 0.0, line, "met3", "met4")
    for device in (first, second):
        x, bus_y = center(device.buses[back])
        via(cell, x, bus_y, "met2", "met3")
        wire(cell, "met3", [(x, bus_y), (x, line)], 0.4)
        via(cell, x, line, "met3", "met4")
    wire(cell, "met4", [(center(first.buses[back])[0], line), (0.0, line)], 0.6)

    # SECOND INVERTER TO SWITCH GATES
    bus = third.buses[gate]
    box(cell, "met2", bus[2], bus[1], bus[2] + 1.0, bus[3])
    riser = bus[2] + 0.6
    via(cell, riser, center(bus)[1], "met2", "met3")
    via(cell, riser, center(right.gate)[1], "met1", "met3")
    wire(cell, "met3", [(riser, center(bus)[1]), (riser, center(right.gate)[1])], 0.4)
    bus = fourth.buses[gate]
    box(cell, "met2", bus[2], bus[1], bus[2] + 1.0, bus[3])
    x = bus[2] + 0.6
    via(cell, x, center(bus)[1], "met2", "met3")
    wire(cell, "met3", [(x, center(bus)[1]), (x, base + 7.5), (riser, base + 7.5)], 0.4)

    # SUPPLIES
    vdd_y, vss_y = base - 3.6, base - 4.6
    wire(cell, "met4", [(center(third.buses["vdd"])[0], vdd_y), (-EDGE - 2.0, vdd_y)], 0.6)
    wire(cell, "met4", [(center(first.buses["vss"])[0], vss_y), (EDGE + 2.0, vss_y)], 0.6)
    for device, net, track in ((first, "vss", vss_y), (second, "vdd", vdd_y),
                               (third, "vdd", vdd_y), (fourth, "vss", vss_y)):
        x = center(device.buses[net])[0]
        via(cell, x, center(device.body)[1], "met1", "met3")
        via(cell, x, center(device.buses[net])[1], "met2", "met3")
        wire(cell, "met3", [(x, center(device.buses[net])[1]), (x, track)], 0.4)
        via(cell, x, track, "met3", "met4")
    via(cell, -2.2, center(left.body)[1], "met1", "met3")
    wire(cell, "met3", [(-2.2, center(left.body)[1]), (-2.2, vss_y)], 0.4)
    via(cell, -2.2, vss_y, "met3", "met4")
    return {"bottom": level - 1.0, "top": max(plates[-1][3], left.buses[n][3]), "vdd": vdd_y, "vss": vss_y}


def draw_hq_capbank(cell):
    bits = [capbank_bit(cell, bit, bit * SLICE) for bit in range(4)]

    # TRIM
    # crossed pair: each unit's top plate goes to its own side and its bottom plate to the other
    size = 3.3
    bottom = bits[-1]["top"] + 4.0
    for side, tank, other in ((-1, "tank_p", "tank_n"), (1, "tank_n", "tank_p")):
        x0 = -1.5 - size if side < 0 else 1.5
        unit = mim(cell, x0, bottom, size, size, plate=0.2)
        middle = bottom + size / 2
        box(cell, "met4", unit["top"][2] if side < 0 else unit["top"][0], middle - 1.0, side * EDGE, middle + 1.0)
        via(cell, side * EDGE, middle, "met3", "met4", 2, 4)
        # bottom plate leaves below the pair on the left and above it on the right
        level = bottom - 2.2 if side < 0 else bottom + size + 2.2
        edge = x0 + size / 2
        wire(cell, "met3", [(edge, bottom + size / 2), (edge, level), (-side * EDGE, level)], 0.6)
    top = bottom + size + 2.5

    # TRUNKS
    low = bits[0]["bottom"] + 4.0
    for side, tank in ((-1, "tank_p"), (1, "tank_n")):
        wire(cell, "met3", [(side * EDGE, low), (side * EDGE, top)], 1.0)
        label(cell, "met3", side * EDGE, top - 0.5, tank)
    supply = [bit["vdd"] for bit in bits] + [bit["vss"] for bit in bits]
    wire(cell, "met4", [(-EDGE - 2.0, min(supply)), (-EDGE - 2.0, max(supply))], 1.0)
    wire(cell, "met4", [(EDGE + 2.0, min(supply)), (EDGE + 2.0, max(supply))], 1.0)
    label(cell, "met4", -EDGE - 2.0, bits[0]["vdd"], "vdd")
    label(cell, "met4", EDGE + 2.0, bits[0]["vss"], "vss")


# HQ_RANGEBANK

def draw_hq_rangebank(cell):
    # SWITCH
    left, right = switch_pair(cell, 0, 32, 12.0, "sp", "sn", "gate")

    # MIM PAIRS
    unit, length = 22.0, 24.8
    bottom = 17.0
    for side, x0, net in ((-1, -1.5 - unit, "tank_p"), (1, 1.5, "tank_n")):
        plate = box(cell, "met3", x0 - 0.2, bottom - 0.2, x0 + unit + 0.2, bottom + 2 * length + 1.2)
        first = mim(cell, x0, bottom, unit, length, plate=0)
        second = mim(cell, x0, bottom + length + 1.0, unit, length, plate=0)
        box(cell, "met4", first["top"][0], first["top"][3], first["top"][2], second["top"][1])
        label(cell, "met4", *center(first["top"]), net)
        # plate reaches down over both buses of its half, with vias into the lower one only
        device = left if side < 0 else right
        own = "sp" if side < 0 else "sn"
        outer = device.buses[own][0] + 0.4 if side < 0 else device.buses[own][2] - 0.4
        box(cell, "met3", outer, device.buses[own][1], 2.0 * side, plate[1])
        plate_tap(cell, device, own, outer, side)

    # DRIVERS
    base = -9.5
    first = mos(cell, -7.0, base, "nfet", 2, 0.15, ["vss", "gate"], "range", "vss")
    second = mos(cell, -4.0, base, "pfet", 4, 0.15, ["vdd", "gate"], "range", "vdd")
    third = mos(cell, 1.5, base, "pfet", 2, 0.15, ["vdd", "pull"], "gate", "vdd")
    fourth = mos(cell, 5.0, base, "nfet", 1, 0.15, ["vss", "pull"], "gate", "vss")
    box(cell, "met1", first.gate[2], first.gate[1], second.gate[0], first.gate[3])
    box(cell, "met1", -0.2, third.gate[1], third.gate[0], third.gate[3])
    box(cell, "met1", third.gate[2], third.gate[1], fourth.gate[0], third.gate[3])
    label(cell, "met1", *center(first.gate), "range")

    # TRACKS
    pull_y, vdd_y, vss_y = base - 2.6, base - 3.6, base - 4.6
    wire(cell, "met4", [(-28.0, pull_y), (28.0, pull_y)], 0.6)
    wire(cell, "met4", [(-9.0, vdd_y), (11.0, vdd_y)], 0.6)
    wire(cell, "met4", [(-9.0, vss_y), (11.0, vss_y)], 0.6)
    label(cell, "met4", -8.5, vdd_y, "vdd")
    label(cell, "met4", -8.5, vss_y, "vss")

    # GATE NET
    gate_y = base + 6.5
    trunk_bottom = center(third.gate)[1]
    trunk_top = center(left.gate)[1]
    via(cell, 0.0, trunk_bottom, "met1", "met3")
    via(cell, 0.0, trunk_top, "met1", "met3")
    wire(cell, "met3", [(0.0, trunk_bottom), (0.0, trunk_top)], 0.4)
    drops = []
    for device in (first, second):
        x = center(device.buses["gate"])[0]
        via(cell, x, center(device.buses["gate"])[1], "met2", "met3")
        wire(cell, "met3", [(x, center(device.buses["gate"])[1]), (x, gate_y)], 0.4)
        drops.append(x)
    wire(cell, "met3", [(drops[0], gate_y), (0.0, gate_y)], 0.4)

    # SUPPLY TIES
    for device, net, track in ((first, "vss", vss_y), (second, "vdd", vdd_y),
                               (third, "vdd", vdd_y), (fourth, "vss", vss_y)):
        x = center(device.buses[net])[0]
        via(cell, x, center(device.body)[1], "met1", "met3")
        via(cell, x, center(device.buses[net])[1], "met2", "met3")
        wire(cell, "met3", [(x, center(device.buses[net])[1]), (x, track)], 0.4)
        via(cell, x, track, "met3", "met4")
    via(cell, 10.0, center(right.body)[1], "met1", "met3")
    wire(cell, "met3", [(10.0, center(right.body)[1]), (10.0, vss_y)], 0.4)
    via(cell, 10.0, vss_y, "met3", "met4")

    # PULL-UPS
    for device in (third, fourth):
        bus = device.buses["pull"]
        box(cell, "met2", bus[2], bus[1], bus[2] + 1.0, bus[3])
        x = bus[2] + 0.6
        via(cell, x, center(bus)[1], "met2", "met3")
        wire(cell, "met3", [(x, center(bus)[1]), (x, pull_y)], 0.4)
        via(cell, x, pull_y, "met3", "met4")
    for side in (-1, 1):
        x = -26.0 if side < 0 else 25.65
        heads = poly_res(cell, x, 20.0, 0.35, 22.0)
        lower = center(heads[0])
        upper = center(heads[1])
        via(cell, lower[0], lower[1], "met1", "met3")
        via(cell, upper[0], upper[1], "met1", "met3")
        edge = 28.0 * side
        wire(cell, "met3", [lower, (edge, lower[1]), (edge, pull_y)], 0.4)
        via(cell, edge, pull_y, "met3", "met4")
        plate_edge = -23.5 if side < 0 else 23.5
        wire(cell, "met3", [upper, (plate_edge, upper[1])], 0.4)


# HQ_VARACTOR

def draw_hq_varactor(cell):
    # A B | B A: each half in two 38-finger groups, mirrored about x = 0
    fingers, finger_w, gap = 38, 10.0, 1.2
    strips = fingers + 3
    span = strips * SD + (strips - 1) * 0.15
    inner = gap / 2
    places = [(-inner - 2 * span - gap, "tank_p"), (-inner - span, "tank_n"),
              (inner, "tank_n"), (inner + span + gap, "tank_p")]
    groups = []
    for x, gate in places:
        groups.append((gate, mos(cell, x, 0.0, "pfet", fingers * finger_w, 0.15, ["vctrl"] * (fingers + 1),
                                 gate, "vdd", dummy=True, bus=1.0, well=False)))
    devices = [device for _, device in groups]
    left, right = devices[0], devices[-1]

    # VCTRL AND BODY RAILS
    bus = left.buses["vctrl"]
    box(cell, "met2", bus[0], bus[1], right.buses["vctrl"][2], bus[3])
    label(cell, "met2", 0.0, center(bus)[1], "vctrl")
    body = left.body
    box(cell, "met1", body[0], body[1], right.body[2], body[3])
    label(cell, "met1", 0.0, center(body)[1], "vdd")

    # GATES TO THE TANK
    # Each gate bar is widened and stacked up to met3, and the met3 drops below the row.
    # The well under the whole cell keeps the tank metal's capacitance on vdd.
    sheets = {}
    for gate, device in groups:
        x0, x1 = device.gate[0], device.gate[2]
        stack(cell, x0, -0.70, x1, -0.05, "met1", "met3")
        sheets.setdefault(gate, []).append((x0, x1))
    inner_x0, inner_x1 = sheets["tank_n"][0][0], sheets["tank_n"][1][1]
    box(cell, "met3", inner_x0, -3.4, inner_x1, -0.05)
    stack(cell, inner_x0, -3.4, inner_x1, -1.2, "met3", "met4")
    label(cell, "met4", 0.0, -2.3, "tank_n")
    for x0, x1 in sheets["tank_p"]:
        box(cell, "met3", x0, -6.6, x1, -0.05)
        stack(cell, x0, -6.6, x1, -4.4, "met3", "met4")
    outer_x0, outer_x1 = sheets["tank_p"][0][0], sheets["tank_p"][1][1]
    box(cell, "met4", outer_x0, -6.6, outer_x1, -4.4)
    label(cell, "met4", 0.0, -5.5, "tank_p")

    # WELL
    box(cell, "nwell", left.extent[0] - 0.3, -7.0, right.extent[2] + 0.3, finger_w + 0.3)


# HQ_VCO_CORE

def tap_row(cell, x0, x1, y, net):
    """p+ substrate tap row from x0 to x1 with its lower edge at y, strapped in met1 and labelled."""
    box(cell, "tap", x0, y, x1, y + TAP)
    box(cell, "psdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP + 0.125)
    cuts(cell, "licon", x0 + 0.12, y + 0.12, x1 - 0.12, y + TAP - 0.12)
    li = box(cell, "li", x0 + 0.04, y + 0.12, x1 - 0.04, y + TAP - 0.12)
    cuts(cell, "mcon", li[0] + 0.06, li[1], li[2] - 0.06, li[3])
    strap = box(cell, "met1", x0, li[1] - 0.03, x1, li[3] + 0.03)
    label(cell, "met1", *center(strap), net)
    return strap


def end_tie(cell, low, x, bus):
    """met1 riser at x from a body bar up to a met2 bus, with via1 into the bus."""
    box(cell, "met1", x - 0.3, low[1], x + 0.3, bus[3])
    box(cell, "met1", min(x, low[0]), low[1], max(x, low[2]), low[3])
    box(cell, "met2", min(x - 0.3, bus[0]), bus[1], max(x + 0.3, bus[2]), bus[3])
    cuts(cell, "via1", x - 0.3 + 0.085, bus[1] + 0.085, x + 0.3 - 0.085, bus[3] - 0.085)


def draw_hq_vco_core(cell):
    # PAIR
    # A B | B A about x = 0, where A is xmp1 (drain tank_p, gate tank_n) and B is xmp2
    fingers, finger_w, gap = 16, 15.0, 1.5
    strips = fingers + 3
    span = strips * SD + (strips - 1) * 0.15
    places = [(-gap / 2 - 2 * span - gap, "tank_p", "tank_n"), (-gap / 2 - span, "tank_n", "tank_p"),
              (gap / 2, "tank_n", "tank_p"), (gap / 2 + span + gap, "tank_p", "tank_n")]
    pair = []
    for x, drain, gate in places:
        device = mos(cell, x, 0.0, "pfet", fingers * finger_w, 0.15, alternate("cs", drain, fingers),
                     gate, "cs", dummy=True, bus=1.5, order=["cs", "tank_p", "tank_n"], well=False)
        pair.append((drain, gate, device))
    first, last = pair[0][2], pair[-1][2]
    rails = {}
    for net in ("tank_p", "tank_n", "cs"):
        rail = first.buses[net]
        rails[net] = box(cell, "met2", rail[0], rail[1], last.buses[net][2], rail[3])
    for (_, _, device), (_, _, following) in zip(pair, pair[1:]):
        box(cell, "met1", device.body[2], device.body[1], following.body[0], device.body[3])
    box(cell, "nwell", first.extent[0] - 0.2, first.extent[1] - 0.18, last.extent[2] + 0.2, first.extent[3] + 0.18)

    # CROSS-COUPLING
    # Each gate bar is widened and stacked up to met3, and one met3 riser at the group's outer
    # edge lands on the opposite rail. Risers rather than sheets keep the tank off the
    # interleaved source straps below; the two inner groups share one riser on the axis.
    bars = []
    for drain, gate, device in pair:
        bars.append(stack(cell, device.gate[0], -0.70, device.gate[2], -0.05, "met1", "met3"))
    risers = [("tank_n", bars[0][0], bars[0][0] + 1.0), ("tank_p", bars[1][2] - 0.6, bars[2][0] + 0.6),
              ("tank_n", bars[3][2] - 1.0, bars[3][2])]
    # risers stop 0.1 short of their rail's top, 0.4 from the wide cs sheet above
    for gate, x0, x1 in risers:
        rail = rails[gate]
        box(cell, "met3", x0, -0.70, x1, rail[3] - 0.1)
        cuts(cell, "via2", x0 + 0.085, rail[1] + 0.085, x1 - 0.085, rail[3] - 0.185)
    label(cell, "met2", 0.0, center(rails["tank_p"])[1], "tank_p")
    label(cell, "met2", 0.0, center(rails["tank_n"])[1], "tank_n")
    label(cell, "met2", 0.0, center(rails["cs"])[1], "cs")

    # PAIR BODY TO CS
    # the pair's well sits on its common source, tied at both ends of the row
    end_tie(cell, first.body, first.extent[0] - 0.8, rails["cs"])
    end_tie(cell, last.body, last.extent[2] + 0.8, rails["cs"])

    # TAIL
    # two mirrored halves of 60 fingers above the pair
    tail_y = rails["tank_n"][3] + 1.7
    tail_fingers = 60
    strips = tail_fingers + 3
    span = strips * SD + (strips - 1) * 0.25
    tail = []
    for x in (-gap / 2 - span, gap / 2):
        tail.append(mos(cell, x, tail_y, "pfet", tail_fingers * 10.0, 0.25, alternate("vdd", "cs", tail_fingers),
                        "pbias", "vdd", dummy=True, bus=1.5, order=["cs", "vdd"], well=False))
    left, right = tail
    tail_cs = box(cell, "met2", left.buses["cs"][0], left.buses["cs"][1], right.buses["cs"][2], left.buses["cs"][3])
    vdd = box(cell, "met2", left.buses["vdd"][0], left.buses["vdd"][1], right.buses["vdd"][2], left.buses["vdd"][3])
    gate = box(cell, "met1", left.gate[0], left.gate[1], right.gate[2], left.gate[3])
    box(cell, "met1", left.body[2], left.body[1], right.body[0], left.body[3])
    end_tie(cell, left.body, left.extent[0] - 0.8, vdd)
    end_tie(cell, right.body, right.extent[2] + 0.8, vdd)
    box(cell, "nwell", left.extent[0] - 0.2, left.extent[1] - 0.18, right.extent[2] + 0.2, left.extent[3] + 0.18)
    label(cell, "met2", 0.0, center(vdd)[1], "vdd")
    label(cell, "met1", 0.0, center(gate)[1], "pbias")

    # TAIL TO CS
    # The cs rail, nearest the pair so that both drains' straps run beside cs straps for the same
    # length, leaves past both ends of the tank rails. Two met3 straps climb from there to a
    # sheet over the tail, which lands on the tail's cs bus.
    rail = rails["cs"]
    sheet_bottom = rails["tank_n"][3] + 0.5
    ends = []
    for side, edge in ((-1, first.extent[0] - 2.0), (1, last.extent[2] + 2.0)):
        x0, x1 = sorted((edge, edge + side * 2.0))
        box(cell, "met2", min(x0, rail[0]), rail[1], max(x1, rail[2]), rail[3])
        box(cell, "met3", x0, rail[1], x1, sheet_bottom)
        cuts(cell, "via2", x0 + 0.085, rail[1] + 0.085, x1 - 0.085, rail[3] - 0.085)
        ends.append((x0, x1))
    x0, x1 = ends[0][0], ends[1][1]
    box(cell, "met3", x0, sheet_bottom, x1, tail_cs[3])
    cuts(cell, "via2", max(x0, tail_cs[0]) + 0.085, tail_cs[1] + 0.085, min(x1, tail_cs[2]) - 0.085, tail_cs[3] - 0.085)

    # SUBSTRATE
    tap_row(cell, first.extent[0] - 1.2, last.extent[2] + 1.2, first.extent[1] - 2.0, "vss")


# HQ_BIAS

# every device in one row, the pFETs gathered at the end under one well, and the enb inverter and
# its loads on either side of that boundary so that the weakly driven enb stays short:
# name, kind, w, l, strip nets from left to right, gate, body
BIAS_ROW = [
    ("xmrgn", "nfet", 1, 0.15, ["vss", "rngb"], "range", "vss"),
    ("xmr0n2", "nfet", 1, 0.15, ["vss", "x1"], "en", "vss"),
    ("xmr0n1", "nfet", 1, 0.15, ["x1", "r0on"], "rngb", "vss"),
    ("xmr0in", "nfet", 1, 0.15, ["vss", "r0en"], "r0on", "vss"),
    ("xmsw", "nfet", 20, 0.15, alternate("vss", "sdio", 4), "en", "vss"),
    ("xmdio", "nfet", 10, 1.0, alternate("sdio", "ibias", 2), "ibias", "vss"),
    ("xmpgn", "nfet", 40, 0.15, alternate("nbias", "ibias", 4), "en", "vss"),
    ("xmta", "nfet", 12.8, 1.0, alternate("vss", "pref", 2), "nbias", "vss"),
    ("xmtb", "nfet", 3.0, 1.0, ["vss", "prb"], "nbias", "vss"),
    ("xmtbs", "nfet", 6, 0.15, alternate("prb", "pref", 2), "r0en", "vss"),
    ("xmc0", "nfet", 0.56, 1.0, ["vss", "pc0"], "nbias", "vss"),
    ("xmc0s", "nfet", 1, 0.15, ["pc0", "pref"], "code0", "vss"),
    ("xmc1", "nfet", 1.12, 1.0, ["vss", "pc1"], "nbias", "vss"),
    ("xmc1s", "nfet", 1, 0.15, ["pc1", "pref"], "code1", "vss"),
    ("xmc2", "nfet", 2.24, 1.0, ["vss", "pc2"], "nbias", "vss"),
    ("xmc2s", "nfet", 2, 0.15, ["pc2", "pref"], "code2", "vss"),
    ("xmc3", "nfet", 4.48, 1.0, ["vss", "pc3"], "nbias", "vss"),
    ("xmc3s", "nfet", 4, 0.15, ["pc3", "pref"], "code3", "vss"),
    ("xmrn", "nfet", 12.8, 1.0, alternate("vss", "pr", 2), "nbias", "vss"),
    ("xrf", "res", 0.35, 1.0, ["pref", "pbias"], None, "vss"),
    ("xmrep", "nfet", 216, 0.15, alternate("vss", "vclk", 16), "vclk", "vss"),
    ("xmvoff", "nfet", 1, 0.15, ["vss", "vclk"], "enb", "vss"),
    ("xmoff", "nfet", 4, 0.15, ["vss", "nbias"], "enb", "vss"),
    ("xmenn", "nfet", 2, 0.15, ["vss", "enb"], "en", "vss"),
    ("xmenp", "pfet", 4, 0.15, ["vdd", "enb"], "en", "vdd"),
    ("xmpgp", "pfet", 40, 0.15, alternate("nbias", "ibias", 4), "enb", "vdd"),
    ("xmrgp", "pfet", 2, 0.15, ["vdd", "rngb"], "range", "vdd"),
    ("xmr0p1", "pfet", 1, 0.15, ["vdd", "r0on"], "rngb", "vdd"),
    ("xmr0p2", "pfet", 1, 0.15, ["vdd", "r0on"], "en", "vdd"),
    ("xmr0ip", "pfet", 2, 0.15, ["vdd", "r0en"], "r0on", "vdd"),
    ("xmpoff", "pfet", 1, 0.15, ["vdd", "pref"], "en", "vdd"),
    ("xmpref", "pfet", 40, 0.25, alternate("vdd", "pref", 4), "pref", "vdd"),
    ("xmpoff2", "pfet", 4, 0.15, ["vdd", "pbias"], "en", "vdd"),
    ("xmproff", "pfet", 1, 0.15, ["vdd", "pr"], "en", "vdd"),
    ("xmrp", "pfet", 16, 0.25, alternate("vdd", "pr", 2), "pr", "vdd"),
    ("xmrm", "pfet", 48, 0.25, alternate("vdd", "vclk", 4), "pr", "vdd"),
]

# horizontal met4 tracks above the row, lowest first; pbias and vdd run on into the filter MIM
# en and enb are the only nets that switch, so each runs between quiet tracks and away from the bias lines,
# and the weakly driven enb runs low to keep its risers short
BIAS_TRACKS = ["pbias", "vdd", "enb", "vss", "pref", "prb", "pc0", "pc1", "pc2", "pc3", "nbias", "ibias", "sdio", "pr",
               "vclk", "x1", "r0on", "r0en", "range", "rngb", "code0", "code1", "code2", "en", "code3"]
BIAS_PORTS = ["vdd", "vss", "en", "range", "code0", "code1", "code2", "code3", "ibias", "pbias", "nbias", "vclk",
              "pref"]
RISER = 0.8          # riser pitch in the slot to the right of each device


def draw_hq_bias(cell):
    # ROW
    # Each device's buses, gate bar and body bar run right into a slot beside it, where one
    # met3 riser a net climbs to that net's met4 track above the row.
    risers = {}
    pfets = []
    x = 0.0
    for name, kind, w, l, nets, gate, body in BIAS_ROW:
        if kind == "res":
            heads = poly_res(cell, x + RES_HEAD, 2.0, w, l, horizontal=True)
            for head, net in zip(heads, nets):
                point = center(head)
                via(cell, point[0], point[1], "met1", "met3")
                risers.setdefault(net, []).append(point)
            x += l + 2 * RES_HEAD + 3.0
            continue
        device = mos(cell, x, 0.0, kind, w, l, nets, gate, body, well=False)
        if kind == "pfet":
            pfets.append(device.extent)
        terminals = [(gate, device.gate, "met1")]
        terminals += [(net, rect, "met2") for net, rect in device.buses.items()]
        terminals.append((body, device.body, "met1"))
        slot = device.extent[2] + 0.6
        column = {}
        for net, rect, metal in terminals:
            if net not in column:
                column[net] = slot + RISER * len(column)
            riser_x = column[net]
            box(cell, metal, rect[2] - 0.1, rect[1], riser_x + 0.25, rect[3])
            via(cell, riser_x, center(rect)[1], metal, "met3")
            risers.setdefault(net, []).append((riser_x, center(rect)[1]))
        x = slot + RISER * len(column) + 1.2
    row_end = x

    # PFET WELL
    # the pFETs close the row, all with their bodies on vdd, so they share one well
    box(cell, "nwell", pfets[0][0] - 0.6, pfets[0][1] - 0.18, row_end - 0.6, max(e[3] for e in pfets) + 0.18)

    # TRACKS
    floor = max(y for points in risers.values() for _, y in points) + 1.5
    track_y = {net: floor + 0.5 + i for i, net in enumerate(BIAS_TRACKS)}
    for net, points in risers.items():
        level = track_y[net]
        for riser_x in sorted({px for px, _ in points}):
            low = min(py for px, py in points if px == riser_x)
            wire(cell, "met3", [(riser_x, low), (riser_x, level)], 0.4)
            via(cell, riser_x, level, "met3", "met4")
        xs = [px for px, _ in points]
        wire(cell, "met4", [(min(xs), level), (max(xs), level)], 0.6)
        if net in BIAS_PORTS:
            label(cell, "met4", min(xs), level, net)

    # PBIAS FILTER MIM
    # top plate on pbias, whose track runs into it; bottom plate on vdd through a short met3 stub
    mim_x = row_end + 2.0
    plate = mim(cell, mim_x, floor, 7.0, 7.0)
    pbias_end = max(px for px, _ in risers["pbias"])
    wire(cell, "met4", [(pbias_end, track_y["pbias"]), (mim_x + 1.0, track_y["pbias"])], 0.6)
    vdd_end = max(px for px, _ in risers["vdd"])
    stub = mim_x - 1.2
    wire(cell, "met4", [(vdd_end, track_y["vdd"]), (stub, track_y["vdd"])], 0.6)
    via(cell, stub, track_y["vdd"], "met3", "met4")
    wire(cell, "met3", [(stub, track_y["vdd"]), (mim_x, track_y["vdd"])], 0.6)


# OUTPUT

ORDER = ["hq_latch", "hq_coupler", "hq_buffer", "hq_capbank", "hq_rangebank",
         "hq_varactor", "hq_vco_core", "hq_bias"]


def main(arguments):
    folder = arguments[0] if arguments else "build/layout"
    os.makedirs(folder, exist_ok=True)
    drawers = {name: globals()[f"draw_{name}"] for name in ORDER if f"draw_{name}" in globals()}
    for name, draw in drawers.items():
        LAYOUT.clear()
        cell = LAYOUT.create_cell(name)
        draw(cell)
        LAYOUT.write(os.path.join(folder, f"{name}.gds"))
        print(f"{name}: {os.path.join(folder, name + '.gds')}")


if __name__ == "__main__":
    main(sys.argv[1:])
