import sys

from primitives import *

# LINK BAND
# The divider lands each link track on a q pad of one latch and a d pad of the mirrored
# other. Its vdd shields give every track two neighbours, and put i_p alone between two
# signal tracks, which are q_p and q_n, so that neither pair couples into the other.
TRACKS = {"c": -2.0, "b": -5.0, "a": -6.5, "d": -8.0}
SHIELDS = (-0.5, -3.5, -9.5)
D_COLUMN = 0.0
Q_COLUMN = 1.2


def pair(cell, y, fingers, finger_w, tail, outer, inner, outer_drain, inner_drain, l=0.15):
    """Two nFETs of fingers fingers each on a shared tail, the outer one split in two runs at the ends.

    fingers is a multiple of four, so that every run starts and ends on a tail strip and
    both devices have their centroid on x = 0."""
    gates = [outer] * (fingers // 2) + [inner] * fingers + [outer] * (fingers // 2)
    nets = [tail]
    for index, gate in enumerate(gates):
        drain = outer_drain if gate == outer else inner_drain
        nets.append(drain if index % 2 == 0 else tail)
    span = (len(nets) + 2) * SD + (len(gates) + 2) * l
    return mos(cell, -span / 2, y, "nfet", 2 * fingers * finger_w, l, nets, None, "vss", dummy=True,
               bus=0.32, order=[tail, outer_drain, inner_drain], gates=gates)


def pad(cell, layer, x, y):
    """Landing for a via stack that the divider draws onto the pad."""
    return box(cell, layer, x - 0.245, y - 0.245, x + 0.245, y + 0.245)


def draw(cell):
    # fingers of 2.75 um on the data and 3.75 um on the clock keep every gate pole above 29 GHz
    track = pair(cell, 0.0, 8, 2.75, "st", "d_p", "d_n", "q_n", "q_p")
    hold_y = snap(max(bus[3] for bus in track.buses.values()) + 1.5)
    hold = pair(cell, hold_y, 8, 2.75, "sh", "q_p", "q_n", "q_n", "q_p")
    clock_y = snap(max(bus[3] for bus in hold.buses.values()) + 1.5)
    clock = pair(cell, clock_y, 12, 3.75, "vss", "clk_p", "clk_n", "st", "sh")
    edge = clock.extent[0]
    riser = snap(edge - 1.0)
    top = snap(max(bus[3] for bus in clock.buses.values()) + 1.0)
    tracks = TRACKS

    # CLOCK INPUTS
    outer = gate_exit(cell, clock, "clk_p", riser)
    wire(cell, "met2", [center(outer), (riser, top)], 0.3)
    inner = bar_via(cell, 0.0, clock_y)
    wire(cell, "met2", [center(inner), (-riser, center(inner)[1]), (-riser, top)], 0.3)
    label(cell, "met2", riser, top, "clk_p")
    label(cell, "met2", -riser, top, "clk_n")

    # TAILS
    # each riser runs over a tail strip between a q_p and a q_n strip of the rows it crosses
    for net, row, strip in (("st", track, 5), ("sh", hold, len(track.strips) - 6)):
        x = track.strips[strip][0]
        lower = center(row.buses[net])
        upper = center(clock.buses[net])
        via(cell, x, lower[1], "met2", "met3")
        via(cell, x, upper[1], "met2", "met3")
        wire(cell, "met3", [(x, lower[1]), (x, upper[1])], 0.3)
        label(cell, "met3", x, lower[1], net)

    # GROUND
    # the spine stands clear of the data rows' split gate straps, and the clock row's taps
    # reach past the row's end for their via, since its strap spans the whole row
    x = snap(track.extent[2] - 0.2)
    for rect in (track.body, hold.body):
        via(cell, x, center(rect)[1], "met1", "met3")
    via(cell, x, center(clock.buses["vss"])[1], "met2", "met3")
    wire(cell, "met3", [(x, center(track.body)[1]), (x, top)], 0.4)
    end = snap(clock.extent[2] + 0.15)
    box(cell, "met1", clock.body[2] - 0.1, clock.body[1], end + 0.245, clock.body[3])
    via(cell, end, center(clock.body)[1], "met1", "met3")
    wire(cell, "met3", [(x, center(clock.body)[1]), (end, center(clock.body)[1])], 0.4)
    label(cell, "met3", x, top, "vss")

    # DATA INPUTS
    # d_p leaves on the left and d_n on the right, so that both carry about the same metal
    column = snap(track.extent[2] + 0.65)
    strap = track.gates["d_p"]
    low = center(strap)[1]
    box(cell, "met1", -column - 0.245, strap[1], strap[0], strap[3])
    via(cell, -column, low, "met1", "met3")
    wire(cell, "met3", [(-column, low), (-column, tracks["a"]), (D_COLUMN, tracks["a"]),
                        (D_COLUMN, tracks["d"])], 0.3)
    inner = bar_via(cell, 0.0, 0.0)
    low = center(inner)[1]
    wire(cell, "met2", [(0.0, low), (column, low)], 0.3)
    via(cell, column, low, "met2", "met3")
    middle = (tracks["c"] + tracks["b"]) / 2
    wire(cell, "met3", [(column, low), (column, middle), (D_COLUMN, middle)], 0.3)
    box(cell, "met3", D_COLUMN - 0.245, tracks["b"] - 0.245, D_COLUMN + 0.245, tracks["c"] + 0.245)
    for name in ("a", "d"):
        pad(cell, "met3", D_COLUMN, tracks[name])
    label(cell, "met3", D_COLUMN, tracks["a"], "d_p")
    label(cell, "met3", D_COLUMN, tracks["c"], "d_n")

    # OUTPUTS
    # q_p rises on the left and q_n on the right, and the hold pair's gates cross over:
    # the split q_p gate leaves left on its strap, the inner q_n gate right on met2
    for side, net in ((-1, "q_p"), (1, "q_n")):
        x = side * -riser
        for row in (track, hold):
            bus = row.buses[net]
            box(cell, "met2", x, bus[1], bus[0] if side < 0 else bus[2], bus[3])
        wire(cell, "met2", [(x, tracks["d"]), (x, center(hold.buses[net])[1])], 0.3)
    gate_exit(cell, hold, "q_p", riser)
    inner = bar_via(cell, 0.0, hold_y)
    wire(cell, "met2", [center(inner), (-riser, center(inner)[1])], 0.3)
    wire(cell, "met2", [(riser, tracks["b"]), (Q_COLUMN, tracks["b"]), (Q_COLUMN, tracks["a"])], 0.3)
    for name in ("c", "d"):
        wire(cell, "met2", [(-riser, tracks[name]), (Q_COLUMN, tracks[name])], 0.3)
    for name in TRACKS:
        pad(cell, "met2", Q_COLUMN, tracks[name])
    label(cell, "met2", Q_COLUMN, tracks["b"], "q_p")
    label(cell, "met2", Q_COLUMN, tracks["c"], "q_n")

    # LOADS
    # the vdd bar is on met4 to pass over the tail risers and the spine
    res_y = snap(center(track.buses["q_n"])[1] + 1.08)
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
    level = center(heads["q_p"][1])[1]
    for net in heads:
        via(cell, center(heads[net][1])[0], level, "met1", "met4")
    bar = (heads["q_p"][1][0], heads["q_n"][1][2])
    box(cell, "met4", bar[0], level - 0.5, bar[1], level + 0.5)
    label(cell, "met4", 0.0, level, "vdd")


if __name__ == "__main__":
    write("hq_latch", draw, sys.argv[1:])
