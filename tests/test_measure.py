# Files in tests/cases: good.txt and dead_divider.txt are valid records, every other file there is a garbled one.

from pathlib import Path

import numpy as np
import pytest

from hunter_quad import measure

CASES = Path(__file__).parent / "cases"

F_OUT_HZ = 1.25e9
F_TANK_HZ = 2.1e9
STEP_S = 1e-12


def sine(time, frequency_hz, lag_deg=0.0, amplitude=0.3, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * frequency_hz * time - np.radians(lag_deg))


def pulse(time, frequency_hz, duty, lag_deg=0.0, edge_s=20e-12, low=0.0, high=1.8):
    # trapezoid, rising edge starting at each whole cycle
    cycle = (frequency_hz * time - lag_deg / 360.0) % 1.0
    period_s = 1.0 / frequency_hz
    rise = np.clip(cycle * period_s / edge_s, 0.0, 1.0)
    fall = np.clip((cycle - duty) * period_s / edge_s, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


def write_wrdata(path, time, *signals):
    with open(path, "w") as stream:
        for k, t in enumerate(time):
            stream.write("".join(f" {t:.8e}  {signal[k]:.8e} " for signal in signals) + "\n")


def wrapped(angle_deg):
    return (angle_deg + 180.0) % 360.0 - 180.0


@pytest.fixture
def time():
    return np.arange(0.0, 10e-9, STEP_S)


# WAVEFORM FILE

def test_read_good_case():
    time, (i_out, q_out) = measure.read_wrdata(CASES / "good.txt")
    assert time.size == 21
    assert time[-1] == pytest.approx(2e-9)
    assert i_out[:4] == pytest.approx([0.9, 1.2, 0.9, 0.6])
    assert q_out[:4] == pytest.approx([0.6, 0.9, 1.2, 0.9])
    assert measure.frequency(time, i_out) == pytest.approx(2.5e9, rel=1e-3)
    assert measure.swing(time, i_out) == pytest.approx(0.6, rel=5e-3)
    assert measure.phase_lag(time, i_out, q_out) == pytest.approx(90.0, abs=0.05)


def test_read_round_trip(tmp_path, time):
    path = tmp_path / "out.txt"
    write_wrdata(path, time, sine(time, F_OUT_HZ), sine(time, F_OUT_HZ, 90.0))
    read_time, (i_out, q_out) = measure.read_wrdata(path)
    assert read_time.size == time.size
    assert measure.frequency(read_time, i_out) == pytest.approx(F_OUT_HZ, rel=1e-3)
    assert measure.phase_lag(read_time, i_out, q_out) == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("name", [
    "missing.txt",
    "no_rows.txt",
    "vector_names.txt",
    "text_value.txt",
    "nan_value.txt",
    "odd_columns.txt",
    "unequal_time.txt",
    "short_row.txt",
])
def test_read_garbled_case_fails(name):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name)


@pytest.mark.parametrize("vector", [1, 2])
def test_read_unequal_time_in_either_vector(tmp_path, time, vector):
    times = [time.copy(), time.copy(), time.copy()]
    times[vector][5] += 1e-13
    path = tmp_path / "out.txt"
    with open(path, "w") as stream:
        for k in range(time.size):
            stream.write("".join(f" {t[k]:.8e}  0.0 " for t in times) + "\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_truncated_record_fails(tmp_path):
    lines = (CASES / "good.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "truncated.txt"
    path.write_text("".join(lines[:14]))
    time, (i_out, q_out) = measure.read_wrdata(path)
    with pytest.raises(ValueError):
        measure.frequency(time, i_out)
    with pytest.raises(ValueError):
        measure.phase_lag(time, i_out, q_out)


# FREQUENCY

@pytest.mark.parametrize("frequency_hz", [1.05e9, 1.25e9, 2.1e9, 2.5e9])
def test_frequency_of_sine(time, frequency_hz):
    assert measure.frequency(time, sine(time, frequency_hz)) == pytest.approx(frequency_hz, rel=1e-3)


def test_frequency_with_offset_and_duty(time):
    signal = pulse(time, F_OUT_HZ, duty=0.3, low=0.4, high=1.6)
    assert measure.frequency(time, signal) == pytest.approx(F_OUT_HZ, rel=1e-3)


def test_frequency_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5e-12, 3e-12, 5000))
    assert measure.frequency(time, sine(time, F_TANK_HZ, offset=0.9)) == pytest.approx(F_TANK_HZ, rel=1e-3)


