import sys

from primitives import *


def draw(cell):
    # HALVES
    # xvp's row below the vctrl rail and xvn's mirrored above it, so that each strip's straps meet
    # the other half's at the same place on the rail
    fingers, groups, finger_w = 38, 10, 2.0

    def row(target, gate):
        return gated_row(target, groups, fingers, finger_w, ["vctrl"] * (fingers + 1), gate, "vdd", ["vctrl"],
                         0.6, 8.0)

    lower = row(cell, "tank_p")
    rail = lower["rails"]["vctrl"]
    axis = snap((rail[1] + rail[3]) / 2)
    upper = mirrored(cell, axis, lambda scratch: row(scratch, "tank_n"))
    body = flip(upper["body"], axis)
    label(cell, "met3", 0.0, axis, "vctrl")
    label(cell, "met4", 0.0, center(lower["sheet"])[1], "tank_p")
    label(cell, "met4", 0.0, center(flip(upper["sheet"], axis))[1], "tank_n")

    # BODY
    # the two body bars meet in met1 past both ends of the rows
    extent = lower["extent"]
    for side in (-1, 1):
        edge = extent[0] - 0.3 if side < 0 else extent[2] + 0.3
        x0, x1 = sorted((edge, edge + side * 1.0))
        box(cell, "met1", x0, lower["body"][1], x1, body[3])
        box(cell, "met1", min(x0, lower["body"][0]), lower["body"][1], max(x1, lower["body"][2]), lower["body"][3])
        box(cell, "met1", min(x0, body[0]), body[1], max(x1, body[2]), body[3])
    label(cell, "met1", 0.0, center(lower["body"])[1], "vdd")

    # WELL
    top = flip(upper["extent"], axis)[3]
    box(cell, "nwell", extent[0] - 1.6, extent[1] - 0.3, extent[2] + 1.6, top + 0.3)


if __name__ == "__main__":
    write("hq_varactor", draw, sys.argv[1:])
