import sys

import hq_latch
from primitives import *

GAP = 1.5            # latch to coupler
CLOCK_PITCH = 1.2    # the two clock lines under the cell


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
    tracks = {name: snap(latch["q_p"][1] + offset) for name, offset in hq_latch.TRACKS.items()}

    # PLACEMENT
    # the master latch on the left and the slave mirrored on the right, the coupler between
    # them and low enough that the link tracks pass above its capacitors
    master_x = snap(coupler_box.left - GAP - latch_box.right)
    coupler_y = snap(tracks["d"] - 1.5 - coupler_box.top)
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

    # CLOCK
    # two met3 lines under the cell, each net on the upper line on its own capacitor's side,
    # so the master and the slave see their clocks through mirrored routes; the lines swap at
    # the axis, clk_p through met2 and clk_n on met3
    upper = snap(min(latch_box.bottom, coupler_y + coupler_box.bottom) - 1.0)
    lower = snap(upper - CLOCK_PITCH)
    heads = sorted(shapes("hq_coupler", "met2"))
    sources = {"clk_p": center(heads[0]), "clk_n": center(heads[-1])}
    for side, near, far in ((-1, "clk_p", "clk_n"), (1, "clk_n", "clk_p")):
        outer = at(side, *latch["clk_p"])
        inner = at(side, *latch["clk_n"])
        source = (sources[near][0], sources[near][1] + coupler_y)
        for point, level in ((outer, upper), (inner, lower), (source, upper)):
            wire(cell, "met2", [point, (point[0], level)], 0.3)
            via(cell, point[0], level, "met2", "met3")
        end = snap(side * 1.0)
        wire(cell, "met3", [(outer[0], upper), (end if near == "clk_p" else 0.0, upper)], 0.4)
        wire(cell, "met3", [(inner[0], lower), (0.0 if near == "clk_p" else end, lower)], 0.4)
    via(cell, -1.0, upper, "met2", "met3")
    via(cell, 1.0, lower, "met2", "met3")
    wire(cell, "met2", [(-1.0, upper), (-1.0, lower), (1.0, lower)], 0.3)
    wire(cell, "met3", [(0.0, lower), (0.0, upper)], 0.4)
    label(cell, "met3", -5.0, upper, "clk_p")
    label(cell, "met3", 5.0, upper, "clk_n")

    # SUPPLIES
    # vdd joins the load heads above the band, vss the latches' tap rows and the coupler's tap
    # on a met1 rail under the clock lines
    top = snap(latch_box.top + 1.0)
    vdd = latch["vdd"]
    heads = [rect for rect in shapes("hq_latch", "met1") if rect[1] < vdd[1] < rect[3] and rect[2] - rect[0] > 1.5]
    reach = max(rect[2] for rect in heads) - 1.0
    for side in (-1, 1):
        x, y = at(side, reach, vdd[1])
        wire(cell, "met1", [(x, y), (x, top)], 1.0)
    wire(cell, "met1", [at(-1, reach, top), at(1, reach, top)], 1.0)
    label(cell, "met1", 0.0, top, "vdd")
    rail = snap(lower - 1.2)
    # each latch's clock-row taps reach out past the row's end to a via, the tie used here
    tie = center(max((rect for rect in shapes("hq_latch", "via1") if rect[1] < 0), key=lambda rect: rect[0]))
    ground = snap(tie[0])
    for side in (-1, 1):
        x, y = at(side, ground, tie[1])
        wire(cell, "met1", [(x, y), (x, rail)], 0.5)
    tap = [rect for rect in shapes("hq_coupler", "met1") if rect[1] < -1.0][0]
    wire(cell, "met1", [(0.0, center(tap)[1] + coupler_y), (0.0, rail)], 0.5)
    wire(cell, "met1", [at(-1, ground, rail), at(1, ground, rail)], 0.5)
    label(cell, "met1", 0.0, rail, "vss")

    # INPUTS
    vclk = ports("hq_coupler")["vclk"]
    box(cell, "met1", vclk[0] - 0.2, vclk[1] + coupler_y - 0.15, vclk[0] + 0.2, vclk[1] + coupler_y + 0.15)
    label(cell, "met1", vclk[0], vclk[1] + coupler_y, "vclk")
    for net in ("tank_p", "tank_n"):
        x, y = ports("hq_coupler")[net]
        box(cell, "met3", x - 0.5, y + coupler_y - 0.1, x + 0.5, y + coupler_y + 0.1)
        label(cell, "met3", x, y + coupler_y, net)


if __name__ == "__main__":
    write("hq_divider", draw, sys.argv[1:])