# RISING CROSSINGS

def test_rising_crossings_at_mid_level(time):
    lag_deg = 30.0
    crossings = measure.rising_crossings(time, sine(time, F_OUT_HZ, lag_deg, offset=0.9))
    expected = (np.arange(crossings.size) + lag_deg / 360.0) / F_OUT_HZ
    assert crossings == pytest.approx(expected, abs=0.1e-12)


def test_rising_crossings_at_given_level(time):
    signal = sine(time, F_OUT_HZ, amplitude=1.0)
    crossings = measure.rising_crossings(time, signal, level=0.5)
    expected = (np.arange(crossings.size) + 1.0 / 12.0) / F_OUT_HZ
    assert crossings == pytest.approx(expected, abs=0.1e-12)


def test_rising_crossings_skip_falling_edges(time):
    signal = pulse(time, F_OUT_HZ, duty=0.25)
    crossings = measure.rising_crossings(time, signal)
    assert np.diff(crossings) == pytest.approx(1.0 / F_OUT_HZ, rel=1e-3)


def test_rising_crossings_level_out_of_range(time):
    with pytest.raises(ValueError):
        measure.rising_crossings(time, sine(time, F_OUT_HZ), level=0.5)


# SWING

def test_swing_of_sine_with_offset(time):
    assert measure.swing(time, sine(time, F_OUT_HZ, amplitude=0.25, offset=1.2)) == pytest.approx(0.5, rel=5e-3)


def test_swing_of_pulse_with_duty(time):
    assert measure.swing(time, pulse(time, F_OUT_HZ, duty=0.7, low=0.3, high=1.5)) == pytest.approx(1.2, rel=5e-3)


def test_swing_ignores_partial_periods(time):
    signal = sine(time, F_OUT_HZ, lag_deg=90.0)
    crossings = measure.rising_crossings(time, signal)
    before = time < crossings[0]
    after = time > crossings[-1]
    signal[before] *= 3.0
    signal[after] *= 2.0
    assert measure.swing(time, signal) == pytest.approx(0.6, rel=5e-3)


def test_least_period_swing_of_sine(time):
    signal = sine(time, F_OUT_HZ, amplitude=0.25, offset=1.2)
    assert measure.least_period_swing(time, signal) == pytest.approx(0.5, rel=5e-3)


def test_least_period_swing_ignores_drift(time):
    # 40 mV of drift over the record adds to the plain swing, not to a period's
    signal = sine(time, F_OUT_HZ, amplitude=0.25, offset=0.6) + 4e6 * time
    assert measure.swing(time, signal) > 0.53
    assert measure.least_period_swing(time, signal) == pytest.approx(0.5, rel=0.01)


# WORST RATIO

@pytest.mark.parametrize("off_hz", [1.25e9 / 1.05, 1.25e9 / 0.95])
@pytest.mark.parametrize("off_first", [True, False])
def test_worst_ratio_takes_the_farthest(time, off_hz, off_first):
    reference = sine(time, 2.5e9)
    on, off = sine(time, 1.25e9), sine(time, off_hz)
    outputs = [off, on] if off_first else [on, off]
    expected = 2.5e9 / off_hz
    assert measure.worst_ratio(time, reference, outputs, 2.0) == pytest.approx(expected, rel=1e-3)


def test_worst_ratio_of_divided_outputs(time):
    reference = sine(time, 2.5e9)
    outputs = [sine(time, 1.25e9, lag) for lag in (0.0, 90.0, 180.0, 270.0)]
    assert measure.worst_ratio(time, reference, outputs, 2.0) == pytest.approx(2.0, rel=1e-3)


