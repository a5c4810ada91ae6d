import sys

import hq_latch
from primitives import *


def draw(cell):
    # TAIL
    fingers = 8
    span = (fingers + 3) * SD + (fingers + 2) * 0.5
    tail = mos(cell, -span / 2, 0.0, "nfet", 64, 0.5, alternate("vss", "tail", fingers), "nbias", "vss",
               dummy=True, bus=0.32, order=["tail", "vss"])
    pair_y = snap(max(bus[3] for bus in tail.buses.values()) + 1.5)
    # fingers of 3 um keep every input gate pole above 29 GHz
    pair = hq_latch.pair(cell, pair_y, 8, 3.0, "tail", "in_p", "in_n", "out_n", "out_p", l=0.3)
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
    # since the thin buses leave those pads closer than the spacing rules allow. It stands
    # outside the pair's split gate strap, so the tail's taps and bus reach out to it.
    x = -edge - 0.3
    box(cell, "met1", tail.body[2] - 0.1, tail.body[1], x + 0.245, tail.body[3])
    bus = tail.buses["vss"]
    box(cell, "met2", bus[2] - 0.1, bus[1], x, bus[3])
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


if __name__ == "__main__":
    write("hq_buffer", draw, sys.argv[1:])
