import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hunter_quad import measure

POST = Path(__file__).resolve().parents[1] / "benches" / "tuning_post.py"

F_TANK_HZ = 2.1e9
STEP_S = 5e-12
FLOOR_V = 0.30
TOLERANCE = 0.02


@pytest.fixture
def time():
    return np.arange(0.0, 5e-9, STEP_S)


def side(time, amplitude, frequency_hz=F_TANK_HZ, lag_deg=0.0, offset=1.2):
    return offset + amplitude * np.sin(2 * np.pi * frequency_hz * time - np.radians(lag_deg))


def tank(time, amplitude):
    return [side(time, amplitude), side(time, amplitude, lag_deg=180.0)]


def steady(time, signals):
    return measure.steady_amplitude(time, signals, FLOOR_V, TOLERANCE)


# STEADY TANK

def test_steady_sine_passes(time):
    assert steady(time, tank(time, 0.42)) == pytest.approx(0.42, rel=2e-3)


def test_ring_down_fails(time):
    # a tail that is off: the kick rings down at the passive resonance, Q = 8
    decay = np.exp(-np.pi * F_TANK_HZ * time / 8)
    signals = [1.2 + (signal - 1.2) * decay for signal in tank(time, 0.9)]
    with pytest.raises(ValueError):
        steady(time, signals)


def test_ring_down_above_the_floor_fails(time):
    # 0.9 V falling 3% a period stays over the floor through the record
    decay = np.exp(-0.03 * F_TANK_HZ * time)
    signals = [1.2 + (signal - 1.2) * decay for signal in tank(time, 0.9)]
    with pytest.raises(ValueError, match="amplitude changes"):
        steady(time, signals)


def test_slow_drift_passes(time):
    # 1% a period, as a tank still settling slowly on its bias
    decay = np.exp(-0.01 * F_TANK_HZ * time)
    signals = [1.2 + (signal - 1.2) * decay for signal in tank(time, 0.6)]
    assert steady(time, signals) == pytest.approx(0.6 * np.exp(-0.01 * 2.1e9 * 5e-9), rel=0.02)


def test_jumping_period_fails(time):
    # the period grows by 3% halfway through, at a steady amplitude
    frequency = np.where(time < 2.5e-9, F_TANK_HZ, F_TANK_HZ / 1.03)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP_S
    signals = [1.2 + 0.4 * np.sin(phase), 1.2 - 0.4 * np.sin(phase)]
    with pytest.raises(ValueError, match="period changes"):
        steady(time, signals)


def test_small_steady_sine_fails(time):
    with pytest.raises(ValueError, match="needed"):
        steady(time, tank(time, 0.29))


def test_just_over_the_floor_passes(time):
    assert steady(time, tank(time, 0.305)) == pytest.approx(0.305, rel=2e-3)


@pytest.mark.parametrize("small_first", [True, False])
def test_least_amplitude_of_unequal_sides(time, small_first):
    signals = [side(time, 0.38), side(time, 0.45, lag_deg=180.0)]
    if not small_first:
        signals.reverse()
    assert steady(time, signals) == pytest.approx(0.38, rel=2e-3)


@pytest.mark.parametrize("dead_first", [True, False])
def test_one_dying_side_fails_in_either_order(time, dead_first):
    decay = np.exp(-np.pi * F_TANK_HZ * time / 8)
    signals = [side(time, 0.45), 1.2 + 0.9 * decay * np.sin(2 * np.pi * F_TANK_HZ * time)]
    if dead_first:
        signals.reverse()
    with pytest.raises(ValueError):
        steady(time, signals)


@pytest.mark.parametrize("kind", ["truncated", "nan", "short signal", "repeated time",
                                  "flat", "empty"])
def test_garbled_record_fails(time, kind):
    signals = tank(time, 0.42)
    if kind == "truncated":
        # four whole periods, five needed
        keep = time < 4.2 / F_TANK_HZ
        time, signals = time[keep], [signal[keep] for signal in signals]
    elif kind == "nan":
        signals[1][300] = np.nan
    elif kind == "short signal":
        signals[0] = signals[0][:-1]
    elif kind == "repeated time":
        time = time.copy()
        time[300] = time[299]
    elif kind == "flat":
        signals[0] = np.full_like(time, 1.2)
    elif kind == "empty":
        time, signals = time[:0], [signal[:0] for signal in signals]
    with pytest.raises(ValueError):
        steady(time, signals)


