import sys

from primitives import *


def draw(cell):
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


if __name__ == "__main__":
    write("hq_coupler", draw, sys.argv[1:])
