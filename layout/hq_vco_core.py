import sys

from primitives import *


def draw(cell):
    # PAIR
    # A B | B A about x = 0, where A is xmp1 (drain tank_p, gate tank_n) and B is xmp2
    fingers, finger_w, gap = 16, 15.0, 1.5
    strips = fingers + 3
    span = strips * SD + (strips - 1) * 0.15
    places = [(-gap / 2 - 2 * span - gap, "tank_p", "tank_n"), (-gap / 2 - span, "tank_n", "tank_p"),
              (gap / 2, "tank_n", "tank_p"), (gap / 2 + span + gap, "tank_p", "tank_n")]
    pair = []
    for x, drain, gate in places:
        device = mos(cell, x, 0.0, "pfet", fingers * finger_w, 0.15, alternate("cs", drain, fingers),
                     gate, "cs", dummy=True, bus=1.5, order=["cs", "tank_p", "tank_n"], well=False)
        pair.append((drain, gate, device))
    first, last = pair[0][2], pair[-1][2]
    rails = {}
    for net in ("tank_p", "tank_n", "cs"):
        rail = first.buses[net]
        rails[net] = box(cell, "met2", rail[0], rail[1], last.buses[net][2], rail[3])
    for (_, _, device), (_, _, following) in zip(pair, pair[1:]):
        box(cell, "met1", device.body[2], device.body[1], following.body[0], device.body[3])
    box(cell, "nwell", first.extent[0] - 0.2, first.extent[1] - 0.18, last.extent[2] + 0.2, first.extent[3] + 0.18)

    # CROSS-COUPLING
    # Each gate bar is widened and stacked up to met3, and one met3 riser at the group's outer
    # edge lands on the opposite rail. Risers rather than sheets keep the tank off the
    # interleaved source straps below; the two inner groups share one riser on the axis.
    bars = []
    for drain, gate, device in pair:
        bars.append(stack(cell, device.gate[0], -0.70, device.gate[2], -0.05, "met1", "met3"))
    risers = [("tank_n", bars[0][0], bars[0][0] + 1.0), ("tank_p", bars[1][2] - 0.6, bars[2][0] + 0.6),
              ("tank_n", bars[3][2] - 1.0, bars[3][2])]
    # risers stop 0.1 short of their rail's top, 0.4 from the wide cs sheet above
    for gate, x0, x1 in risers:
        rail = rails[gate]
        box(cell, "met3", x0, -0.70, x1, rail[3] - 0.1)
        cuts(cell, "via2", x0 + 0.085, rail[1] + 0.085, x1 - 0.085, rail[3] - 0.185)
    label(cell, "met2", 0.0, center(rails["tank_p"])[1], "tank_p")
    label(cell, "met2", 0.0, center(rails["tank_n"])[1], "tank_n")
    label(cell, "met2", 0.0, center(rails["cs"])[1], "cs")

    # PAIR BODY TO CS
    # the pair's well sits on its common source, tied at both ends of the row
    end_tie(cell, first.body, first.extent[0] - 0.8, rails["cs"])
    end_tie(cell, last.body, last.extent[2] + 0.8, rails["cs"])

    # TAIL
    # two mirrored halves of 60 fingers above the pair
    tail_y = rails["tank_n"][3] + 1.7
    tail_fingers = 60
    strips = tail_fingers + 3
    span = strips * SD + (strips - 1) * 0.25
    tail = []
    for x in (-gap / 2 - span, gap / 2):
        tail.append(mos(cell, x, tail_y, "pfet", tail_fingers * 10.0, 0.25, alternate("vdd", "cs", tail_fingers),
                        "pbias", "vdd", dummy=True, bus=1.5, order=["cs", "vdd"], well=False))
    left, right = tail
    tail_cs = box(cell, "met2", left.buses["cs"][0], left.buses["cs"][1], right.buses["cs"][2], left.buses["cs"][3])
    vdd = box(cell, "met2", left.buses["vdd"][0], left.buses["vdd"][1], right.buses["vdd"][2], left.buses["vdd"][3])
    gate = box(cell, "met1", left.gate[0], left.gate[1], right.gate[2], left.gate[3])
    box(cell, "met1", left.body[2], left.body[1], right.body[0], left.body[3])
    end_tie(cell, left.body, left.extent[0] - 0.8, vdd)
    end_tie(cell, right.body, right.extent[2] + 0.8, vdd)
    box(cell, "nwell", left.extent[0] - 0.2, left.extent[1] - 0.18, right.extent[2] + 0.2, left.extent[3] + 0.18)
    label(cell, "met2", 0.0, center(vdd)[1], "vdd")
    label(cell, "met1", 0.0, center(gate)[1], "pbias")

    # TAIL TO CS
    # The cs rail, nearest the pair so that both drains' straps run beside cs straps for the same
    # length, leaves past both ends of the tank rails. Two met3 straps climb from there to a
    # sheet over the tail, which lands on the tail's cs bus.
    rail = rails["cs"]
    sheet_bottom = rails["tank_n"][3] + 0.5
    ends = []
    for side, edge in ((-1, first.extent[0] - 2.0), (1, last.extent[2] + 2.0)):
        x0, x1 = sorted((edge, edge + side * 2.0))
        box(cell, "met2", min(x0, rail[0]), rail[1], max(x1, rail[2]), rail[3])
        box(cell, "met3", x0, rail[1], x1, sheet_bottom)
        cuts(cell, "via2", x0 + 0.085, rail[1] + 0.085, x1 - 0.085, rail[3] - 0.085)
        ends.append((x0, x1))
    x0, x1 = ends[0][0], ends[1][1]
    box(cell, "met3", x0, sheet_bottom, x1, tail_cs[3])
    cuts(cell, "via2", max(x0, tail_cs[0]) + 0.085, tail_cs[1] + 0.085, min(x1, tail_cs[2]) - 0.085, tail_cs[3] - 0.085)

    # SUBSTRATE
    tap_row(cell, first.extent[0] - 1.2, last.extent[2] + 1.2, first.extent[1] - 2.0, "vss")


if __name__ == "__main__":
    write("hq_vco_core", draw, sys.argv[1:])
