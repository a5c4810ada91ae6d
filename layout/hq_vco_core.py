import sys

from primitives import *


def draw(cell):
    # PAIR
    # xmp1's row below the rails and xmp2's mirrored above, each gated from both ends through its own
    # sheet, with the sources of both rows on the middle rail
    fingers, groups, finger_w = 40, 4, 3.0

    def row(target, drain, gate, order):
        return gated_row(target, groups, fingers, finger_w, alternate("cs", drain, fingers), gate, "cs", order,
                         0.6, 4.0, contact_rows=3)

    lower = row(cell, "tank_p", "tank_n", ["tank_p", "cs", "tank_n"])
    rails = lower["rails"]
    axis = snap((rails["tank_p"][1] + rails["tank_n"][3]) / 2)
    upper = mirrored(cell, axis, lambda scratch: row(scratch, "tank_n", "tank_p", ["tank_n", "cs", "tank_p"]))
    upper = {name: flip(upper[name], axis) for name in ("body", "sheet", "extent")}
    left, right = lower["extent"][0], lower["extent"][2]
    label(cell, "met4", 0.0, center(lower["sheet"])[1], "tank_n")
    label(cell, "met4", 0.0, center(upper["sheet"])[1], "tank_p")
    label(cell, "met3", 0.0, axis, "cs")

    # CROSS-COUPLING
    # Met4 straps join each gate sheet to the other row's drain rail. The tank_p straps are the
    # tank_n straps turned about the cell's centre, as the two devices are.
    count, width = 8, 2.0
    pitch = (right - left) / count
    for index in range(count):
        x = snap(left + (index + 0.25) * pitch)
        box(cell, "met4", x - width / 2, lower["sheet"][1], x + width / 2, rails["tank_n"][3])
        stitch(cell, x - width / 2, rails["tank_n"][1], x + width / 2, rails["tank_n"][3], "met3", "met4")
        box(cell, "met4", -x - width / 2, rails["tank_p"][1], -x + width / 2, upper["sheet"][3])
        stitch(cell, -x - width / 2, rails["tank_p"][1], -x + width / 2, rails["tank_p"][3], "met3", "met4")

    # PAIR BODY TO CS
    # The well sits on the common source. Both body bars and the cs rail meet in a met1 to met3
    # column past each end of the rows, which climbs on to the tail.
    body_low, body_high = lower["body"], upper["body"]
    ends = []
    for side in (-1, 1):
        edge = left - 0.5 if side < 0 else right + 0.5
        x0, x1 = sorted((edge, edge + side * 2.0))
        stack(cell, x0, body_low[1], x1, body_high[3], "met1", "met3")
        box(cell, "met1", min(x0, body_low[0]), body_low[1], max(x1, body_low[2]), body_low[3])
        box(cell, "met1", min(x0, body_high[0]), body_high[1], max(x1, body_high[2]), body_high[3])
        box(cell, "met3", min(x0, left), rails["cs"][1], max(x1, right), rails["cs"][3])
        ends.append((x0, x1))
    tap_low = lower["groups"][0].extent[1]
    tap_high = snap(2 * axis - tap_low)
    box(cell, "nwell", left, tap_low - 0.18, right, tap_high + 0.18)

    # TAIL
    # two mirrored halves of 60 fingers above the pair
    gap = 1.5
    tail_y = upper["sheet"][3] + 2.0
    tail_fingers = 60
    strips = tail_fingers + 3
    span = strips * SD + (strips - 1) * 0.25
    tail = []
    for x in (-gap / 2 - span, gap / 2):
        tail.append(mos(cell, x, tail_y, "pfet", tail_fingers * 10.0, 0.25, alternate("vdd", "cs", tail_fingers),
                        "pbias", "vdd", dummy=True, bus=1.5, order=["cs", "vdd"], well=False))
    left_tail, right_tail = tail
    tail_cs = box(cell, "met2", left_tail.buses["cs"][0], left_tail.buses["cs"][1], right_tail.buses["cs"][2],
                  left_tail.buses["cs"][3])
    vdd = box(cell, "met2", left_tail.buses["vdd"][0], left_tail.buses["vdd"][1], right_tail.buses["vdd"][2],
              left_tail.buses["vdd"][3])
    gate = box(cell, "met1", left_tail.gate[0], left_tail.gate[1], right_tail.gate[2], left_tail.gate[3])
    box(cell, "met1", left_tail.body[2], left_tail.body[1], right_tail.body[0], left_tail.body[3])
    end_tie(cell, left_tail.body, left_tail.extent[0] - 0.8, vdd)
    end_tie(cell, right_tail.body, right_tail.extent[2] + 0.8, vdd)
    box(cell, "nwell", left_tail.extent[0] - 0.2, left_tail.extent[1] - 0.18, right_tail.extent[2] + 0.2,
        left_tail.extent[3] + 0.18)
    label(cell, "met2", 0.0, center(vdd)[1], "vdd")
    label(cell, "met1", 0.0, center(gate)[1], "pbias")

    # TAIL TO CS
    # the end columns climb past the tank_p sheet to a met3 sheet over the tail, which lands on its cs bus
    sheet_bottom = upper["sheet"][3] + 0.5
    x0, x1 = ends[0][0], ends[1][1]
    for low, high in ends:
        box(cell, "met3", low, body_high[3], high, sheet_bottom)
    box(cell, "met3", x0, sheet_bottom, x1, tail_cs[3])
    cuts(cell, "via2", max(x0, tail_cs[0]) + 0.085, tail_cs[1] + 0.085, min(x1, tail_cs[2]) - 0.085,
         tail_cs[3] - 0.085)

    # SUBSTRATE
    tap_row(cell, ends[0][0], ends[1][1], tap_low - 2.0, "vss")


if __name__ == "__main__":
    write("hq_vco_core", draw, sys.argv[1:])
