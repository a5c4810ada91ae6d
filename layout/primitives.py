import importlib
import math
import os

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
    "via4": (71, 44),
    "met5": (72, 20),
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
    "met5": (72, 5),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut: size, space, enclosure by the metal below, enclosure by the metal above
CUTS = {
    "licon": (0.17, 0.17, 0.0, 0.0),
    "mcon": (0.17, 0.19, 0.08, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1",
               ("met2", "met3"): "via2", ("met3", "met4"): "via3",
               ("met4", "met5"): "via4"}

WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}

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


def stitch(cell, x0, y0, x1, y1, bottom, top, piece=1.0, gap=0.6):
    """stack over a long horizontal rectangle, with its cuts in short islands along it.

    Magic's resistance extraction joins the layers of one contact area at a single
    node, so one long via array would feed its whole length from the middle."""
    left, right = sorted((x0, x1))
    pieces = max(1, int((right - left + gap) // (piece + gap)))
    size = snap((right - left - (pieces - 1) * gap) / pieces)
    for index in range(pieces):
        start = snap(left + index * (size + gap))
        stack(cell, start, y0, min(right, start + size), y1, bottom, top)
    for layer in METALS[METALS.index(bottom):METALS.index(top) + 1]:
        box(cell, layer, left, y0, right, y1)
    return (left, min(y0, y1), right, max(y0, y1))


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
        self.upper = None    # met1 gate bar above the diffusion, when contacted at both ends
        self.gates = {}      # net: met1 gate bar, or the strap of a split net
        self.body = None     # met1 rectangle over the tap row
        self.strips = []     # (x centre, net) of every diffusion strip
        self.extent = None   # diffusion and tap, without implants and well


def alternate(source, drain, fingers):
    """Strip nets of a plain multi-finger device, source at both ends when fingers is even."""
    return [source if i % 2 == 0 else drain for i in range(fingers + 1)]


def mos(cell, x, y, kind, w, l, nets, gate, body, dummy=False, bus=0.5, order=None, well=True,
        top_tap=None, labels=False, gates=None, upper=False, upper_bar=0.8, contact_rows=1,
        end_poly=False):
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
    and the body bar. Only one net may be split, and every run needs two fingers.

    With upper, the gates are contacted at both ends: a second poly bar above the
    diffusion gets its own contacts and a met1 bar upper_bar tall, returned as
    .upper, which the caller ties to the gate net past the row's ends. The strips
    then climb over it in met2 to buses on met3, and both bars may hold several
    rows of contacts."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(kind)
    if upper and (gates or top_tap or w / (len(nets) - 1) > 13.5):
        raise ValueError("gates contacted at both ends need short fingers on one gate net")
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
    upper_bottom = y + width + BAR_GAP + 0.08
    rows = contact_rows if upper else 1
    extra = 0.34 * (rows - 1)
    if upper:
        level = upper_bottom - 0.03 + max(upper_bar, 0.23 + extra) + 0.3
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
        if upper:
            # A thin met2 riser from one via1 at the strap's top keeps the strips' coupling to
            # their neighbours down. It overshoots its bus so that a mirrored row's cuts land on
            # the same places.
            strap = box(cell, "met1", middle - 0.13, mcon_y - 0.06, middle + 0.13, mcon_y + mcon_rows * 0.36 - 0.13)
            box(cell, "via1", middle - 0.075, strap[3] - 0.235, middle + 0.075, strap[3] - 0.085)
            box(cell, "met2", middle - 0.13, strap[3] - 0.32, middle + 0.13, strap[3])
            box(cell, "met2", middle - 0.07, strap[3] - 0.32, middle + 0.07, bus_y[net][1] + 0.01)
            box(cell, "met2", middle - 0.14, bus_y[net][0], middle + 0.14, bus_y[net][1] + 0.01)
            cuts(cell, "via2", middle - 0.1, bus_y[net][0] + 0.075, middle + 0.1, bus_y[net][1] - 0.075)
            continue
        strap_top = bus_y[net][1]
        box(cell, "met1", middle - 0.13, mcon_y - 0.06, middle + 0.13, strap_top)
        cuts(cell, "via1", middle - 0.075, bus_y[net][0] + 0.085, middle + 0.075, bus_y[net][1] - 0.085)
    for net, (bottom, top) in bus_y.items():
        device.buses[net] = box(cell, "met3" if upper else "met2", x - 0.1, bottom, right + 0.1, top)

    # GATES
    bar_bottom = y - BAR_GAP - GATE_BAR - extra
    gate_lefts = [x + SD + i * pitch for i in range(len(roles))]
    for left, role in zip(gate_lefts, roles):
        finger_top = upper_bottom - 0.08 + GATE_BAR + extra if upper and role == "gate" else y + width + 0.13
        box(cell, "poly", left, bar_bottom, left + l, finger_top)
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
        sites = [start + j * 0.34 for j in range(contacts)]
        if upper:
            # one contact column a finger: Magic merges a continuous row into one contact, and the
            # bar's poly then spreads the gate current from the row's middle
            sites = [snap(left + l / 2 - 0.085) for left in main if first <= left <= last]
        for site in sites:
            for row in range(rows):
                bottom = contact_bottom + row * 0.34
                box(cell, "licon", site, bottom, site + 0.17, bottom + 0.17)
        li_bar = box(cell, "li", sites[0] - 0.08, contact_bottom, sites[-1] + 0.17 + 0.08, contact_bottom + 0.17 + extra)
        if upper:
            for site in sites:
                cuts(cell, "mcon", site, li_bar[1], site + 0.17, li_bar[3])
        else:
            cuts(cell, "mcon", li_bar[0], li_bar[1], li_bar[2], li_bar[3])
        bars.append((net, box(cell, "met1", li_bar[0] - 0.06, contact_bottom - 0.03, li_bar[2] + 0.06,
                              contact_bottom + 0.2 + extra)))
        npc_left = sites[0] - 0.1 if npc_left is None else npc_left
        npc_right = sites[-1] + 0.27
        if upper:
            box(cell, "poly", bar[0], y + width + BAR_GAP, bar[2], y + width + BAR_GAP + GATE_BAR + extra)
            for site in sites:
                for row in range(rows):
                    bottom = upper_bottom + row * 0.34
                    box(cell, "licon", site, bottom, site + 0.17, bottom + 0.17)
            li_upper = box(cell, "li", li_bar[0], upper_bottom, li_bar[2], upper_bottom + 0.17 + extra)
            for site in sites:
                cuts(cell, "mcon", site, li_upper[1], site + 0.17, li_upper[3])
            device.upper = box(cell, "met1", li_upper[0] - 0.06, upper_bottom - 0.03, li_upper[2] + 0.06,
                               upper_bottom - 0.03 + max(upper_bar, 0.23 + extra))
            box(cell, "npc", sites[0] - 0.1, upper_bottom - 0.1, npc_right, upper_bottom + 0.27 + extra)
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
    # end_poly draws a floating poly line beyond each end of the diffusion instead. A dummy shorted on
    # every terminal is extracted as a device that carries its node's whole junction area again.
    if end_poly:
        for left in (x - 0.075 - l, right + 0.075):
            box(cell, "poly", left, bar_bottom, left + l, y + width + 0.13)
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
    box(cell, "npc", npc_left, contact_bottom - 0.1, npc_right, contact_bottom + 0.27 + extra)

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


# ROWS GATED FROM BOTH ENDS

def gated_row(cell, groups, fingers, finger_w, nets, gate, body, order, bus, sheet, column=1.5, gap=0.25,
              contact_rows=2):
    """A row of equal pFET groups at y = 0 about x = 0, gates contacted at both ends, for a mirrored pair of rows.

    Every group has fingers fingers of finger_w with a dummy at each end, strips on
    nets, and met3 buses in order above. A column in each gap and at both ends of
    the row joins the upper gate bars to the lower ones, which are stacked to met3
    along the whole row, and a met3 and met4 sheet below the body taps, sheet um
    tall, carries the gate net. Returns the groups, the rails across the row, the body
    bar, the sheet and the row's extent."""
    strips = fingers + 3
    span = strips * SD + (strips - 1) * 0.15
    pitch = span + 2 * gap + column
    first = -(groups * span + (groups - 1) * (2 * gap + column)) / 2
    devices = []
    for index in range(groups):
        devices.append(mos(cell, snap(first + index * pitch), 0.0, "pfet", fingers * finger_w, 0.15, nets, gate,
                           body, dummy=True, bus=bus, order=order, well=False, upper=True, contact_rows=contact_rows,
                           upper_bar=0.0))
    columns = [snap(first - gap - column)] + [snap(first + index * pitch + span + gap) for index in range(groups)]
    left, right = columns[0], columns[-1] + column
    upper, lower = devices[0].upper, devices[0].gate

    # GATE BARS
    # the lower bars stacked to met3 along the row, and a column at each end of every upper bar
    sheet_top = lower[3]
    stitch(cell, left, lower[1], right, sheet_top, "met1", "met3")
    for x in columns:
        stack(cell, x, sheet_top + 0.12, x + column, upper[3], "met1", "met3")
        for layer in ("met1", "met2", "met3"):
            box(cell, layer, x, lower[1], x + column, upper[3])
    for index, device in enumerate(devices):
        box(cell, "met1", columns[index], device.upper[1], columns[index + 1] + column, device.upper[3])

    # GATE SHEET
    bar = devices[0].body
    sheet_bottom = bar[1] - 0.3 - sheet
    stitch(cell, left, sheet_bottom, right, bar[1] - 0.3, "met3", "met4")
    box(cell, "met3", left, sheet_bottom, right, sheet_top)
    box(cell, "met4", left, sheet_bottom, right, sheet_top)

    # RAILS AND BODY
    rails = {}
    for net in order:
        own = devices[0].buses[net]
        rails[net] = box(cell, "met3", left, own[1], right, own[3])
    body_bar = box(cell, "met1", devices[0].body[0], bar[1], devices[-1].body[2], bar[3])
    top = max(rect[3] for rect in rails.values())
    return {"groups": devices, "rails": rails, "body": body_bar, "sheet": (left, sheet_bottom, right, sheet_top),
            "extent": (left, sheet_bottom, right, top), "columns": columns}


# MIRRORED ROWS

def flip(rect, axis):
    """A rectangle mirrored about the line y = axis."""
    return (rect[0], snap(2 * axis - rect[3]), rect[2], snap(2 * axis - rect[1]))


def mirrored(cell, axis, draw):
    """Runs draw on a scratch cell and copies its shapes into cell mirrored about y = axis.

    draw's result is returned as it is, so rectangles in it still need flip."""
    scratch = LAYOUT.create_cell("mirror_scratch")
    result = draw(scratch)
    instance = cell.insert(db.CellInstArray(scratch.cell_index(), db.Trans(0, True, 0, nm(2 * axis))))
    instance.flatten()
    LAYOUT.delete_cell(scratch.cell_index())
    return result


# MIM CAPACITOR

def mim(cell, x, y, w, l, plate=0.2, up=False):
    """cap_mim_m3_1 of w by l with its lower left corner at (x, y).

    The top plate is contacted to met4, which is returned. The met3 bottom plate is
    drawn around the capm by plate, and a caller that joins several units draws one
    larger met3 plate instead (plate=0). With up, the top plate is also contacted
    through via4 to a met5 plate of its own size, for a met5 trunk above it."""
    capm = box(cell, "capm", x, y, x + w, y + l)
    if plate:
        box(cell, "met3", x - plate, y - plate, x + w + plate, y + l + plate)
    top = box(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
    if not up:
        cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3)
        return {"capm": capm, "top": top}

    # Magic cannot stack via4 on the capm contacts, so the via4 rows sit in bands kept clear of via3
    size = CUTS["via4"][0]
    rows = max(1, int((l - 0.4) // 2.6))
    bands = [snap(y + l * (i + 0.5) / rows) for i in range(rows)]
    edges = [y + 0.3] + [edge for middle in bands for edge in (middle - size / 2 - 0.35, middle + size / 2 + 0.35)]
    edges.append(y + l - 0.3)
    for low, high in zip(edges[0::2], edges[1::2]):
        cuts(cell, "via3", x + 0.3, low, x + w - 0.3, high)
    margin = CUTS["via4"][3]
    for middle in bands:
        cuts(cell, "via4", top[0] + margin, middle - size / 2, top[2] - margin, middle + size / 2)
    box(cell, "met5", *top)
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
    # npc: 0.095 beside the body (rpm.5), 0.1 past the poly's ends, where the first head's licon ends (licon.15)
    put("npc", first_end - 0.1, side - 0.095, last_end + 0.1, side + w + 0.095)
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


# MATCHED PAIRS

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



# TAPS

def substrate_tap(cell, x0, y0, x1, y1):
    """p+ tap strip on the substrate with li and met1 over it; returns the met1."""
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    li = box(cell, "li", x0 + 0.04, y0 + 0.12, x1 - 0.04, y1 - 0.12)
    cuts(cell, "mcon", li[0] + 0.06, li[1], li[2] - 0.06, li[3])
    return box(cell, "met1", x0, li[1] - 0.03, x1, li[3] + 0.03)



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



# BANK SWITCHES

def switch_pair(cell, y, fingers, finger_w, p, n, gate, bus=1.5, gap=1.5, cap=0.0):
    """Bank switch between the nodes p and n, as two mirrored halves about x = 0.

    Each half has fingers fingers of finger_w, with floating end poly instead of
    dummy devices. Its lower bus is p on the left and n on the right, and its upper
    bus the other node. Every bus is tapped along its length by via2 into a met3
    band over it. The left lower band crosses the axis in met3 into the right upper
    band, and the left upper band reaches the right lower band through a met4 bridge
    over the axis. Each half's diffusion is covered by a met3 sheet of its lower bus's
    node, the right one under the met4 as well, and cap adds a met3 and a met4 strip of
    that height above the buses, so each node spreads over both halves. Returns both
    halves and the four bands by name (left_low, left_up, right_low, right_up)."""
    left_nets = alternate(n, p, fingers)
    right_nets = alternate(p, n, fingers)
    strips = len(left_nets)
    span = strips * SD + (strips - 1) * 0.15
    left = mos(cell, -gap - span, y, "nfet", fingers * finger_w, 0.15, left_nets, gate, "vss",
               bus=bus, order=[p, n], labels=True, end_poly=True)
    right = mos(cell, gap, y, "nfet", fingers * finger_w, 0.15, right_nets, gate, "vss",
                bus=bus, order=[n, p], labels=True, end_poly=True)
    box(cell, "met1", left.gate[2], left.gate[1], right.gate[0], left.gate[3])
    box(cell, "met1", left.body[2], left.body[1], right.body[0], left.body[3])

    # BUS TAPS
    # bands keep 0.4 um from the other node's met3, the rule beside a wide plate
    low, high = left.buses[p], left.buses[n]
    outer_left, outer_right = low[0], right.buses[n][2]
    bands = {
        "left_low": box(cell, "met3", outer_left, low[1], -gap + 0.1, low[3]),
        "left_up": box(cell, "met3", outer_left, high[1] + 0.1, -gap - 0.3, high[3]),
        "right_low": box(cell, "met3", gap + 0.3, low[1], outer_right, low[3]),
        "right_up": box(cell, "met3", gap - 0.1, high[1] + 0.1, outer_right, high[3]),
    }
    # Magic extracts a merged array of cuts as one node, so the cuts stand in separate
    # columns, one over every strip, and each strip reaches the met3 above it directly
    def columns(cut, device, rect, bottom, top):
        margin = CUTS[cut][2]
        size = CUTS[cut][0]
        for x, _ in device.strips:
            if rect[0] + margin <= x - size / 2 and x + size / 2 <= rect[2] - margin:
                cuts(cell, cut, x - size / 2, bottom + margin, x + size / 2, top - margin)

    for device, rect, name in ((left, low, "left_low"), (left, high, "left_up"),
                               (right, right.buses[n], "right_low"), (right, right.buses[p], "right_up")):
        band = bands[name]
        columns("via2", device, band, max(rect[1], band[1]), rect[3])

    # SHEETS
    sheet = y + 0.4
    box(cell, "met3", outer_left, sheet, -gap + 0.1, low[1])
    right_sheet = box(cell, "met3", gap + 0.3, sheet, outer_right, low[1])
    box(cell, "met4", gap + 0.3, sheet, outer_right, low[1])
    columns("via3", right, right_sheet, right_sheet[1], low[3])

    # CROSSING
    # p stays on met3 through the axis; n rises to a met4 bridge over it
    top = high[3] + cap
    box(cell, "met3", -gap + 0.1, low[1], gap - 0.1, top)
    box(cell, "met4", outer_left, high[1] + 0.1, -gap, top)
    box(cell, "met4", -gap, low[1], gap, top)
    box(cell, "met4", gap, low[1], outer_right, low[3])
    if cap:
        box(cell, "met3", outer_left, high[3] + 0.4, outer_right, top)
        box(cell, "met3", gap - 0.1, high[3], outer_right, top)
        box(cell, "met4", outer_left, high[3], outer_right, top)
    columns("via3", left, bands["left_up"], bands["left_up"][1], bands["left_up"][3])
    return left, right, bands


def plate_tap(cell, band, plate_edge):
    """met3 from a bottom plate's edge along a switch band, over the band's height."""
    return box(cell, "met3", plate_edge, band[1], band[0] if plate_edge < band[0] else band[2], band[3])


# HIERARCHY

def child(name):
    """A drawn cell of this layout, drawn on first use by its own script, for a parent to place."""
    cell = LAYOUT.cell(name)
    if cell is None:
        cell = LAYOUT.create_cell(name)
        importlib.import_module(name).draw(cell)
    return cell


def place(parent, name, x, y, mirror=False, rotation=0):
    """An instance of a drawn cell at (x, y) um, mirrored about the y axis first when asked."""
    trans = db.Trans(rotation // 90, mirror, nm(x), nm(y))
    if mirror:
        # db.Trans mirrors about the x axis; a turn of 180 degrees makes that a mirror about the y axis
        trans = db.Trans((rotation // 90 + 2) % 4, True, nm(x), nm(y))
    parent.insert(db.CellInstArray(child(name).cell_index(), trans))
    return trans


# OUTPUT

def write(name, draw, arguments):
    """Draws one cell and writes it as build/layout/NAME.gds, or into the folder given."""
    folder = arguments[0] if arguments else "build/layout"
    os.makedirs(folder, exist_ok=True)
    cell = LAYOUT.create_cell(name)
    draw(cell)
    path = os.path.join(folder, f"{name}.gds")
    LAYOUT.write(path)
    print(f"{name}: {path}")