@pytest.mark.parametrize("floor, tolerance", [(0.0, 0.02), (-0.3, 0.02), (np.nan, 0.02),
                                              (0.3, 0.0), (0.3, 1.0), (0.3, np.nan)])
def test_bad_limits_fail(time, floor, tolerance):
    with pytest.raises(ValueError):
        measure.steady_amplitude(time, tank(time, 0.42), floor, tolerance)


def test_no_signals_fail(time):
    with pytest.raises(ValueError):
        steady(time, [])


# POST STEP

CODES = {"low": 8, "high": 8}


def write_wrdata(path, time, *signals):
    with open(path, "w") as stream:
        for k, t in enumerate(time):
            stream.write("".join(f" {t:.8e}  {signal[k]:.8e} " for signal in signals) + "\n")


def write_run(folder, amplitude_of=lambda band, code, point: 0.42, skip=()):
    """A run of the deck with each code 10 MHz a step below the last, and the varactor
    moving 40 MHz either way."""
    time = np.arange(4e-9, 10e-9, STEP_S)
    centres = {"low": 2.1e9, "high": 2.5e9}
    files = []
    for band, best in CODES.items():
        for code in (8, 12, 10, 9):
            files.append((band, code, "search", 0.0))
        files += [(band, best, "up", 40e6), (band, best, "down", -40e6)]
        files += [(band, best + k, "mid", 0.0) for k in (-1, 0, 1)]
        for band_, code, point, shift in files[-9:]:
            name = f"tuning_{band_}_{code}_{point}.txt"
            if name in skip:
                continue
            frequency = centres[band_] + shift - 10e6 * (code - best)
            amplitude = amplitude_of(band_, code, point)
            if callable(amplitude):
                envelope = amplitude(time)
            else:
                envelope = amplitude
            write_wrdata(folder / name, time, side(time, envelope, frequency),
                         side(time, envelope, frequency, lag_deg=180.0))
    (folder / "run.log").write_text("".join(f"{band}_code = {code}\n"
                                            for band, code in CODES.items()))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True,
                          text=True, check=False)


def figures(output):
    return dict(line.split(" = ") for line in output.splitlines() if " = " in line)


def test_post_prints_every_figure_from_a_steady_tank(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = figures(result.stdout)
    assert float(printed["low_margin_mhz"]) == pytest.approx(40.0, abs=0.05)
    assert float(printed["high_reach_steps"]) == pytest.approx(4.0, abs=0.01)
    assert float(printed["low_tank_mv"]) == pytest.approx(420.0, rel=3e-3)


def test_post_refuses_a_ringing_down_band(tmp_path):
    def amplitude_of(band, code, point):
        if band == "low" and point == "up":
            return lambda time: 0.9 * np.exp(-np.pi * 2.1e9 * (time - 4e-9) / 8)
        return 0.42

    write_run(tmp_path, amplitude_of)
    result = run_post(tmp_path)
    assert result.returncode != 0
    printed = figures(result.stdout)
    assert not any(name.startswith("low_") for name in printed)
    assert "high_margin_mhz" in printed
    assert "low: no figures" in result.stdout


def test_post_refuses_a_dead_search_run(tmp_path):
    def amplitude_of(band, code, point):
        return 0.2 if (band, code, point) == ("high", 12, "search") else 0.42

    write_run(tmp_path, amplitude_of)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not any(name.startswith("high_") for name in figures(result.stdout))


def test_post_refuses_a_dead_walk_run(tmp_path):
    # a code the walk left behind, whose waveform no figure uses
    write_run(tmp_path)
    time = np.arange(4e-9, 10e-9, STEP_S)
    write_wrdata(tmp_path / "tuning_low_9_up.txt", time, side(time, 0.1), side(time, 0.1))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not any(name.startswith("low_") for name in figures(result.stdout))
    assert "high_margin_mhz" in figures(result.stdout)


def test_post_refuses_a_missing_waveform(tmp_path):
    write_run(tmp_path, skip={"tuning_low_9_mid.txt"})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert not any(name.startswith("low_") for name in figures(result.stdout))
