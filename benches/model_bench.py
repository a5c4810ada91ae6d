import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hunter_quad import measure, model, table

RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
CORNER = os.environ["SIGNOFF_CORNER"]
TEMPERATURE_C = float(os.environ["SIGNOFF_TEMP"])

DRIVE_OHM = 10
# Drive per side. The pair's capacitance bends with the amplitude, with its least value
# near 0.45 V at tt, so four points span every corner's operating amplitude.
CORE_AMPLITUDES_V = (0.28, 0.36, 0.44, 0.52)
CORE_CODES = (0, 15)
CORE_RUN = (8, 3, 100)  # periods run, periods fitted, steps a period
DIVIDER_AMPLITUDE_V = 0.45
DIVIDER_RUN = (16, 4, 200)
BANK_CODES = (0, 1, 2, 4, 8)
VARACTOR_VCTRL_V = [round(0.3 + 0.1 * k, 2) for k in range(13)]
RAMP_V = 0.9  # each tank node ramps from -0.9 to 0.9 V, the other the opposite way
RAMP_S = 18e-9
TANK_GRID_V = np.round(np.linspace(-0.88, 0.88, 89), 4)
CHECK_CODE = 8
CHECK_VCTRL_V = 0.9
SETTLED_S = 5e-9

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""

SUPPLY_AND_CODE = """* SUPPLY AND CONTROLS
vsup vdd 0 {vdd}
vrange range_src 0 {vdd*range}
rrange range_src range 1k
vcode0 code0_src 0 {vdd*(code-2*floor(code/2))}
vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_src 0 {vdd*floor(code/8)}
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k
"""

CONTROLS = SUPPLY_AND_CODE + """ven en_src 0 {vdd}
ren en_src en 1k

* REFERENCE CURRENT
.include {reference}
xref vdd 0 ibias bench_reference
xbias vdd 0 en range code0 code1 code2 code3 ibias pbias nbias vclk hq_bias
"""

DRIVE = """* DIFFERENTIAL DRIVE
vdp drive_p 0 dc 0 sin(0 {{amp}} {{freq}})
vdn drive_n 0 dc 0 sin(0 {{-amp}} {{freq}})
rdp drive_p tank_p {ohm}
rdn drive_n tank_n {ohm}
"""


class SimulationError(Exception):
    pass


def cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# NGSPICE

def cells():
    text = NETLIST.read_text()
    return set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))


def deck_head(title, parents=()):
    lines = [f"hq model: {title}", f".include {HEADER}", f".include {NETLIST}"]
    lines += [f".include {ROOT / 'spice' / parent}.spice" for parent in parents]
    return "\n".join(lines) + "\n"


def controls():
    return CONTROLS.replace("{reference}", str(ROOT / "benches" / "reference.spice"))


def tank_rig():
    """The tank with its divider load as the stress and tuning benches build it, with the
    leaves taken from the netlist under test and the parents from spice/."""
    leaves = cells()
    lines = []
    for line in (ROOT / "benches" / "tank_rig.spice").read_text().splitlines():
        include = re.fullmatch(r"\s*\.include\s+(\S+)\s*", line, flags=re.IGNORECASE)
        if include:
            target = (ROOT / "benches" / include.group(1)).resolve()
            if target.stem in leaves:
                continue
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(name, text):
    deck = RUN / f"{name}.sp"
    deck.write_text(text)
    log = RUN / f"{name}.log"
    before = cpu_s()
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=RUN, stdout=stream,
                                stderr=subprocess.STDOUT)
    print(f"{name}: {cpu_s() - before:.1f} s of CPU")
    output = log.read_text()
    failed = result.returncode != 0 or re.search(
        r"^\s*error\b|simulation\(s\) aborted|timestep too small|singular matrix",
        output, flags=re.IGNORECASE | re.MULTILINE)
    if failed:
        raise SimulationError(f"{deck.name} failed, see {log}")
    return output