def test_worst_ratio_without_outputs_fails(time):
    with pytest.raises(ValueError):
        measure.worst_ratio(time, sine(time, 2.5e9), [], 2.0)


@pytest.mark.parametrize("small_first", [True, False])
def test_least_period_swing_takes_the_least_period(time, small_first):
    edge_s = 6.0 / F_OUT_HZ
    small, large = 0.2, 0.3
    amplitude = np.where(time < edge_s, small, large) if small_first else np.where(time < edge_s, large, small)
    signal = amplitude * np.sin(2 * np.pi * F_OUT_HZ * time - np.radians(10.0))
    assert measure.least_period_swing(time, signal) == pytest.approx(2 * small, rel=5e-3)


# SWING CHECK

def test_all_swing_known_answer(time):
    # 0.5 Vpp against levels either side, so a halved or doubled swing shows
    outputs = [sine(time, F_OUT_HZ, lag_deg, amplitude=0.25, offset=1.2) for lag_deg in (0.0, 90.0)]
    assert measure.all_swing(time, outputs, 0.4)
    assert measure.all_swing(time, outputs, 0.49)
    assert not measure.all_swing(time, outputs, 0.51)
    assert not measure.all_swing(time, outputs, 1.0)


def test_all_swing_refuses_ripple(time):
    # a latch held at its symmetric point: 0.1 mVpp of ripple still crosses its mid level every period
    ripple = sine(time, F_TANK_HZ, amplitude=50e-6, offset=1.4)
    assert measure.frequency(time, ripple) == pytest.approx(F_TANK_HZ, rel=1e-3)
    assert not measure.all_swing(time, [ripple], 0.4)


@pytest.mark.parametrize("dead_first", [True, False])
def test_all_swing_one_dead_output_in_either_order(time, dead_first):
    good = sine(time, F_OUT_HZ, amplitude=0.3)
    dead = sine(time, F_OUT_HZ, amplitude=1e-4)
    outputs = [dead, good] if dead_first else [good, dead]
    assert not measure.all_swing(time, outputs, 0.4)


def test_all_swing_refuses_flat_and_single_step(time):
    flat = np.full(time.shape, 0.9)
    step = np.where(time < 5e-9, 0.0, 1.0)
    assert not measure.all_swing(time, [flat], 0.4)
    assert not measure.all_swing(time, [step], 0.4)


def test_all_swing_ignores_partial_periods(time):
    # a large first half-period and a small steady swing: only whole periods count
    signal = sine(time, F_OUT_HZ, lag_deg=90.0, amplitude=0.1)
    signal[time < measure.rising_crossings(time, signal)[0]] *= 10.0
    assert not measure.all_swing(time, [signal], 0.4)


def test_all_swing_reads_the_dead_divider_case():
    # divider bench at ff_hot, 2.9 GHz and 0.2 V drive, every fourth point: the
    # outputs hold 0.3 nVpp yet their crossings give a ratio of 2.0000
    time, signals = measure.read_wrdata(CASES / "dead_divider.txt")
    tank, outputs = signals[0], signals[1:]
    assert measure.frequency(time, tank) / measure.frequency(time, outputs[0]) == pytest.approx(2.0, abs=1e-4)
    assert measure.all_swing(time, [tank], 0.3)
    assert not measure.all_swing(time, outputs, 0.4)


@pytest.mark.parametrize("kind", ["empty", "nan", "inf", "nan time", "short signal", "short time",
                                  "repeated time", "reversed time", "two dimensions"])
def test_all_swing_garbled_record_fails(kind):
    time, signal = damaged(kind)
    with pytest.raises(ValueError):
        measure.all_swing(time, [signal], 0.4)


@pytest.mark.parametrize("min_swing", [0.0, -0.4, np.nan])
def test_all_swing_bad_level_fails(time, min_swing):
    with pytest.raises(ValueError):
        measure.all_swing(time, [sine(time, F_OUT_HZ)], min_swing)


