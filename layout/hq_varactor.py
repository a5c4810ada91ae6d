import sys

from primitives import *


def draw(cell):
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


if __name__ == "__main__":
    write("hq_varactor", draw, sys.argv[1:])
