import sys

from primitives import *


def draw(cell):
    # SWITCH
    # each half's upper bus is its own side's node, below that side's plate
    left, right, bands = switch_pair(cell, 0, 32, 12.0, "sn", "sp", "gate")

    # MIM PAIRS
    unit, length = 22.0, 24.8
    bottom = 17.5
    for side, x0, net, band in ((-1, -1.5 - unit, "tank_p", "left_up"), (1, 1.5, "tank_n", "right_up")):
        plate = box(cell, "met3", x0 - 0.2, bottom - 0.2, x0 + unit + 0.2, bottom + 2 * length + 1.2)
        first = mim(cell, x0, bottom, unit, length, plate=0, up=True)
        second = mim(cell, x0, bottom + length + 1.0, unit, length, plate=0, up=True)
        box(cell, "met4", first["top"][0], first["top"][3], first["top"][2], second["top"][1])
        box(cell, "met5", first["top"][0], first["top"][3], first["top"][2], second["top"][1])
        label(cell, "met5", x0 + unit / 2, bottom + length + 0.5, net)
        # plate reaches down to its own bus band
        edge = bands[band][2] if side < 0 else bands[band][0]
        box(cell, "met3", plate[0] if side < 0 else edge, bands[band][1], edge if side < 0 else plate[2], plate[1])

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


if __name__ == "__main__":
    write("hq_rangebank", draw, sys.argv[1:])
