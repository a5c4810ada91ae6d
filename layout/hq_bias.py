import sys

from primitives import *


# every device in one row, the pFETs gathered at the end under one well, and the enb inverter and
# its loads on either side of that boundary so that the weakly driven enb stays short:
# name, kind, w, l, strip nets from left to right, gate, body
BIAS_ROW = [
    ("xmrgn", "nfet", 1, 0.15, ["vss", "rngb"], "range", "vss"),
    ("xmr0n2", "nfet", 1, 0.15, ["vss", "x1"], "en", "vss"),
    ("xmr0n1", "nfet", 1, 0.15, ["x1", "r0on"], "rngb", "vss"),
    ("xmr0in", "nfet", 1, 0.15, ["vss", "r0en"], "r0on", "vss"),
    ("xmsw", "nfet", 20, 0.15, alternate("vss", "sdio", 4), "en", "vss"),
    ("xmdio", "nfet", 10, 1.0, alternate("sdio", "ibias", 2), "ibias", "vss"),
    ("xmpgn", "nfet", 40, 0.15, alternate("nbias", "ibias", 4), "en", "vss"),
    ("xmta", "nfet", 12.8, 1.0, alternate("vss", "pref", 2), "nbias", "vss"),
    ("xmtb", "nfet", 4.0, 1.0, ["vss", "prb"], "nbias", "vss"),
    ("xmtbs", "nfet", 6, 0.15, alternate("prb", "pref", 2), "r0en", "vss"),
    ("xmc0", "nfet", 0.56, 1.0, ["vss", "pc0"], "nbias", "vss"),
    ("xmc0s", "nfet", 1, 0.15, ["pc0", "pref"], "code0", "vss"),
    ("xmc1", "nfet", 1.12, 1.0, ["vss", "pc1"], "nbias", "vss"),
    ("xmc1s", "nfet", 1, 0.15, ["pc1", "pref"], "code1", "vss"),
    ("xmc2", "nfet", 2.24, 1.0, ["vss", "pc2"], "nbias", "vss"),
    ("xmc2s", "nfet", 2, 0.15, ["pc2", "pref"], "code2", "vss"),
    ("xmc3", "nfet", 4.48, 1.0, ["vss", "pc3"], "nbias", "vss"),
    ("xmc3s", "nfet", 4, 0.15, ["pc3", "pref"], "code3", "vss"),
    ("xmrn", "nfet", 12.8, 1.0, alternate("vss", "pr", 2), "nbias", "vss"),
    ("xrf", "res", 0.35, 1.0, ["pref", "pbias"], None, "vss"),
    ("xmrep", "nfet", 216, 0.15, alternate("vss", "vclk", 16), "vclk", "vss"),
    ("xmvoff", "nfet", 1, 0.15, ["vss", "vclk"], "enb", "vss"),
    ("xmoff", "nfet", 4, 0.15, ["vss", "nbias"], "enb", "vss"),
    ("xmenn", "nfet", 2, 0.15, ["vss", "enb"], "en", "vss"),
    ("xmenp", "pfet", 4, 0.15, ["vdd", "enb"], "en", "vdd"),
    ("xmpgp", "pfet", 40, 0.15, alternate("nbias", "ibias", 4), "enb", "vdd"),
    ("xmrgp", "pfet", 2, 0.15, ["vdd", "rngb"], "range", "vdd"),
    ("xmr0p1", "pfet", 1, 0.15, ["vdd", "r0on"], "rngb", "vdd"),
    ("xmr0p2", "pfet", 1, 0.15, ["vdd", "r0on"], "en", "vdd"),
    ("xmr0ip", "pfet", 2, 0.15, ["vdd", "r0en"], "r0on", "vdd"),
    ("xmpoff", "pfet", 1, 0.15, ["vdd", "pref"], "en", "vdd"),
    ("xmpref", "pfet", 40, 0.25, alternate("vdd", "pref", 4), "pref", "vdd"),
    ("xmpoff2", "pfet", 4, 0.15, ["vdd", "pbias"], "en", "vdd"),
    ("xmproff", "pfet", 1, 0.15, ["vdd", "pr"], "en", "vdd"),
    ("xmrp", "pfet", 16, 0.25, alternate("vdd", "pr", 2), "pr", "vdd"),
    ("xmrm", "pfet", 48, 0.25, alternate("vdd", "vclk", 4), "pr", "vdd"),
]

