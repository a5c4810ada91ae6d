import json
import math
from pathlib import Path

import numpy as np

from hunter_quad import measure

BOLTZMANN = 1.380649e-23
L_DIFF_H = 2e-9  # bench inductor across the tank, two 1 nH halves
INDUCTOR_Q = 8.0  # of each half at its range's band centre
BAND_CENTRE_HZ = (2.1e9, 2.5e9)
CODES = 16
BITS = 4

# Phase noise is quoted at range 1, centre code, vctrl 0.9 V, after the divide-by-two.
NOISE_RANGE = 1
NOISE_CODE = 8
NOISE_VCTRL_V = 0.9
OUTPUT_DIVIDE = 2

_DRIVE_PHASES = 256  # samples of one tank period in the describing function
_SOLVER_STEPS = 40  # bisection steps, to well under a microvolt
_SMALLEST_V = 0.01


# PARAMETERS

def load(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    check(parameters)
    return parameters


def _array(parameters, *keys, shape=None, positive=False):
    name = ".".join(str(key) for key in keys)
    value = parameters
    for key in keys:
        if isinstance(key, int):
            if not isinstance(value, list) or key >= len(value):
                raise ValueError(f"parameter {name} is missing")
        elif not isinstance(value, dict) or key not in value:
            raise ValueError(f"parameter {name} is missing")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"parameter {name} is not numeric") from None
    if shape is not None and array.shape != shape:
        raise ValueError(f"parameter {name} has shape {array.shape}, {shape} expected")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"parameter {name} holds NaN or inf")
    if positive and not np.all(array > 0):
        raise ValueError(f"parameter {name} must be positive")
    return array


def check(parameters):
    """Raise ValueError unless every parameter that the model reads is present and sane."""
    if not isinstance(parameters, dict):
        raise ValueError("parameters must be a mapping")
    _array(parameters, "temperature_c", shape=())
    _array(parameters, "wiring_f", shape=(), positive=True)
    _array(parameters, "tail_a", shape=(2, CODES), positive=True)
    _array(parameters, "divider", "capacitance_f", shape=(2,), positive=True)
    _array(parameters, "divider", "conductance_s", shape=(2,))
    _array(parameters, "bank", "capacitance_f", shape=(2,), positive=True)
    _array(parameters, "bank", "conductance_s", shape=(2,))
    _array(parameters, "bank", "bit_capacitance_f", shape=(2, BITS), positive=True)
    _array(parameters, "bank", "bit_conductance_s", shape=(2, BITS))
    _array(parameters, "range_bank", "capacitance_f", shape=(2,), positive=True)
    _array(parameters, "range_bank", "conductance_s", shape=(2,))

    vctrl = _array(parameters, "varactor", "vctrl_v")
    tank = _array(parameters, "varactor", "tank_v")
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise ValueError("parameter varactor.vctrl_v must rise, two points or more")
    if tank.ndim != 1 or tank.size < 3 or np.any(np.diff(tank) <= 0):
        raise ValueError("parameter varactor.tank_v must rise, three points or more")
    _array(parameters, "varactor", "capacitance_f", shape=(vctrl.size, tank.size), positive=True)

    if not isinstance(parameters.get("core"), list) or len(parameters["core"]) != 2:
        raise ValueError("parameter core must hold one entry for each range")
    for range_ in (0, 1):
        tails = _array(parameters, "core", range_, "tail_a", shape=(2,), positive=True)
        if tails[1] <= tails[0]:
            raise ValueError(f"parameter core.{range_}.tail_a must rise")
        amplitudes = _array(parameters, "core", range_, "amplitude_v", positive=True)
        if amplitudes.ndim != 2 or amplitudes.shape[0] != 2 or amplitudes.shape[1] < 2:
            raise ValueError(f"parameter core.{range_}.amplitude_v must hold two rows of two "
                             "points or more")
        if np.any(np.diff(amplitudes, axis=1) <= 0):
            raise ValueError(f"parameter core.{range_}.amplitude_v must rise along each row")
        for key in ("current_a", "capacitance_f"):
            _array(parameters, "core", range_, key, shape=amplitudes.shape, positive=True)

    _array(parameters, "noise", "current_a2_hz", shape=(), positive=True)
    for key in ("clock_offset_v", "clock_slope_v_s", "latch_offset_v", "latch_slope_v_s",
                "buffer_offset_v", "buffer_load_offset_v", "buffer_slope_v_s", "output_hz"):
        _array(parameters, "iq", key, shape=(), positive=True)


# TANK

def series_resistance_ohm(range_):
    """Series resistance of one inductor half, set for Q = 8 at the range's band centre."""
    return 2 * math.pi * BAND_CENTRE_HZ[range_] * (L_DIFF_H / 2) / INDUCTOR_Q


def tail_a(parameters, range_, code):
    _bits(code)
    return float(parameters["tail_a"][range_][code])


def _bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(BITS)]


