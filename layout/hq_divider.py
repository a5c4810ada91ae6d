import sys

import hq_latch
from primitives import *

GAP = 1.5            # between the latches
CLOCK_PITCH = 1.2    # clock lines and ground rail under the latches


def ports(name):
    """Label positions of a drawn child, by net."""
    cell = child(name)
    found = {}
    for layer, number in LABELS.items():
        for shape in cell.shapes(LAYOUT.layer(*number)).each():
            if shape.is_text():
                found[shape.text.string] = (shape.text.x / 1000, shape.text.y / 1000)
    return found


def shapes(name, layer):
    """Rectangles of one drawing layer of a drawn child, in um."""
    cell = child(name)
    return [(s.box.left / 1000, s.box.bottom / 1000, s.box.right / 1000, s.box.top / 1000)
            for s in cell.shapes(LAYOUT.layer(*LAYERS[layer])).each() if s.is_box()]


def draw(cell):
    latch = ports("hq_latch")
    latch_box = child("hq_latch").dbbox()
    coupler_box = child("hq_coupler").dbbox()
    top_track = latch["q_p"][1]
    tracks = {name: snap(top_track + offset) for name, offset in hq_latch.TRACKS.items()}

    # PLACEMENT
    # the master latch on the left and the slave mirrored on the right, close about the axis
    # so that the links stay short, and the coupler under both with each clock's capacitor
    # under the latch that it tracks
    master_x = snap(-latch_box.right - GAP / 2)
    upper = snap(latch_box.bottom - 1.0)
    lower = snap(upper - CLOCK_PITCH)
    rail = snap(lower - CLOCK_PITCH)
    plate = snap(rail - 1.2)
    coupler_y = snap(plate - 0.2 - coupler_box.top)
    place(cell, "hq_latch", master_x, 0.0)
    place(cell, "hq_latch", -master_x, 0.0, mirror=True)
    place(cell, "hq_coupler", 0.0, coupler_y)

    def at(side, x, y):
        """A point of the latch on one side, -1 for the master, in the cell's um."""
        return (master_x + x, y) if side < 0 else (-master_x - x, y)

    # LINKS
    # each track lands on a q pad of one latch and a d pad of the other, so all four run
    # straight over the same length: i_p and i_n from the master's q to the slave's d,
    # q_p and q_n from the slave's q to the master's d, crossed
    q_x, d_x = latch["q_p"][0], latch["d_p"][0]
    links = [("i_p", "a", (-1, q_x), (1, d_x)), ("q_p", "b", (1, q_x), (-1, d_x)),
             ("i_n", "c", (-1, q_x), (1, d_x)), ("q_n", "d", (1, q_x), (-1, d_x))]
    for net, track, q_end, d_end in links:
        y = tracks[track]
        q_point = at(q_end[0], q_end[1], y)
        d_point = at(d_end[0], d_end[1], y)
        via(cell, *q_point, "met2", "met4")
        via(cell, *d_point, "met3", "met4")
        wire(cell, "met4", [q_point, d_point], 0.4)
        label(cell, "met4", 0.0, y, net)

    # SHIELDS AND VDD
    # three vdd shields on met4 span both latches and join at combs beyond the outer load
    # heads, where met1 risers take them down to each latch's vdd bar
    vdd = latch["vdd"]
    heads = [rect for rect in shapes("hq_latch", "met1") if rect[1] < vdd[1] < rect[3] and rect[2] - rect[0] > 1.5]
    reach = snap(max(rect[2] for rect in heads) - 1.0)
    levels = [snap(top_track + offset) for offset in hq_latch.SHIELDS]
    combs = [at(side, -reach, 0.0)[0] for side in (-1, 1)]
    for y in levels:
        wire(cell, "met4", [(combs[0], y), (combs[1], y)], 0.4)
    for x in combs:
        wire(cell, "met4", [(x, min(levels)), (x, max(levels))], 0.4)
        wire(cell, "met1", [(x, vdd[1]), (x, max(levels))], 1.0)
        via(cell, x, max(levels), "met1", "met4")
    label(cell, "met4", 0.0, max(levels), "vdd")

    # CLOCK
    # each latch's outer clock port, its own capacitor's clock, drops straight onto that top
    # plate; the inner ports take the other capacitor's clock on two met3 lines that cross
    # over at the axis, clk_p on the upper one and clk_n on the lower
    # the vias stand off the capacitors by the spacing that a MIM keeps from other met3
    rise = snap(plate + 1.6)
    tops = [rect for rect in shapes("hq_coupler", "met4") if rect[3] - rect[1] > 20.0]
    tops = sorted((rect[0], rect[1], rect[2], rect[3] + coupler_y) for rect in tops)
    for side in (-1, 1):
        top = tops[0] if side < 0 else tops[-1]
        x, y = at(side, *latch["clk_p"])
        wire(cell, "met2", [(x, y), (x, rise)], 0.3)
        via(cell, x, rise, "met2", "met4")
        wire(cell, "met4", [(x, rise), (x, top[3] - 0.5)], 0.6)
    for side, net, level in ((-1, "clk_p", upper), (1, "clk_n", lower)):
        top = tops[0] if side < 0 else tops[-1]
        start = snap(side * 3.0)
        via(cell, start, rise, "met2", "met4")
        wire(cell, "met4", [(start, rise), (start, top[3] - 0.5)], 0.6)
        wire(cell, "met2", [(start, rise), (start, level)], 0.3)
        via(cell, start, level, "met2", "met3")
        x, y = at(-side, *latch["clk_n"])
        wire(cell, "met2", [(x, y), (x, level)], 0.3)
        via(cell, x, level, "met2", "met3")
        wire(cell, "met3", [(start, level), (x, level)], 0.4)
        label(cell, "met3", start, level, net)

    # GROUND
    # the latches' clock-row taps reach out past the row's end to a via, tied here to a met1
    # rail, which met2 takes down between the capacitors to the coupler's tap
    tie = center(max((rect for rect in shapes("hq_latch", "via1") if rect[1] < 0), key=lambda rect: rect[0]))
    for side in (-1, 1):
        x, y = at(side, tie[0], tie[1])
        wire(cell, "met1", [(x, y), (x, rail)], 0.5)
    wire(cell, "met1", [at(-1, tie[0], rail), at(1, tie[0], rail)], 0.5)
    tap = [rect for rect in shapes("hq_coupler", "met1") if rect[1] < -1.0][0]
    tap_y = center(tap)[1] + coupler_y
    via(cell, 0.0, rail, "met1", "met2")
    via(cell, 0.0, tap_y, "met1", "met2")
    wire(cell, "met2", [(0.0, rail), (0.0, tap_y)], 0.5)
    label(cell, "met1", 0.0, rail, "vss")

    # INPUTS
    coupler = ports("hq_coupler")
    vclk = coupler["vclk"]
    box(cell, "met1", vclk[0] - 0.2, vclk[1] + coupler_y - 0.15, vclk[0] + 0.2, vclk[1] + coupler_y + 0.15)
    label(cell, "met1", vclk[0], vclk[1] + coupler_y, "vclk")
    for net in ("tank_p", "tank_n"):
        x, y = coupler[net]
        box(cell, "met3", x - 0.5, y + coupler_y - 0.1, x + 0.5, y + coupler_y + 0.1)
        label(cell, "met3", x, y + coupler_y, net)


if __name__ == "__main__":
    write("hq_divider", draw, sys.argv[1:])