def test_all_swing_without_signals_fails(time):
    with pytest.raises(ValueError):
        measure.all_swing(time, [], 0.4)


# PHASE

@pytest.mark.parametrize("lag_deg", [90.0, -90.0, 89.1, -89.1, 0.3, -0.3, 179.7, -179.7, 180.0, 45.0, -135.0])
def test_phase_lag_of_sines(time, lag_deg):
    i_out = sine(time, F_OUT_HZ)
    q_out = sine(time, F_OUT_HZ, lag_deg)
    lag = measure.phase_lag(time, i_out, q_out)
    assert -180.0 < lag <= 180.0
    assert wrapped(lag - lag_deg) == pytest.approx(0.0, abs=0.05)


def test_phase_lag_of_known_skew(time):
    skew_s = 2e-12
    i_out = sine(time, F_OUT_HZ)
    q_out = sine(time - skew_s, F_OUT_HZ, 90.0)
    expected_deg = 90.0 + 360.0 * skew_s * F_OUT_HZ
    assert measure.phase_lag(time, i_out, q_out) == pytest.approx(expected_deg, abs=0.05)
    assert measure.phase_lag(time, q_out, i_out) == pytest.approx(-expected_deg, abs=0.05)


@pytest.mark.parametrize("lag_deg", [0.02, -0.02, 179.7, -179.7])
def test_phase_lag_averages_across_the_wrap(lag_deg):
    # Q alternates 0.5 degree either side of the lag from one period to the
    # next, so its edges fall on both sides of the wrap, where a plain mean
    # would land near the opposite angle
    periods = 12
    time = np.arange(-0.1, periods + 0.2, 1e-3) / F_OUT_HZ
    side = np.where(np.floor(F_OUT_HZ * time - 0.25) % 2 == 0, 1.0, -1.0)
    i_out = sine(time, F_OUT_HZ)
    q_out = sine(time, F_OUT_HZ, lag_deg + 0.5 * side)
    assert wrapped(measure.phase_lag(time, i_out, q_out) - lag_deg) == pytest.approx(0.0, abs=0.05)


def test_phase_lag_of_pulses_with_duty_and_offset(time):
    i_out = pulse(time, F_OUT_HZ, duty=0.35, low=0.2, high=1.4)
    q_out = pulse(time, F_OUT_HZ, duty=0.6, lag_deg=92.0, low=0.5, high=1.1)
    assert measure.phase_lag(time, i_out, q_out) == pytest.approx(92.0, abs=0.05)
    assert measure.phase_lag(time, q_out, i_out) == pytest.approx(-92.0, abs=0.05)


def test_phase_lag_of_different_frequencies_fails(time):
    with pytest.raises(ValueError):
        measure.phase_lag(time, sine(time, F_OUT_HZ), sine(time, 1.37e9))


# SETTLING

def locking_output(time, lock_s, wrong_hz, locked_hz, amplitude=0.3):
    # runs at wrong_hz until lock_s, where it has a rising edge, then at locked_hz
    cycles = np.where(time < lock_s, wrong_hz * (time - lock_s), locked_hz * (time - lock_s))
    return amplitude * np.sin(2 * np.pi * cycles)


def growing_output(time, grown_s, frequency_hz, small=0.05, large=0.3):
    # grows from small to large at grown_s, where it has a rising edge
    amplitude = np.where(time < grown_s, small, large)
    return amplitude * np.sin(2 * np.pi * frequency_hz * (time - grown_s))


@pytest.fixture
def long_time():
    return np.arange(0.0, 30e-9, STEP_S)


@pytest.fixture
def tank(long_time):
    return sine(long_time, F_TANK_HZ, amplitude=0.4)


def settle(time, tank, outputs, ratio=2.0, tolerance=0.01, min_swing=0.4):
    return measure.settle_time(time, tank, outputs, ratio, tolerance, min_swing)