def bank_f(parameters, range_, code):
    bank = parameters["bank"]
    return bank["capacitance_f"][range_] + sum(
        on * step for on, step in zip(_bits(code), bank["bit_capacitance_f"][range_]))


def bank_s(parameters, range_, code):
    bank = parameters["bank"]
    return bank["conductance_s"][range_] + sum(
        on * step for on, step in zip(_bits(code), bank["bit_conductance_s"][range_]))


def varactor_f(parameters, vctrl, amplitude):
    """Large-signal capacitance per side: the fundamental of C(v) dv/dt over a sine of
    the given amplitude about 0 V, C_eff = (1/pi) * integral of C(A sin t) cos^2 t dt."""
    varactor = parameters["varactor"]
    grid = np.asarray(varactor["vctrl_v"], dtype=float)
    if not grid[0] <= vctrl <= grid[-1]:
        raise ValueError(f"vctrl {vctrl} V is outside {grid[0]} to {grid[-1]} V")
    tank = np.asarray(varactor["tank_v"], dtype=float)
    if amplitude <= 0 or amplitude > min(-tank[0], tank[-1]):
        raise ValueError(f"amplitude {amplitude} V is outside the varactor's C-V record")

    table = np.asarray(varactor["capacitance_f"], dtype=float)
    k = min(int(np.searchsorted(grid, vctrl, side="right")) - 1, grid.size - 2)
    weight = (vctrl - grid[k]) / (grid[k + 1] - grid[k])
    curve = (1 - weight) * table[k] + weight * table[k + 1]

    phase = np.linspace(0.0, 2 * np.pi, _DRIVE_PHASES, endpoint=False)
    swing = np.interp(amplitude * np.sin(phase), tank, curve)
    return float(2 * np.mean(swing * np.cos(phase) ** 2))


def _interpolate(x, xs, ys):
    # piecewise linear, carried on along the end segments
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    k = int(np.clip(np.searchsorted(xs, x) - 1, 0, xs.size - 2))
    return float(ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k]))


def _core(parameters, range_, key, tail, amplitude):
    # fitted at the range's lowest and highest tail, each over its own drive amplitudes
    core = parameters["core"][range_]
    low, high = (_interpolate(amplitude, core["amplitude_v"][i], core[key][i]) for i in (0, 1))
    share = (tail - core["tail_a"][0]) / (core["tail_a"][1] - core["tail_a"][0])
    return (1 - share) * low + share * high


def core_current_a(parameters, range_, tail, amplitude):
    """Fundamental current that the pair drives into each tank side."""
    return _core(parameters, range_, "current_a", tail, amplitude)


def core_f(parameters, range_, tail, amplitude):
    return _core(parameters, range_, "capacitance_f", tail, amplitude)


def inductor_s(range_, frequency):
    """Loss of one inductor half as a conductance across its side of the tank."""
    resistance = series_resistance_ohm(range_)
    reactance = 2 * math.pi * frequency * L_DIFF_H / 2
    return resistance / (resistance ** 2 + reactance ** 2)


def loss_s(parameters, range_, code, frequency):
    """Every loss across one tank side but the pair's own."""
    return (inductor_s(range_, frequency) + parameters["divider"]["conductance_s"][range_]
            + bank_s(parameters, range_, code) + parameters["range_bank"]["conductance_s"][range_])


def side_f(parameters, range_, code, vctrl, amplitude):
    """Capacitance of one tank side: the fixed part (wiring, divider load and core),
    the varactor, the bank and the range bank."""
    tail = tail_a(parameters, range_, code)
    fixed = (parameters["wiring_f"] + parameters["divider"]["capacitance_f"][range_]
             + core_f(parameters, range_, tail, amplitude))
    return (fixed + varactor_f(parameters, vctrl, amplitude) + bank_f(parameters, range_, code)
            + parameters["range_bank"]["capacitance_f"][range_])


def resonance_hz(c_diff, range_):
    """f = 1 / (2 pi sqrt(L Cdiff)), lowered by the inductor's series resistance R to
    the zero of the tank's susceptance, w^2 = 1 / (L Cdiff) - (R / L)^2."""
    r_diff = 2 * series_resistance_ohm(range_)
    omega2 = 1 / (L_DIFF_H * c_diff) - (r_diff / L_DIFF_H) ** 2
    if omega2 <= 0:
        raise ValueError("the tank has no resonance")
    return math.sqrt(omega2) / (2 * math.pi)


