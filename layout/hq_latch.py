import sys

from primitives import *


def draw(cell):
    clock = pair_row(cell, 0.0, 11.25, "vss", "clk_p", "clk_n", "st", "sh")
    track_y = snap(max(bus[3] for bus in clock.buses.values()) + 1.5)
    track = pair_row(cell, track_y, 5.0, "st", "d_p", "d_n", "q_n", "q_p")
    hold_y = snap(max(bus[3] for bus in track.buses.values()) + 1.5)
    hold = pair_row(cell, hold_y, 5.0, "sh", "q_p", "q_n", "q_n", "q_p")
    edge = clock.extent[0]

    # CLOCK INPUTS
    # both leave downwards on met2, the split gate from its strap and the inner one from its bar
    port_y = clock.body[1] - 1.0
    outer = gate_exit(cell, clock, "clk_p", edge - 0.6)
    wire(cell, "met2", [center(outer), (center(outer)[0], port_y)], 0.3)
    inner = bar_via(cell, 0.0, 0.0)
    wire(cell, "met2", [center(inner), (0.0, port_y)], 0.3)
    label(cell, "met2", center(outer)[0], port_y, "clk_p")
    label(cell, "met2", 0.0, port_y, "clk_n")

    # DATA INPUTS
    outer = gate_exit(cell, track, "d_p", edge - 0.6)
    wire(cell, "met2", [center(outer), (edge - 1.5, center(outer)[1])], 0.3)
    label(cell, "met2", edge - 1.5, center(outer)[1], "d_p")
    inner = bar_via(cell, 0.0, track_y)
    wire(cell, "met2", [center(inner), (-edge + 1.5, center(inner)[1])], 0.3)
    label(cell, "met2", -edge + 1.5, center(inner)[1], "d_n")

    # TAILS
    # each riser runs over a tail strip of the rows it crosses, between a q_p and a q_n strip
    for net, row, strip in (("st", track, 3), ("sh", hold, 7)):
        x = track.strips[strip][0]
        lower = center(clock.buses[net])
        upper = center(row.buses[net])
        via(cell, x, lower[1], "met2", "met3")
        via(cell, x, upper[1], "met2", "met3")
        wire(cell, "met3", [(x, lower[1]), (x, upper[1])], 0.3)
        label(cell, "met3", x, upper[1], net)

    # GROUND
    # one met3 spine joins the three tap rows and the clock sources, clear of the gate straps
    x = 2.15
    for rect in (clock.body, track.body, hold.body):
        via(cell, x, center(rect)[1], "met1", "met3")
    via(cell, x, center(clock.buses["vss"])[1], "met2", "met3")
    wire(cell, "met3", [(x, center(clock.body)[1]), (x, center(hold.body)[1])], 0.4)
    label(cell, "met3", x, center(clock.body)[1], "vss")

    # OUTPUTS
    # q_p rises on the left and q_n on the right, each from its track bus to its hold bus,
    # and the hold pair's gates cross over: the split q_p gate leaves left on its strap,
    # the inner q_n gate right on met2
    riser = edge - 1.0
    for side, net in ((-1, "q_p"), (1, "q_n")):
        x = side * -riser
        for row in (track, hold):
            bus = row.buses[net]
            box(cell, "met2", x, bus[1], bus[0] if side < 0 else bus[2], bus[3])
        wire(cell, "met2", [(x, center(track.buses[net])[1]), (x, center(hold.buses[net])[1])], 0.3)
    gate_exit(cell, hold, "q_p", riser)
    inner = bar_via(cell, 0.0, hold_y)
    wire(cell, "met2", [center(inner), (-riser, center(inner)[1])], 0.3)

    # LOADS
    # bodies beside the rows, lower heads on the output risers, upper heads on one vdd bar
    res_y = snap(center(hold.buses["q_n"])[1] - 3.0)
    heads = {}
    for side, net in ((-1, "q_p"), (1, "q_n")):
        near = side * (-riser + 0.6)
        x0 = near - 5.73 if side < 0 else near
        heads[net] = poly_res(cell, x0, res_y, 5.73, 7.12)
        # a short tab into the inner end of the head keeps the output light
        lower = heads[net][0]
        inner_edge = lower[2] if side < 0 else lower[0]
        middle = center(lower)[1]
        box(cell, "met2", side * -riser, middle - 0.5, inner_edge + side * 1.0, middle + 0.5)
        cuts(cell, "via1", inner_edge + side * 0.9, middle - 0.4, inner_edge + side * 0.1, middle + 0.4)
        label(cell, "met2", side * -riser, center(hold.buses[net])[1], net)
    top = center(heads["q_p"][1])[1]
    wire(cell, "met1", [(center(heads["q_p"][1])[0], top), (center(heads["q_n"][1])[0], top)], 1.0)
    label(cell, "met1", 0.0, top, "vdd")


if __name__ == "__main__":
    write("hq_latch", draw, sys.argv[1:])