# horizontal met4 tracks above the row, lowest first; pbias and vdd run on into the filter MIM
# en and enb are the only nets that switch, so each runs between quiet tracks and away from the bias lines,
# and the weakly driven enb runs low to keep its risers short
BIAS_TRACKS = ["pbias", "vdd", "enb", "vss", "pref", "prb", "pc0", "pc1", "pc2", "pc3", "nbias", "ibias", "sdio", "pr",
               "vclk", "x1", "r0on", "r0en", "range", "rngb", "code0", "code1", "code2", "en", "code3"]
BIAS_PORTS = ["vdd", "vss", "en", "range", "code0", "code1", "code2", "code3", "ibias", "pbias", "nbias", "vclk",
              "pref"]
RISER = 0.8          # riser pitch in the slot to the right of each device


def draw(cell):
    # ROW
    # Each device's buses, gate bar and body bar run right into a slot beside it, where one
    # met3 riser a net climbs to that net's met4 track above the row.
    risers = {}
    pfets = []
    x = 0.0
    for name, kind, w, l, nets, gate, body in BIAS_ROW:
        if kind == "res":
            heads = poly_res(cell, x + RES_HEAD, 2.0, w, l, horizontal=True)
            for head, net in zip(heads, nets):
                point = center(head)
                via(cell, point[0], point[1], "met1", "met3")
                risers.setdefault(net, []).append(point)
            x += l + 2 * RES_HEAD + 3.0
            continue
        device = mos(cell, x, 0.0, kind, w, l, nets, gate, body, well=False)
        if kind == "pfet":
            pfets.append(device.extent)
        terminals = [(gate, device.gate, "met1")]
        terminals += [(net, rect, "met2") for net, rect in device.buses.items()]
        terminals.append((body, device.body, "met1"))
        slot = device.extent[2] + 0.6
        column = {}
        for net, rect, metal in terminals:
            if net not in column:
                column[net] = slot + RISER * len(column)
            riser_x = column[net]
            box(cell, metal, rect[2] - 0.1, rect[1], riser_x + 0.25, rect[3])
            via(cell, riser_x, center(rect)[1], metal, "met3")
            risers.setdefault(net, []).append((riser_x, center(rect)[1]))
        x = slot + RISER * len(column) + 1.2
    row_end = x

    # PFET WELL
    # the pFETs close the row, all with their bodies on vdd, so they share one well
    box(cell, "nwell", pfets[0][0] - 0.6, pfets[0][1] - 0.18, row_end - 0.6, max(e[3] for e in pfets) + 0.18)

    # TRACKS
    floor = max(y for points in risers.values() for _, y in points) + 1.5
    track_y = {net: floor + 0.5 + i for i, net in enumerate(BIAS_TRACKS)}
    for net, points in risers.items():
        level = track_y[net]
        for riser_x in sorted({px for px, _ in points}):
            low = min(py for px, py in points if px == riser_x)
            wire(cell, "met3", [(riser_x, low), (riser_x, level)], 0.4)
            via(cell, riser_x, level, "met3", "met4")
        xs = [px for px, _ in points]
        wire(cell, "met4", [(min(xs), level), (max(xs), level)], 0.6)
        if net in BIAS_PORTS:
            label(cell, "met4", min(xs), level, net)

    # PBIAS FILTER MIM
    # top plate on pbias, whose track runs into it; bottom plate on vdd through a short met3 stub
    mim_x = row_end + 2.0
    plate = mim(cell, mim_x, floor, 7.0, 7.0)
    pbias_end = max(px for px, _ in risers["pbias"])
    wire(cell, "met4", [(pbias_end, track_y["pbias"]), (mim_x + 1.0, track_y["pbias"])], 0.6)
    vdd_end = max(px for px, _ in risers["vdd"])
    stub = mim_x - 1.2
    wire(cell, "met4", [(vdd_end, track_y["vdd"]), (stub, track_y["vdd"])], 0.6)
    via(cell, stub, track_y["vdd"], "met3", "met4")
    wire(cell, "met3", [(stub, track_y["vdd"]), (mim_x, track_y["vdd"])], 0.6)


if __name__ == "__main__":
    write("hq_bias", draw, sys.argv[1:])