def operating_point(parameters, range_, code, vctrl):
    """Amplitude per side, differential capacitance and frequency where the pair's
    fundamental current balances the tank loss. The tail follows the code, the tail
    sets the swing, and the swing sets the core's and the varactor's capacitance."""
    if range_ not in (0, 1):
        raise ValueError(f"range {range_} is neither 0 nor 1")
    tail = tail_a(parameters, range_, code)

    def excess_a(amplitude):
        c_diff = side_f(parameters, range_, code, vctrl, amplitude) / 2
        loss = loss_s(parameters, range_, code, resonance_hz(c_diff, range_))
        return core_current_a(parameters, range_, tail, amplitude) - loss * amplitude

    # bisection over the varactor's record, on a balance that falls with the amplitude
    tank = parameters["varactor"]["tank_v"]
    low, high = _SMALLEST_V, min(-tank[0], tank[-1])
    if excess_a(low) <= 0:
        raise ValueError(f"range {range_} code {code}: the pair cannot start the tank")
    if excess_a(high) >= 0:
        raise ValueError(f"range {range_} code {code}: the amplitude exceeds the C-V record")
    for _ in range(_SOLVER_STEPS):
        middle = (low + high) / 2
        if excess_a(middle) > 0:
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    c_diff = side_f(parameters, range_, code, vctrl, amplitude) / 2
    return amplitude, c_diff, resonance_hz(c_diff, range_)


def frequency_hz(parameters, range_, code, vctrl):
    """VCO (tank) frequency."""
    return operating_point(parameters, range_, code, vctrl)[2]


def amplitude_v(parameters, range_, code, vctrl):
    return operating_point(parameters, range_, code, vctrl)[0]


# PHASE NOISE

def tank_q(parameters, range_, code, vctrl):
    _, c_diff, frequency = operating_point(parameters, range_, code, vctrl)
    r_diff = 2 / loss_s(parameters, range_, code, frequency)
    return 2 * math.pi * frequency * c_diff * r_diff


def noise_factor(parameters):
    """Noise across the tank from .noise, against the thermal noise of the tank loss alone."""
    frequency = frequency_hz(parameters, NOISE_RANGE, NOISE_CODE, NOISE_VCTRL_V)
    g_diff = loss_s(parameters, NOISE_RANGE, NOISE_CODE, frequency) / 2
    kelvin = parameters["temperature_c"] + 273.15
    return parameters["noise"]["current_a2_hz"] / (4 * BOLTZMANN * kelvin * g_diff)


def phase_noise_dbc(parameters, offset_hz):
    """Leeson's estimate, L = (2 F k T / Ps) (1 + (f0 / (2 Q df))^2), on the output after
    the divide-by-two. It is an estimate: ngspice has no periodic noise analysis, the
    noise is that of the core at rest, and the 1/f^3 region is not modelled."""
    if not offset_hz > 0:
        raise ValueError("offset must be positive")
    amplitude, c_diff, frequency = operating_point(parameters, NOISE_RANGE, NOISE_CODE,
                                                   NOISE_VCTRL_V)
    r_diff = 2 / loss_s(parameters, NOISE_RANGE, NOISE_CODE, frequency)
    q = 2 * math.pi * frequency * c_diff * r_diff
    kelvin = parameters["temperature_c"] + 273.15
    power = (2 * amplitude) ** 2 / (2 * r_diff)
    factor = noise_factor(parameters)
    vco = 2 * factor * BOLTZMANN * kelvin / power * (1 + (frequency / (2 * q * offset_hz)) ** 2)
    return 10 * math.log10(vco) - 20 * math.log10(OUTPUT_DIVIDE)


# I/Q ERROR

def iq_sigma_deg(parameters):
    """One sigma of the untrimmed I/Q error at the outputs. Each offset moves an edge by
    offset / slope: each latch's clock pair against the clock at its gates, each latch's
    own pair and loads against the latch output, and each output buffer's pair against
    the latch output and its loads against its own output."""
    iq = parameters["iq"]
    clock_s = iq["clock_offset_v"] / iq["clock_slope_v_s"]
    latch_s = iq["latch_offset_v"] / iq["latch_slope_v_s"]
    buffer_s = math.hypot(iq["buffer_offset_v"] / iq["latch_slope_v_s"],
                          iq["buffer_load_offset_v"] / iq["buffer_slope_v_s"])
    # master against slave, and the I buffer against the Q buffer: two draws each
    sigma_s = math.sqrt(2 * (clock_s ** 2 + latch_s ** 2 + buffer_s ** 2))
    return 360 * iq["output_hz"] * sigma_s


# FITTING

def fundamental(time, signal, frequency, periods):
    """Complex amplitude of the fundamental over the last whole periods of a record."""
    time, (signal,) = measure.as_record(time, signal, allow_flat=True)
    if not frequency > 0 or periods < 1 or int(periods) != periods:
        raise ValueError("frequency must be positive and periods a whole number")
    end = time[-1]
    start = end - periods / frequency
    if start < time[0]:
        raise ValueError(f"record is shorter than {periods} periods")

    # uniform resampling, so that uneven simulator steps weigh alike
    samples = 64 * int(periods)
    grid = start + (end - start) * np.arange(samples) / samples
    values = np.interp(grid, time, signal)
    return complex(2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid)))


def admittance(time, voltage, current, frequency, periods):
    """Current over voltage at the fundamental, as conductance and capacitance."""
    v = fundamental(time, voltage, frequency, periods)
    if abs(v) == 0:
        raise ValueError("voltage has no fundamental")
    y = fundamental(time, current, frequency, periods) / v
    return y.real, y.imag / (2 * math.pi * frequency)
