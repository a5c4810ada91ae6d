import sys

from primitives import *

# LINK BAND
# heights of the four link tracks from the top one, and the columns under them; the divider
# lands each track on a q pad of one latch and a d pad of the other, so with the second latch
# mirrored every track has the same length. The divider puts shields at +1.5, -1.5 and -7.5,
# so that every track has two neighbours and only i_n lies between Q tracks, one of each sign.
TRACKS = {"a": 0.0, "b": -3.0, "c": -4.5, "d": -6.0}
SHIELDS = (1.5, -1.5, -7.5)
Q_COLUMN = 0.0
D_COLUMN = -1.2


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


def band(hold):
    """Track heights of a latch whose hold row is drawn as given."""
    base = snap(max(bus[3] for bus in hold.buses.values()) + 7.0)
    return {name: snap(base + offset) for name, offset in TRACKS.items()}


def draw(cell):
    # fingers of 3.75 um on the clock and 2.5 um on the data keep every gate pole above 29 GHz
    clock = pair(cell, 0.0, 12, 3.75, "vss", "clk_p", "clk_n", "st", "sh")
    track_y = snap(max(bus[3] for bus in clock.buses.values()) + 1.5)
    track = pair(cell, track_y, 8, 2.5, "st", "d_p", "d_n", "q_n", "q_p")
    hold_y = snap(max(bus[3] for bus in track.buses.values()) + 1.5)
    hold = pair(cell, hold_y, 8, 2.5, "sh", "q_p", "q_n", "q_n", "q_p")
    edge = clock.extent[0]
    tracks = band(hold)

    # CLOCK INPUTS
    # both leave downwards on met2, the split gate from its strap and the inner one from its bar
    port_y = clock.body[1] - 1.0
    outer = gate_exit(cell, clock, "clk_p", edge - 0.6)
    wire(cell, "met2", [center(outer), (center(outer)[0], port_y)], 0.3)
    inner = bar_via(cell, 0.0, 0.0)
    wire(cell, "met2", [center(inner), (0.0, port_y)], 0.3)
    label(cell, "met2", center(outer)[0], port_y, "clk_p")
    label(cell, "met2", 0.0, port_y, "clk_n")

    # TAILS
    # each riser runs over a tail strip between a q_p and a q_n strip of the rows it crosses
    for net, row, strip in (("st", track, 5), ("sh", hold, len(track.strips) - 6)):
        x = track.strips[strip][0]
        lower = center(clock.buses[net])
        upper = center(row.buses[net])
        via(cell, x, lower[1], "met2", "met3")
        via(cell, x, upper[1], "met2", "met3")
        wire(cell, "met3", [(x, lower[1]), (x, upper[1])], 0.3)
        label(cell, "met3", x, upper[1], net)

    # GROUND
    # the spine passes outside the split gate straps of the data rows, and the clock row's
    # taps join its own source bus at the row's end, where its wider strap leaves room
    x = snap(track.extent[2] - 0.2)
    for rect in (track.body, hold.body):
        via(cell, x, center(rect)[1], "met1", "met3")
    via(cell, x, center(clock.buses["vss"])[1], "met2", "met3")
    wire(cell, "met3", [(x, center(clock.buses["vss"])[1]), (x, center(hold.body)[1])], 0.4)
    end = snap(clock.extent[2] + 0.4)
    box(cell, "met1", clock.body[2] - 0.1, clock.body[1], end + 0.25, clock.body[3])
    via(cell, end, center(clock.body)[1], "met1", "met2")
    wire(cell, "met2", [(end, center(clock.body)[1]), (end, center(clock.buses["vss"])[1]),
                        (clock.buses["vss"][2] - 0.1, center(clock.buses["vss"])[1])], 0.32)
    label(cell, "met3", x, center(hold.body)[1], "vss")

    # DATA INPUTS
    # d_p climbs the left side on met3 from its strap and d_n the right side from its bar,
    # so both reach the band over the same height
    column = snap(edge - 0.6)
    strap = track.gates["d_p"]
    low = center(strap)[1]
    box(cell, "met1", column - 0.16, strap[1], strap[0], strap[3])
    via(cell, column, low, "met1", "met3")
    inner = bar_via(cell, 0.0, track_y)
    low_n = center(inner)[1]
    wire(cell, "met2", [center(inner), (-column, low_n)], 0.3)
    via(cell, -column, low_n, "met2", "met3")
    middle = (tracks["b"] + tracks["c"]) / 2
    wire(cell, "met3", [(column, low), (column, tracks["a"]), (D_COLUMN, tracks["a"])], 0.3)
    wire(cell, "met3", [(column, tracks["d"]), (D_COLUMN, tracks["d"])], 0.3)
    wire(cell, "met3", [(-column, low_n), (-column, middle), (D_COLUMN, middle)], 0.3)
    box(cell, "met3", D_COLUMN - 0.245, tracks["c"] - 0.245, D_COLUMN + 0.245, tracks["b"] + 0.245)
    for name in ("a", "d"):
        box(cell, "met3", D_COLUMN - 0.245, tracks[name] - 0.245, D_COLUMN + 0.245, tracks[name] + 0.245)
    label(cell, "met3", D_COLUMN, tracks["a"], "d_p")
    label(cell, "met3", D_COLUMN, tracks["b"], "d_n")

    # OUTPUTS
    # q_p rises on the left and q_n on the right, each from its track bus past its hold bus
    # to the band, and the hold pair's gates cross over: the split q_p gate leaves left on its
    # strap, the inner q_n gate right on met2. Both risers reach the top track, so that the
    # two outputs carry the same met2.
    riser = edge - 1.0
    for side, net in ((-1, "q_p"), (1, "q_n")):
        x = side * -riser
        for row in (track, hold):
            bus = row.buses[net]
            box(cell, "met2", x, bus[1], bus[0] if side < 0 else bus[2], bus[3])
        wire(cell, "met2", [(x, center(track.buses[net])[1]), (x, tracks["a"])], 0.3)
    gate_exit(cell, hold, "q_p", riser)
    inner = bar_via(cell, 0.0, hold_y)
    wire(cell, "met2", [center(inner), (-riser, center(inner)[1])], 0.3)
    wire(cell, "met2", [(riser, tracks["a"]), (Q_COLUMN, tracks["a"]), (Q_COLUMN, tracks["b"])], 0.3)
    wire(cell, "met2", [(-riser, tracks["c"]), (Q_COLUMN, tracks["c"]), (Q_COLUMN, tracks["d"])], 0.3)
    label(cell, "met2", Q_COLUMN, tracks["a"], "q_p")
    label(cell, "met2", Q_COLUMN, tracks["c"], "q_n")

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
    top = center(heads["q_p"][1])[1]
    wire(cell, "met1", [(center(heads["q_p"][1])[0], top), (center(heads["q_n"][1])[0], top)], 1.0)
    label(cell, "met1", 0.0, top, "vdd")


if __name__ == "__main__":
    write("hq_latch", draw, sys.argv[1:])
