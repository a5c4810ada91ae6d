import sys

from primitives import *


UNIT = 8.4           # bank MIM unit, 0.15 pF
SLICE = 34.5         # bank bit pitch
EDGE = 50.0          # tank trunks; supply trunks 2 um further out
CAP = 1.5            # switch node strips above the buses, clear of the next bit's drivers


def capbank_bit(cell, bit, base):
    p, n, gate, back, code = f"s{bit}p", f"s{bit}n", f"g{bit}", f"cb{bit}", f"code{bit}"
    y = base + 9.5
    units = 2 ** bit

    # SWITCH
    left, right, bands = switch_pair(cell, y, 2 * units, 12.0, p, n, gate, cap=CAP)

    # MIM UNITS
    rows = 1 if units == 1 else 2
    columns = units // rows
    inner = max(right.extent[2] + 1.5, 8.5)
    bottom = y - 1.5
    height = rows * UNIT + (rows - 1) * 1.0
    width = columns * UNIT + (columns - 1) * 1.0
    plates = {}
    for side, net, band, device in ((-1, p, "left_low", left), (1, n, "right_low", right)):
        near, far = side * inner, side * (inner + width)
        plate = box(cell, "met3", near - side * 0.2, bottom - 0.2, far + side * 0.2,
                    max(bottom + height + 0.2, device.buses[net][3]))
        plates[side] = plate
        for column in range(columns):
            for row in range(rows):
                x0 = near + side * column * (UNIT + 1.0)
                x0 = x0 if side > 0 else x0 - UNIT
                mim(cell, x0, bottom + row * (UNIT + 1.0), UNIT, UNIT, plate=0, up=True)
        plate_tap(cell, bands[band], near - side * 0.2)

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
    box(cell, "met1", right.gate[0], right.gate[1], max(right.gate[2], riser + 0.245), right.gate[3])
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
    return {"bottom": level - 1.0, "top": max(plates[-1][3], left.buses[n][3] + CAP), "vdd": vdd_y, "vss": vss_y,
            "plate_bottom": bottom - 0.2}


def draw(cell):
    bits = [capbank_bit(cell, bit, bit * SLICE) for bit in range(4)]

    # TRIM
    # crossed pair on the axis: each unit's top plate rises to its own side's sheet, and its
    # bottom plate runs under the other side's sheet and rises to it there
    size = 3.3
    bottom = bits[-1]["top"] + 4.0
    for side, row in ((-1, bottom), (1, bottom + size + 1.7)):
        x0 = -1.5 - size if side < 0 else 1.5
        unit = mim(cell, x0, row, size, size, plate=0.2)
        # the unit is too small for its own via4, so its top plate reaches out to them
        outer = unit["top"][0] if side < 0 else unit["top"][2]
        box(cell, "met4", outer, unit["top"][1], side * 5.2, unit["top"][3])
        low, high = (unit["top"][1], row + 4.5) if side < 0 else (row - 1.2, unit["top"][3])
        stack(cell, side * 5.2, low, side * 10.8, high, "met4", "met5")
        far = -side * 10.0
        box(cell, "met3", x0 + size / 2, row - 0.2, far, row + size + 0.2)
        island = (-side * 2.0, row, far, row + size)
        stack(cell, *island, "met3", "met5")
    top = bottom + 2 * size + 1.7 + 0.5

    # TANK SHEETS
    # met5 over every unit of a side, with the stacked trunk at its outer edge, fed at the middle.
    # The trunk's met4 stops short of the supply tracks that cross under it.
    low = bits[0]["plate_bottom"] - 0.3
    middle = (low + top) / 2
    crossings = sorted([bit["vdd"] for bit in bits] + [bit["vss"] for bit in bits])
    for side, tank in ((-1, "tank_p"), (1, "tank_n")):
        box(cell, "met5", side * 8.3, low, side * (EDGE + 1.0), top)
        box(cell, "met5", side * 0.8, bottom - 0.5, side * (EDGE + 1.0), top)
        box(cell, "met3", side * (EDGE - 1.0), low, side * (EDGE + 1.0), top)
        start = low
        for track in crossings + [top + 1.2]:
            end = min(track - 1.2, top)
            if end - start > 2.0:
                stack(cell, side * (EDGE - 1.0), start, side * (EDGE + 1.0), end, "met3", "met5")
            start = track + 1.2
        label(cell, "met5", side * EDGE, middle, tank)

    # SUPPLY TRUNKS
    supply = [bit["vdd"] for bit in bits] + [bit["vss"] for bit in bits]
    wire(cell, "met4", [(-EDGE - 2.0, min(supply)), (-EDGE - 2.0, max(supply))], 1.0)
    wire(cell, "met4", [(EDGE + 2.0, min(supply)), (EDGE + 2.0, max(supply))], 1.0)
    label(cell, "met4", -EDGE - 2.0, bits[0]["vdd"], "vdd")
    label(cell, "met4", EDGE + 2.0, bits[0]["vss"], "vss")


if __name__ == "__main__":
    write("hq_capbank", draw, sys.argv[1:])
