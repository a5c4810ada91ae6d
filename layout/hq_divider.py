import sys

import hq_latch
from primitives import *

GAP = 1.5            # between the latches
CLOCK_PITCH = 1.2    # clock lines and ground rail over the latches


def ports(name):
    """Label positions of a drawn child, by net."""
    cell = child(name)
    found = {}
    for number in LABELS.values():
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
    tracks = hq_latch.TRACKS

    # PLACEMENT
    # each clock's capacitor sits over the latch that it tracks
    master_x = snap(-latch_box.right - GAP / 2)
    lower = snap(latch_box.top + 1.0)
    upper = snap(lower + CLOCK_PITCH)
    rail = snap(upper + CLOCK_PITCH)
    coupler_y = snap(rail + 1.5 - coupler_box.bottom)
    place(cell, "hq_latch", master_x, 0.0)
    place(cell, "hq_latch", -master_x, 0.0, mirror=True)
    place(cell, "hq_coupler", 0.0, coupler_y)

    def at(side, x, y):
        """A point of the latch on one side, -1 for the master, in the cell's um."""
        return (master_x + x, y) if side < 0 else (-master_x - x, y)

    # LINKS
    # I runs from the master's q pads to the slave's d pads and Q back, crossed; a q pad and
    # a d pad sit at the same place in both latches, so all four tracks have one length
    links = [("i_p", "a", -1), ("q_p", "b", 1), ("i_n", "c", -1), ("q_n", "d", 1)]
    for net, track, driver in links:
        y = tracks[track]
        q_point = at(driver, hq_latch.Q_COLUMN, y)
        d_point = at(-driver, hq_latch.D_COLUMN, y)
        via(cell, *q_point, "met2", "met4")
        via(cell, *d_point, "met3", "met4")
        wire(cell, "met4", [q_point, d_point], 0.4)
        label(cell, "met4", 0.0, y, net)

    # SHIELDS
    vdd = latch["vdd"]
    bars = [rect for rect in shapes("hq_latch", "met4") if rect[1] < vdd[1] < rect[3]]
    reach = snap(min(rect[0] for rect in bars) + 0.2)
    ends = [at(side, reach, 0.0)[0] for side in (-1, 1)]
    for y in hq_latch.SHIELDS:
        wire(cell, "met4", [(ends[0], y), (ends[1], y)], 0.4)
    for x in ends:
        wire(cell, "met4", [(x, min(hq_latch.SHIELDS)), (x, vdd[1])], 0.4)
    label(cell, "met4", 0.0, hq_latch.SHIELDS[0], "vdd")

    # CLOCK
    # the outer ports rise onto the capacitor above them, the inner ones reach across to the
    # other capacitor's bias head on two lines that cross at the axis
    tops = sorted(rect for rect in shapes("hq_coupler", "met4") if rect[3] - rect[1] > 20.0)
    heads = sorted(shapes("hq_coupler", "met2"))
    for side in (-1, 1):
        top = tops[0] if side < 0 else tops[-1]
        x, y = at(side, *latch["clk_p"])
        rise = snap(y + 0.5)
        via(cell, x, rise, "met2", "met4")
        wire(cell, "met2", [(x, y), (x, rise)], 0.3)
        wire(cell, "met4", [(x, rise), (x, top[1] + coupler_y + 0.5)], 0.6)
    for side, net, level in ((-1, "clk_p", upper), (1, "clk_n", lower)):
        head = center(heads[0] if side < 0 else heads[-1])
        source = (head[0], head[1] + coupler_y)
        wire(cell, "met2", [source, (source[0], level)], 0.3)
        via(cell, source[0], level, "met2", "met3")
        x, y = at(-side, *latch["clk_n"])
        wire(cell, "met2", [(x, y), (x, level)], 0.3)
        via(cell, x, level, "met2", "met3")
        wire(cell, "met3", [(source[0], level), (x, level)], 0.4)
        label(cell, "met3", source[0], level, net)

    # GROUND
    spine = latch["vss"]
    for side in (-1, 1):
        x, y = at(side, *spine)
        via(cell, x, y, "met3", "met4")
        wire(cell, "met4", [(x, y), (x, rail)], 0.5)
    wire(cell, "met4", [at(-1, spine[0], rail), at(1, spine[0], rail)], 0.5)
    tap = [rect for rect in shapes("hq_coupler", "met1") if rect[1] < -1.0][0]
    tap_y = center(tap)[1] + coupler_y
    via(cell, 0.0, tap_y, "met1", "met4")
    wire(cell, "met4", [(0.0, rail), (0.0, tap_y)], 0.5)
    label(cell, "met4", 0.0, rail, "vss")

    # INPUTS
    coupler = ports("hq_coupler")
    vclk = coupler["vclk"]
    x, y = vclk[0], vclk[1] + coupler_y
    box(cell, "met1", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
    label(cell, "met1", x, y, "vclk")
    for net in ("tank_p", "tank_n"):
        x, y = coupler[net]
        box(cell, "met3", x - 0.5, y + coupler_y - 0.1, x + 0.5, y + coupler_y + 0.1)
        label(cell, "met3", x, y + coupler_y, net)


if __name__ == "__main__":
    write("hq_divider", draw, sys.argv[1:])