def echoed(output, name):
    match = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
    if len(match) != 1:
        raise SimulationError(f"{name} printed {len(match)} times")
    try:
        value = float(match[0])
    except ValueError:
        raise SimulationError(f"{name} = {match[0]} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def waveform(name):
    try:
        return measure.read_wrdata(RUN / name)
    except ValueError as error:
        raise SimulationError(str(error)) from None


# BLOCK RUNS

def fit_tail():
    """VCO tail current at every code, from the bias block's operating point with the
    tank nodes held at 0 V as behind the grounded centre tap."""
    lines = []
    for range_ in (0, 1):
        for code in range(model.CODES):
            lines += [f"alterparam range = {range_}", f"alterparam code = {code}", "reset", "op",
                      f"let tail = i(vtp) + i(vtn)", f"echo tail_{range_}_{code} = $&tail"]
    output = simulate("model_tail", deck_head("VCO tail against range and code")
                      + ".param range=0\n.param code=0\n" + controls() + """
xcore vdd 0 pbias tank_p tank_n hq_vco_core
vtp tank_p 0 0
vtn tank_n 0 0
.control
""" + "\n".join(lines) + "\n.endc\n.end\n")
    return [[echoed(output, f"tail_{range_}_{code}") for code in range(model.CODES)]
            for range_ in (0, 1)]


def fit_banks():
    """Admittance per side of the capacitor bank and the range bank at each band centre."""
    lines = []
    for range_, frequency in enumerate(model.BAND_CENTRE_HZ):
        for code in BANK_CODES:
            lines += [f"alterparam range = {range_}", f"alterparam code = {code}", "reset",
                      f"ac lin 1 {frequency} {frequency}"]
            for block in ("bank", "range"):
                lines += [f"let y = (v({block}_drive_p) - v({block}_p)) / {DRIVE_OHM}"
                          f" / v({block}_p)",
                          f"let g = real(y)", f"let c = imag(y) / (2 * pi * {frequency})",
                          f"echo {block}_g_{range_}_{code} = $&g",
                          f"echo {block}_c_{range_}_{code} = $&c"]
            lines.append("destroy all")
    output = simulate("model_banks", deck_head("bank and range bank admittance")
                      + ".param range=0\n.param code=0\n" + SUPPLY_AND_CODE + f"""
* the tank nodes sit at 0 V DC, as behind the grounded centre tap
vbp bank_drive_p 0 dc 0 ac 0.5
vbn bank_drive_n 0 dc 0 ac 0.5 180
rbp bank_drive_p bank_p {DRIVE_OHM}
rbn bank_drive_n bank_n {DRIVE_OHM}
xbank vdd 0 bank_p bank_n code0 code1 code2 code3 hq_capbank
vrp range_drive_p 0 dc 0 ac 0.5
vrn range_drive_n 0 dc 0 ac 0.5 180
rrp range_drive_p range_p {DRIVE_OHM}
rrn range_drive_n range_n {DRIVE_OHM}
xrange vdd 0 range_p range_n range hq_rangebank
.control
""" + "\n".join(lines) + "\n.endc\n.end\n")

    bank = {"capacitance_f": [], "conductance_s": [], "bit_capacitance_f": [],
            "bit_conductance_s": []}
    range_bank = {"capacitance_f": [], "conductance_s": []}
    for range_ in (0, 1):
        c0 = echoed(output, f"bank_c_{range_}_0")
        g0 = echoed(output, f"bank_g_{range_}_0")
        bank["capacitance_f"].append(c0)
        bank["conductance_s"].append(g0)
        bank["bit_capacitance_f"].append(
            [echoed(output, f"bank_c_{range_}_{1 << bit}") - c0 for bit in range(model.BITS)])
        bank["bit_conductance_s"].append(
            [echoed(output, f"bank_g_{range_}_{1 << bit}") - g0 for bit in range(model.BITS)])
        # the range bank is on in range 0 and off in range 1
        range_bank["capacitance_f"].append(echoed(output, f"range_c_{range_}_0"))
        range_bank["conductance_s"].append(echoed(output, f"range_g_{range_}_0"))
    return bank, range_bank


def fit_varactor():
    """Quasi-static C-V per side: a slow differential ramp, C = i / (dv/dt)."""
    slope = 2 * RAMP_V / RAMP_S
    step = RAMP_S / 400
    lines = []
    for k, vctrl in enumerate(VARACTOR_VCTRL_V):
        lines += [f"alterparam vc = {vctrl}", "reset", f"tran {step} {RAMP_S} 0 {step}",
                  f"let cap = (v(drive_p) - v(tank_p)) / {DRIVE_OHM} / {slope}",
                  f"wrdata model_varactor_{k}.txt v(tank_p) cap", "destroy all"]
    simulate("model_varactor", deck_head("varactor C-V per side") + f""".param vc=0.9
vsup vdd 0 {{vdd}}
* vctrl held stiff, since the channel charge of a one-way ramp would move a loop filter
vctrl vctrl_src 0 {{vc}}
rctrl vctrl_src vctrl 10
vdp drive_p 0 pwl(0 {-RAMP_V} {RAMP_S} {RAMP_V})
vdn drive_n 0 pwl(0 {RAMP_V} {RAMP_S} {-RAMP_V})
rdp drive_p tank_p {DRIVE_OHM}
rdn drive_n tank_n {DRIVE_OHM}
xvaractor vdd tank_p tank_n vctrl hq_varactor
.control
set numdgt=12
""" + "\n".join(lines) + "\n.endc\n.end\n")

    table_f = []
    for k in range(len(VARACTOR_VCTRL_V)):
        _, (tank, capacitance) = waveform(f"model_varactor_{k}.txt")
        if np.any(np.diff(tank) <= 0):
            raise SimulationError("the varactor ramp does not rise")
        table_f.append(np.interp(TANK_GRID_V, tank, capacitance).tolist())
    return {"vctrl_v": VARACTOR_VCTRL_V, "tank_v": TANK_GRID_V.tolist(),
            "capacitance_f": table_f}


def drive_runs(name, title, blocks, cases, run, saves=()):
    """Transient runs of blocks driven across the tank nodes; cases are
    (label, range, code, amplitude, frequency)."""
    periods, fitted, steps = run
    lines = ["set numdgt=12"]
    for label, range_, code, amplitude, frequency in cases:
        step = 1 / frequency / steps
        lines += [f"alterparam range = {range_}", f"alterparam code = {code}",
                  f"alterparam amp = {amplitude}", f"alterparam freq = {frequency}", "reset",
                  f"tran {step:.4g} {periods / frequency:.6g} 0 {step:.4g}",
                  f"wrdata {name}_{label}.txt v(tank_p) v(drive_p) " + " ".join(saves),
                  "destroy all"]
    simulate(name, deck_head(title, parents=("hq_divider",))
             + ".param range=0\n.param code=0\n.param amp=0.4\n.param freq=2.1e9\n"
             + controls() + blocks + DRIVE.format(ohm=DRIVE_OHM)
             + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n")

    results = {}
    for label, range_, code, amplitude, frequency in cases:
        time, signals = waveform(f"{name}_{label}.txt")
        tank, drive = signals[0], signals[1]
        conductance, capacitance = model.admittance(time, tank, (drive - tank) / DRIVE_OHM,
                                                    frequency, fitted)
        swing = abs(model.fundamental(time, tank, frequency, fitted))
        results[label] = (conductance, capacitance, swing, time, signals[2:])
    return results


def fit_core(tails):
    """Fundamental current and capacitance per side of the pair at the lowest and
    highest tail of each range, over the drive amplitudes."""
    cases = [(f"{range_}_{code}_{k}", range_, code, amplitude, model.BAND_CENTRE_HZ[range_])
             for range_ in (0, 1) for code in CORE_CODES
             for k, amplitude in enumerate(CORE_AMPLITUDES_V)]
    results = drive_runs("model_core", "VCO core driven across the tank nodes",
                         "xcore vdd 0 pbias tank_p tank_n hq_vco_core\n", cases, CORE_RUN)
    core = []
    for range_ in (0, 1):
        entry = {"tail_a": [tails[range_][code] for code in CORE_CODES],
                 "amplitude_v": [], "current_a": [], "capacitance_f": []}
        for code in CORE_CODES:
            runs = [results[f"{range_}_{code}_{k}"] for k in range(len(CORE_AMPLITUDES_V))]
            entry["amplitude_v"].append([swing for _, _, swing, *_ in runs])
            # the pair drives current into the tank, so its conductance is negative
            entry["current_a"].append([-g * swing for g, _, swing, *_ in runs])
            entry["capacitance_f"].append([c for _, c, *_ in runs])
        core.append(entry)
    return core


def fit_divider():
    """Coupler, running divider and buffers as a load per side, and the clock and latch
    output slopes for the I/Q estimate."""
    cases = [(str(range_), range_, CHECK_CODE, DIVIDER_AMPLITUDE_V, frequency)
             for range_, frequency in enumerate(model.BAND_CENTRE_HZ)]
    blocks = """* DIVIDER AND LOADED BUFFERS
xdivider vdd 0 vclk tank_p tank_n i_p i_n q_p q_n hq_divider
xout0 vdd 0 nbias i_p i_n out0_p out0_n hq_buffer
xout180 vdd 0 nbias i_n i_p out180_p out180_n hq_buffer
xout90 vdd 0 nbias q_p q_n out90_p out90_n hq_buffer
xout270 vdd 0 nbias q_n q_p out270_p out270_n hq_buffer
cl0p out0_p 0 40f
cl0n out0_n 0 40f
cl90p out90_p 0 40f
cl90n out90_n 0 40f
cl180p out180_p 0 40f
cl180n out180_n 0 40f
cl270p out270_p 0 40f
cl270n out270_n 0 40f
* without mismatch the latches would hold their symmetric state
ikick 0 i_p pulse(0 20u 0.3n 50p 50p 100p 1)
"""
    results = drive_runs("model_divider", "divider load driven across the tank nodes", blocks,
                         cases, DIVIDER_RUN,
                         saves=("v(xdivider.clk_p)", "v(xdivider.clk_n)", "v(i_p)", "v(i_n)",
                                "v(q_p)", "v(q_n)", "v(out0_p)", "v(out0_n)"))
    divider = {"capacitance_f": [results[str(r)][1] for r in (0, 1)],
               "conductance_s": [results[str(r)][0] for r in (0, 1)]}

    # SLOPES AT THE HIGH BAND
    _, _, swing, time, (clk_p, clk_n, i_p, i_n, q_p, q_n, out_p, out_n) = results["1"]
    frequency = model.BAND_CENTRE_HZ[1]
    window = time >= time[-1] - 2 * DIVIDER_RUN[1] / frequency
    time = time[window]
    latches = [(i_p[window], i_n[window]), (q_p[window], q_n[window])]
    for positive, negative in latches + [(out_p[window], out_n[window])]:
        if not measure.all_swing(time, [positive - negative], 0.2):
            raise SimulationError("the driven divider does not run")
        ratio = frequency / measure.frequency(time, positive - negative)
        if abs(ratio / 2 - 1) > 0.01:
            raise SimulationError(f"the driven divider divides by {ratio:.3f}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    return divider, {
        "clock_slope_v_s": edge_slope(time, (clk_p - clk_n)[window]) / swing,
        "latch_slope_v_s": float(np.mean([edge_slope(time, p - n) for p, n in latches])),
        "latch_drop_v": vdd - float(np.mean([np.mean(p + n) / 2 for p, n in latches])),
        "buffer_slope_v_s": edge_slope(time, (out_p - out_n)[window]),
        "buffer_drop_v": vdd - float(np.mean(out_p[window] + out_n[window]) / 2),
        "output_hz": frequency / 2,
    }


def edge_slope(time, signal):
    """Mean magnitude of dv/dt where a differential signal crosses zero, both edges."""
    slope = np.gradient(signal, time)
    k = np.flatnonzero(np.sign(signal[:-1]) != np.sign(signal[1:]))
    if k.size < 4:
        raise SimulationError("too few edges to take a slope")
    return float(np.mean(np.abs(slope[k] + slope[k + 1]) / 2))


def fit_noise(frequency):
    """Differential noise current density across the tank from .noise of the running
    rig's operating point, range 1, centre code."""
    output = simulate("model_noise", deck_head("noise across the tank at rest") + tank_rig() + f"""
* probe for the noise referred to a current across the tank
inoise tank_p tank_n dc 0 ac 1
.control
alterparam range = {model.NOISE_RANGE}
alterparam code = {model.NOISE_CODE}
alterparam vc = {model.NOISE_VCTRL_V}
reset
op
noise v(tank_p,tank_n) inoise lin 1 {frequency} {frequency}
let density = inoise_spectrum * inoise_spectrum
echo noise_a2_hz = $&density
.endc
.end
""")
    return echoed(output, "noise_a2_hz")


def check_runs():
    """The tank with its divider load in transient at the centre code of each range."""
    lines = ["set numdgt=12"]
    for range_ in (0, 1):
        lines += [f"alterparam range = {range_}", f"alterparam code = {CHECK_CODE}",
                  f"alterparam vc = {CHECK_VCTRL_V}", "reset", "tran 5p 10n 4n 5p",
                  f"wrdata model_check_{range_}.txt v(tank_p) v(tank_n)", "destroy all"]
    simulate("model_check", deck_head("transistor check at the centre code") + tank_rig()
             + ".save v(tank_p) v(tank_n)\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n")
    result = []
    for range_ in (0, 1):
        time, (tank_p, tank_n) = waveform(f"model_check_{range_}.txt")
        window = time >= SETTLED_S
        time, tank = time[window], (tank_p - tank_n)[window]
        # an oscillator that did not start leaves only ripple, which has crossings too
        if not measure.all_swing(time, [tank], 0.2):
            raise SimulationError(f"range {range_}: the tank does not oscillate")
        result.append(measure.frequency(time, tank))
    return result


# I/Q OFFSETS

def kit_file(name):
    for line in HEADER.read_text().splitlines():
        include = re.fullmatch(r"\s*\.include\s+(\S*/" + re.escape(name) + r")\s*", line)
        if include:
            return Path(include.group(1)).read_text()
    raise SimulationError(f"the header includes no {name}")


def kit_constant(name):
    """A matching constant of the kit's models."""
    text = kit_file("models_global.spice")
    match = re.search(rf"^\+\s*{re.escape(name)}\s*=\s*([-+.\deE]+)", text, flags=re.MULTILINE)
    if not match:
        raise SimulationError(f"{name} not found in the kit's models")
    return float(match.group(1))


def threshold_scale(width, length):
    """The nfet_01v8 model scales its threshold shift, random part included, by a
    factor of the finger's width and length (about 1.4 at 0.15 um)."""
    text = kit_file("models_fet.spice")
    block = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", text,
                      flags=re.MULTILINE | re.DOTALL)
    delvto = block and re.search(r"^\+\s*delvto\s*=\s*\{swx_vth\*(.*)\}\s*$", block.group(0),
                                 flags=re.MULTILINE)
    if not delvto or not re.fullmatch(r"[\d.+*/()wl ]+", delvto.group(1)):
        raise SimulationError("the kit's nfet_01v8 threshold scaling is not as expected")
    return float(eval(delvto.group(1), {"__builtins__": {}}, {"w": width, "l": length}))


def device(cell, name):
    """Width and length of one finger of a device in a leaf's schematic."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    match = re.search(rf"^{name}\s.*\bw=([\d.]+)\s+l=([\d.]+)(?:\s+nf=(\d+))?", text,
                      flags=re.MULTILINE)
    if not match:
        raise SimulationError(f"{name} not found in {cell}")
    fingers = int(match.group(3) or 1)
    return float(match.group(1)) / fingers, float(match.group(2)), fingers


def pair_offset_v(cell, name):
    """Threshold difference of a matched pair, one sigma. Every finger is extracted as a
    device of its own with its own draw."""
    width, length, fingers = device(cell, name)
    vth = kit_constant("sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    return math.sqrt(2) * vth * threshold_scale(width, length) / math.sqrt(width * length * fingers)


def load_offset_v(cell, name, drop_v):
    """Output offset from two unequal poly loads, one sigma. Each load spreads as its body
    and as its head, whose resistance is about 346 ohm um over the width plus 0.16 um
    against 325 ohm a square in the body."""
    width, length, _ = device(cell, name)
    head_ohm = 346 / (width + 0.16)
    body_ohm = 325 * (length + 0.25) / width
    head = kit_constant("sw_mm_sky130_fd_pr__res_generic_po_head") / math.sqrt(width + 0.16)
    body = kit_constant("sw_mm_sky130_fd_pr__res_high_po") / math.sqrt(width * (length + 0.25))
    spread = math.hypot(head * head_ohm, body * body_ohm) / (head_ohm + body_ohm)
    return math.sqrt(2) * spread * drop_v


# WIRING

def wiring_f():
    """Estimated tank bus capacitance per side, from the top level."""
    text = (ROOT / "spice" / "hunter_quad.spice").read_text()
    match = re.search(r"^cw_tank_p\s+tank_p\s+vss\s+([\d.]+)f\s*$", text, flags=re.MULTILINE)
    if not match:
        raise SimulationError("no tank_p wire load in hunter_quad")
    return float(match.group(1)) * 1e-15


# MAIN

def main():
    (RUN / ".spiceinit").write_text(SPICEINIT)
    tails = fit_tail()
    bank, range_bank = fit_banks()
    varactor = fit_varactor()
    core = fit_core(tails)
    divider, slopes = fit_divider()
    parameters = {
        "corner": CORNER, "temperature_c": TEMPERATURE_C, "wiring_f": wiring_f(),
        "tail_a": tails, "bank": bank, "range_bank": range_bank, "varactor": varactor,
        "core": core, "divider": divider,
    }

    amplitude, _, frequency = model.operating_point(parameters, model.NOISE_RANGE,
                                                    model.NOISE_CODE, model.NOISE_VCTRL_V)
    parameters["noise"] = {"current_a2_hz": fit_noise(frequency)}
    # the clock slope was taken per volt of drive and follows the modelled amplitude
    parameters["iq"] = {
        "clock_offset_v": pair_offset_v("hq_latch", "xmct"),
        "clock_slope_v_s": slopes["clock_slope_v_s"] * amplitude,
        "latch_offset_v": math.hypot(pair_offset_v("hq_latch", "xmtp"),
                                     load_offset_v("hq_latch", "xrlp", slopes["latch_drop_v"])),
        "latch_slope_v_s": slopes["latch_slope_v_s"],
        "buffer_offset_v": pair_offset_v("hq_buffer", "xmip"),
        "buffer_load_offset_v": load_offset_v("hq_buffer", "xrlp", slopes["buffer_drop_v"]),
        "buffer_slope_v_s": slopes["buffer_slope_v_s"],
        "output_hz": slopes["output_hz"],
    }
    model.check(parameters)
    (RUN / "model.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # TABLE AND ITS ORDER
    failed = False
    for range_, codes in enumerate(table.rising_codes(table.frequencies_hz(parameters))):
        if codes:
            print(f"range {range_}: the model frequency does not fall at codes {codes}")
            failed = True

    # AGAINST THE TRANSISTORS
    tank_hz = check_runs()
    for range_, band in enumerate(("low", "high")):
        modelled = model.frequency_hz(parameters, range_, CHECK_CODE, CHECK_VCTRL_V)
        error = 100 * (modelled - tank_hz[range_]) / tank_hz[range_]
        print(f"model_{band}_mhz = {modelled / 1e6:.2f}")
        print(f"tank_{band}_mhz = {tank_hz[range_] / 1e6:.2f}")
        print(f"freq_error_{band}_signed_pct = {error:.3f}")
        print(f"freq_error_{band}_pct = {abs(error):.3f}")

    # ESTIMATES
    print("pn_1m_dbc is an estimate by Leeson's formula from .noise of the tank at rest, since "
          "ngspice has no periodic noise analysis; iq_sigma_deg is an estimate from offsets "
          "over edge slopes")
    print(f"pn_1m_dbc = {model.phase_noise_dbc(parameters, 1e6):.2f}")
    print(f"noise_factor = {model.noise_factor(parameters):.3f}")
    q = model.tank_q(parameters, model.NOISE_RANGE, model.NOISE_CODE, model.NOISE_VCTRL_V)
    print(f"tank_q = {q:.2f}")
    print(f"amplitude_high_mv = {1000 * amplitude:.1f}")
    print(f"iq_sigma_deg = {model.iq_sigma_deg(parameters):.3f}")

    print(f"cpu_s = {cpu_s():.1f}")

    # COMMITTED TABLE
    # A missing or garbled table prints no figure, so that its row fails alone.
    try:
        committed = table.read(table.committed_path(ROOT, CORNER))
        print(f"table_stale_counts = {table.stale_counts(parameters, committed):.3f}")
    except ValueError as error:
        print(f"committed table: {error}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"model bench failed: {error}")
        sys.exit(1)