def test_settle_on_frequency(long_time, tank):
    lock_s = 12e-9
    output = locking_output(long_time, lock_s, 1.2e9, F_TANK_HZ / 2)
    assert settle(long_time, tank, [output]) == pytest.approx(lock_s, abs=1e-12)


def test_settle_on_swing(long_time, tank):
    grown_s = 9e-9
    output = growing_output(long_time, grown_s, F_TANK_HZ / 2)
    assert settle(long_time, tank, [output]) == pytest.approx(grown_s, abs=1e-12)


@pytest.mark.parametrize("late_first", [True, False])
def test_settle_takes_the_latest_output(long_time, tank, late_first):
    early = growing_output(long_time, 6e-9, F_TANK_HZ / 2)
    late = locking_output(long_time, 15e-9, 1.2e9, F_TANK_HZ / 2)
    outputs = [late, early] if late_first else [early, late]
    assert settle(long_time, tank, outputs) == pytest.approx(15e-9, abs=1e-12)


@pytest.mark.parametrize("late_first", [True, False])
def test_settle_swing_and_frequency_late_in_either_order(long_time, tank, late_first):
    on_frequency = locking_output(long_time, 8e-9, 1.2e9, F_TANK_HZ / 2)
    on_swing = growing_output(long_time, 11e-9, F_TANK_HZ / 2)
    outputs = [on_swing, on_frequency] if late_first else [on_frequency, on_swing]
    assert settle(long_time, tank, outputs) == pytest.approx(11e-9, abs=1e-12)


def test_settle_from_the_first_reference_edge(long_time, tank):
    output = sine(long_time, F_TANK_HZ / 2, amplitude=0.3)
    assert settle(long_time, tank, [output]) == pytest.approx(2.0 / F_TANK_HZ, abs=1e-12)


def test_settle_skips_a_period_begun_before_the_reference(long_time, tank):
    output = sine(long_time, F_TANK_HZ / 2, lag_deg=90.0, amplitude=0.3)
    assert settle(long_time, tank, [output]) == pytest.approx(2.5 / F_TANK_HZ, abs=1e-12)


def test_settle_follows_the_local_reference_period():
    # the tank sweeps 10% over the record while the output stays at half of it,
    # which a comparison against the mean tank period would reject
    time = np.arange(0.0, 30e-9, STEP_S)
    start_hz, sweep_hz_per_s = 2.0e9, 0.2e9 / 30e-9
    tank_cycles = start_hz * time + 0.5 * sweep_hz_per_s * time**2
    tank = 0.4 * np.sin(2 * np.pi * tank_cycles)
    output = 0.3 * np.sin(np.pi * tank_cycles)
    first_edge_s = (np.sqrt(start_hz**2 + 4 * sweep_hz_per_s) - start_hz) / sweep_hz_per_s
    assert settle(time, tank, [output]) == pytest.approx(first_edge_s, abs=1e-12)


def test_settle_tolerance(long_time, tank):
    output = sine(long_time, F_TANK_HZ / 2 / 1.005, amplitude=0.3)
    assert settle(long_time, tank, [output], tolerance=0.01) == pytest.approx(2.01 / F_TANK_HZ, abs=1e-12)
    with pytest.raises(ValueError):
        settle(long_time, tank, [output], tolerance=0.002)


@pytest.mark.parametrize("ratio", [1.0, 4.0])
def test_settle_wrong_ratio_fails(long_time, tank, ratio):
    output = sine(long_time, F_TANK_HZ / 2, amplitude=0.3)
    with pytest.raises(ValueError):
        settle(long_time, tank, [output], ratio=ratio)


def test_settle_swing_too_small_fails(long_time, tank):
    output = sine(long_time, F_TANK_HZ / 2, amplitude=0.19)
    with pytest.raises(ValueError):
        settle(long_time, tank, [output])


@pytest.mark.parametrize("periods, settles", [(3.5, True), (2.5, False)])
def test_settle_needs_three_periods(long_time, tank, periods, settles):
    end_s = 28e-9
    grown_s = end_s - periods * 2.0 / F_TANK_HZ
    kept = long_time < end_s
    output = growing_output(long_time, grown_s, F_TANK_HZ / 2)
    if settles:
        assert settle(long_time[kept], tank[kept], [output[kept]]) == pytest.approx(grown_s, abs=1e-12)
    else:
        with pytest.raises(ValueError):
            settle(long_time[kept], tank[kept], [output[kept]])


def test_settle_without_outputs_fails(long_time, tank):
    with pytest.raises(ValueError):
        settle(long_time, tank, [])


# BAD RECORDS

def call_frequency(time, signal):
    return measure.frequency(time, signal)


def call_swing(time, signal):
    return measure.swing(time, signal)


def call_least_period_swing(time, signal):
    return measure.least_period_swing(time, signal)


def call_crossings(time, signal):
    return measure.rising_crossings(time, signal)


def call_phase_on_i(time, signal):
    return measure.phase_lag(time, signal, sine(np.asarray(time, dtype=float), F_OUT_HZ, 90.0))


def call_phase_on_q(time, signal):
    return measure.phase_lag(time, sine(np.asarray(time, dtype=float), F_OUT_HZ), signal)


def call_settle_on_reference(time, signal):
    return measure.settle_time(time, signal, [sine(np.asarray(time, dtype=float), F_OUT_HZ)], 1.0, 0.01, 0.4)


def call_settle_on_output(time, signal):
    return measure.settle_time(time, sine(np.asarray(time, dtype=float), F_OUT_HZ), [signal], 1.0, 0.01, 0.4)


MEASURES = [call_frequency, call_swing, call_least_period_swing, call_crossings, call_phase_on_i, call_phase_on_q,
            call_settle_on_reference, call_settle_on_output]


def damaged(kind):
    time = np.arange(0.0, 10e-9, STEP_S)
    signal = sine(time, F_OUT_HZ)
    if kind == "empty":
        return time[:0], signal[:0]
    if kind == "nan":
        signal[500] = np.nan
    elif kind == "inf":
        signal[500] = np.inf
    elif kind == "nan time":
        time[500] = np.nan
    elif kind == "flat":
        signal[:] = 0.9
    elif kind == "short signal":
        signal = signal[:-1]
    elif kind == "short time":
        time = time[:-1]
    elif kind == "repeated time":
        time[500] = time[499]
    elif kind == "reversed time":
        time = time[::-1].copy()
    elif kind == "truncated":
        keep = time < 2.9 / F_OUT_HZ
        time, signal = time[keep], signal[keep]
    elif kind == "two dimensions":
        time, signal = time.reshape(100, -1), signal.reshape(100, -1)
    return time, signal


@pytest.mark.parametrize("kind", ["empty", "nan", "inf", "nan time", "flat", "short signal", "short time",
                                  "repeated time", "reversed time", "truncated", "two dimensions"])
@pytest.mark.parametrize("measure_of", MEASURES, ids=lambda function: function.__name__)
def test_bad_record_fails(measure_of, kind):
    time, signal = damaged(kind)
    with pytest.raises(ValueError):
        measure_of(time, signal)


@pytest.mark.parametrize("measure_of", MEASURES, ids=lambda function: function.__name__)
def test_undamaged_record_passes(measure_of):
    measure_of(*damaged("none"))


def test_three_whole_periods_are_the_minimum():
    # edges at 0.03, 1.03, 2.03 and 3.03 periods
    time = np.arange(0.0, 3.1 / F_OUT_HZ, STEP_S)
    signal = sine(time, F_OUT_HZ, lag_deg=10.0)
    assert measure.rising_crossings(time, signal).size == 4
    assert measure.frequency(time, signal) == pytest.approx(F_OUT_HZ, rel=1e-3)

    shorter = time < 3.0 / F_OUT_HZ
    with pytest.raises(ValueError):
        measure.frequency(time[shorter], signal[shorter])
