import copy
import json
import math

import numpy as np
import pytest

from hunter_quad import model, table

KT_300 = model.BOLTZMANN * 300.0


def flat_parameters(side_pf=4.0, current_ma=4.0, bits_ff=(100.0, 200.0, 400.0, 800.0)):
    """Every block independent of amplitude and tail. Code 0 in either range has side_pf
    of capacitance per side. In range 1 a side loses 0.5 mS to the divider, 0.3 mS to the
    bank plus 0.05, 0.1, 0.2 and 0.4 mS for its bits, and 0.4 mS to the range bank. The
    latch and buffer edge slopes differ by four, so a swap of the two shows."""
    bank_pf = 1.0
    tank_v = np.linspace(-0.9, 0.9, 19).tolist()
    return {
        "corner": "synthetic",
        "temperature_c": 300.0 - 273.15,
        "wiring_f": 0.2e-12,
        "tail_a": [[4e-3 + 1e-4 * code for code in range(16)] for _ in (0, 1)],
        "divider": {"capacitance_f": [0.3e-12, 0.3e-12], "conductance_s": [0.6e-3, 0.5e-3]},
        "bank": {"capacitance_f": [bank_pf * 1e-12] * 2, "conductance_s": [0.2e-3, 0.3e-3],
                 "bit_capacitance_f": [[b * 1e-15 for b in bits_ff]] * 2,
                 "bit_conductance_s": [[0.05e-3, 0.1e-3, 0.2e-3, 0.4e-3]] * 2},
        "range_bank": {"capacitance_f": [0.5e-12, 0.5e-12], "conductance_s": [0.7e-3, 0.4e-3]},
        "varactor": {"vctrl_v": [0.3, 1.5], "tank_v": tank_v,
                     "capacitance_f": [[1e-12] * len(tank_v)] * 2},
        # the remainder of side_pf sits in the core
        "core": [{"tail_a": [4e-3, 5.5e-3], "amplitude_v": [[0.3, 0.6], [0.3, 0.6]],
                  "current_a": [[current_ma * 1e-3] * 2] * 2,
                  "capacitance_f": [[(side_pf - 3.0) * 1e-12] * 2] * 2} for _ in (0, 1)],
        "noise": {"current_a2_hz": 4 * 4 * KT_300 * 5e-3},
        "iq": {"clock_offset_v": 1e-3, "clock_slope_v_s": 1e10, "latch_offset_v": 2e-3,
               "latch_slope_v_s": 0.5e10, "buffer_offset_v": 1e-12, "buffer_load_offset_v": 1e-12,
               "buffer_slope_v_s": 2e10, "output_hz": 1.25e9},
    }


# FREQUENCY

def test_frequency_known_answer():
    # 4 pF a side is 2 pF across 2 nH: 2.5165 GHz, and Q = 8 lowers it to 2.4970 GHz
    parameters = flat_parameters(side_pf=4.0)
    assert model.frequency_hz(parameters, 1, 0, 0.9) == pytest.approx(2.49699e9, rel=2e-5)


def test_frequency_quarter_capacitance_doubles_it_less_the_loss():
    # 1 pF a side resonates at 5.033 GHz, less 0.19% for the series resistance
    parameters = flat_parameters(current_ma=1.0)
    for entry in parameters["core"]:
        entry["capacitance_f"] = [[0.25e-12] * 2] * 2
    parameters["wiring_f"] = 0.05e-12
    parameters["divider"]["capacitance_f"] = [0.075e-12] * 2
    parameters["bank"]["capacitance_f"] = [0.25e-12] * 2
    parameters["range_bank"]["capacitance_f"] = [0.125e-12] * 2
    parameters["varactor"]["capacitance_f"] = [[0.25e-12] * 19] * 2
    expected = math.sqrt(1 / (2e-9 * 0.5e-12) - (2 * model.series_resistance_ohm(1) / 2e-9) ** 2)
    assert model.frequency_hz(parameters, 1, 0, 0.9) == pytest.approx(expected / (2 * math.pi),
                                                                      rel=1e-9)
    assert model.frequency_hz(parameters, 1, 0, 0.9) == pytest.approx(5.0232e9, rel=2e-5)


def test_series_resistance_gives_q_of_8():
    assert model.series_resistance_ohm(0) == pytest.approx(1.6493, rel=1e-4)
    assert model.series_resistance_ohm(1) == pytest.approx(1.9635, rel=1e-4)


def test_frequency_falls_with_code():
    parameters = flat_parameters()
    for range_ in (0, 1):
        band = [model.frequency_hz(parameters, range_, code, 0.9) for code in range(16)]
        assert all(later < earlier for earlier, later in zip(band, band[1:]))


def test_bank_bits_add():
    parameters = flat_parameters(bits_ff=(100.0, 200.0, 400.0, 800.0))
    assert model.bank_f(parameters, 0, 0) == pytest.approx(1.0e-12)
    assert model.bank_f(parameters, 0, 5) == pytest.approx(1.5e-12)
    assert model.bank_f(parameters, 1, 15) == pytest.approx(2.5e-12)


def test_code_and_range_outside_fail():
    parameters = flat_parameters()
    for range_, code in ((0, 16), (0, -1), (2, 8), (1, 7.5)):
        with pytest.raises(ValueError):
            model.frequency_hz(parameters, range_, code, 0.9)
    with pytest.raises(ValueError):
        model.frequency_hz(parameters, 1, 8, 1.6)


# AMPLITUDE

def test_amplitude_balances_the_loss():
    # A = I / G. At code 0 of range 1 (2.49698 GHz), 1.9635 ohm in series with 15.689 ohm
    # of reactance is 7.854 mS a side. With 0.5 mS of divider, 0.3 mS of bank and 0.4 mS of
    # range bank, G = 9.054 mS and 4 mA holds 0.4418 V. Without the bank loss it would be
    # 0.4569 V, without the divider's 0.4676 V, without the range bank's 0.4622 V.
    parameters = flat_parameters(current_ma=4.0)
    assert model.amplitude_v(parameters, 1, 0, 0.9) == pytest.approx(0.44179, rel=2e-4)


def test_amplitude_takes_the_bits_losses():
    # Code 5 adds 0.5 pF a side, so 4.5 pF gives 2.35187 GHz, where the inductor half is
    # 1.9635 ohm with 14.777 ohm, 8.836 mS. Bits 0 and 2 add 0.05 and 0.2 mS to the bank's
    # 0.3 mS, so G = 8.836 + 0.5 + 0.55 + 0.4 = 10.286 mS and A = 4 mA / G = 0.3889 V.
    parameters = flat_parameters(current_ma=4.0)
    assert model.frequency_hz(parameters, 1, 5, 0.9) == pytest.approx(2.35187e9, rel=2e-5)
    assert model.amplitude_v(parameters, 1, 5, 0.9) == pytest.approx(0.38889, rel=2e-4)


def test_losses_follow_the_range():
    # Range 0's inductor half is 1.6493 ohm, which lowers 2.51646 GHz to 2.50273 GHz, where
    # it is 6.597 mS a side with 15.725 ohm. Its own divider, bank and range bank lose 0.6,
    # 0.2 and 0.7 mS: 8.097 mS, so 4 mA holds 0.4940 V.
    parameters = flat_parameters(current_ma=4.0)
    assert model.frequency_hz(parameters, 0, 0, 0.9) == pytest.approx(2.50273e9, rel=2e-5)
    assert model.amplitude_v(parameters, 0, 0, 0.9) == pytest.approx(0.49399, rel=2e-4)


def test_amplitude_follows_the_tail():
    # the current doubles from the lowest to the highest fitted tail
    parameters = flat_parameters()
    for entry in parameters["core"]:
        entry["current_a"] = [[2e-3, 2e-3], [4e-3, 4e-3]]
        entry["tail_a"] = [4e-3, 5.5e-3]
    for code, current in ((0, 2e-3), (5, 2e-3 + 2e-3 / 3), (15, 4e-3)):
        frequency = model.frequency_hz(parameters, 1, code, 0.9)
        loss = model.loss_s(parameters, 1, code, frequency)
        assert model.amplitude_v(parameters, 1, code, 0.9) == pytest.approx(current / loss,
                                                                           rel=1e-6)


def test_core_interpolates_in_amplitude_and_tail():
    parameters = flat_parameters()
    parameters["core"][0] = {"tail_a": [4e-3, 6e-3],
                             "amplitude_v": [[0.3, 0.4, 0.6], [0.3, 0.4, 0.6]],
                             "current_a": [[3e-3, 3e-3, 3e-3], [5e-3, 5e-3, 5e-3]],
                             "capacitance_f": [[0.9e-12, 0.8e-12, 1.0e-12],
                                               [0.7e-12, 0.6e-12, 0.8e-12]]}
    assert model.core_f(parameters, 0, 4e-3, 0.35) == pytest.approx(0.85e-12)
    assert model.core_f(parameters, 0, 5e-3, 0.5) == pytest.approx(0.8e-12)
    assert model.core_current_a(parameters, 0, 4.5e-3, 0.5) == pytest.approx(3.5e-3)
    # carried on past the last point
    assert model.core_f(parameters, 0, 4e-3, 0.7) == pytest.approx(1.1e-12)


def test_pair_too_weak_fails():
    parameters = flat_parameters(current_ma=1e-6)
    with pytest.raises(ValueError):
        model.frequency_hz(parameters, 1, 0, 0.9)


# VARACTOR

def test_varactor_step_averages_over_the_swing():
    # a step from 0.5 to 1.5 pF at 0 V: any swing about 0 V averages to 1 pF
    parameters = flat_parameters()
    tank_v = np.linspace(-0.9, 0.9, 1801)
    step = np.where(tank_v < 0, 0.5e-12, 1.5e-12)
    parameters["varactor"] = {"vctrl_v": [0.3, 1.5], "tank_v": tank_v.tolist(),
                              "capacitance_f": [step.tolist()] * 2}
    assert model.varactor_f(parameters, 0.9, 0.5) == pytest.approx(1.0e-12, rel=2e-3)


def test_varactor_is_large_signal():
    # C = C0 + k v^2 gives C0 + k A^2 / 4, not C0 at the bias point
    parameters = flat_parameters()
    tank_v = np.linspace(-0.9, 0.9, 1801)
    curve = 1e-12 + 2e-12 * tank_v ** 2
    parameters["varactor"] = {"vctrl_v": [0.3, 1.5], "tank_v": tank_v.tolist(),
                              "capacitance_f": [curve.tolist()] * 2}
    assert model.varactor_f(parameters, 0.9, 0.6) == pytest.approx(1.18e-12, rel=1e-4)


def test_varactor_interpolates_in_vctrl():
    parameters = flat_parameters()
    parameters["varactor"]["capacitance_f"] = [[0.5e-12] * 19, [1.1e-12] * 19]
    assert model.varactor_f(parameters, 0.9, 0.4) == pytest.approx(0.8e-12)
    assert model.varactor_f(parameters, 0.6, 0.4) == pytest.approx(0.65e-12)


# PHASE NOISE

def leeson_by_hand(noise_a2_hz, amplitude, c_diff, r_diff, f0, offset):
    # noise voltage of a parallel tank at the offset, half of it phase noise
    q = 2 * math.pi * f0 * c_diff * r_diff
    impedance = r_diff * f0 / (2 * q * offset)
    return 10 * math.log10(noise_a2_hz * impedance ** 2 / (2 * amplitude) ** 2) - 6.0206


def test_tank_q_known_answer():
    # Code 8 of range 1: 4.8 pF a side, 2.27585 GHz, and the inductor half is 1.9635 ohm
    # with 14.300 ohm, 9.425 mS. The bank adds 0.3 + 0.4 mS, the divider 0.5 and the range
    # bank 0.4: G = 11.025 mS, Rdiff = 181.41 ohm, and Q = 2 pi f (2.4 pF) Rdiff = 6.226.
    # Without the bank loss Q would be 6.648, without the divider's 6.522.
    parameters = flat_parameters(current_ma=4.0)
    assert model.frequency_hz(parameters, 1, 8, 0.9) == pytest.approx(2.27585e9, rel=2e-5)
    assert model.tank_q(parameters, 1, 8, 0.9) == pytest.approx(6.2258, rel=2e-4)


def test_phase_noise_known_answer():
    # At code 8 of range 1 (above): A = 4 mA / 11.025 mS = 0.3628 V, and the synthetic
    # noise gives F = 4 * 5 mS / (11.025 mS / 2) = 3.628. Leeson's formula then gives
    # -121.60 dBc/Hz at the tank, -127.62 after the divide-by-two.
    parameters = flat_parameters(current_ma=4.0)
    amplitude, c_diff, f0 = model.operating_point(parameters, 1, 8, 0.9)
    r_diff = 2 / 11.0248e-3
    expected = leeson_by_hand(parameters["noise"]["current_a2_hz"], amplitude, c_diff, r_diff,
                              f0, 1e6)
    assert model.phase_noise_dbc(parameters, 1e6) == pytest.approx(expected, abs=0.01)
    assert model.phase_noise_dbc(parameters, 1e6) == pytest.approx(-127.62, abs=0.01)


def test_phase_noise_scales():
    parameters = flat_parameters()
    base = model.phase_noise_dbc(parameters, 1e6)
    assert model.phase_noise_dbc(parameters, 1e5) == pytest.approx(base + 20, abs=0.001)
    noisier = copy.deepcopy(parameters)
    noisier["noise"]["current_a2_hz"] *= 2
    assert model.phase_noise_dbc(noisier, 1e6) == pytest.approx(base + 3.0103, abs=0.001)
    stronger = copy.deepcopy(parameters)
    for entry in stronger["core"]:
        entry["current_a"] = [[8e-3] * 2] * 2
    assert model.phase_noise_dbc(stronger, 1e6) == pytest.approx(base - 6.0206, abs=0.001)


def test_noise_factor():
    # The synthetic noise is four times that of a 200 ohm differential loss, against the
    # tank's 11.025 mS a side at code 8 of range 1 (above): F = 4 * 5 / 5.5124 = 3.6282.
    parameters = flat_parameters()
    assert model.noise_factor(parameters) == pytest.approx(3.6282, rel=1e-4)


def test_phase_noise_needs_a_positive_offset():
    with pytest.raises(ValueError):
        model.phase_noise_dbc(flat_parameters(), 0.0)


# I/Q ERROR

def test_iq_sigma_known_answer():
    # The clock's 1 mV against 10 V/ns is 0.1 ps and the latch's 2 mV against 5 V/ns is
    # 0.4 ps. Two draws of each: sqrt(2 (0.01 + 0.16)) = 0.5831 ps, 0.26239 deg at 1.25 GHz.
    # With the latch and buffer slopes swapped the latch term would be 0.1 ps, 0.0900 deg.
    assert model.iq_sigma_deg(flat_parameters()) == pytest.approx(0.26239, rel=1e-4)


def test_iq_sigma_adds_terms_in_quadrature():
    # The buffer's 1.5 mV pair offset moves the latch output's edge, 5 V/ns: 0.3 ps. Its
    # 1.2 mV load offset moves its own edge, 20 V/ns: 0.06 ps. Then
    # sqrt(2 (0.01 + 0.16 + 0.09 + 0.0036)) = 0.72609 ps, 0.32674 deg. With the latch and
    # buffer slopes swapped, sqrt(2 (0.01 + 0.01 + 0.005625 + 0.0576)) = 0.40797 ps, 0.18359 deg.
    parameters = flat_parameters()
    parameters["iq"]["buffer_offset_v"] = 1.5e-3
    parameters["iq"]["buffer_load_offset_v"] = 1.2e-3
    assert model.iq_sigma_deg(parameters) == pytest.approx(0.32674, rel=1e-4)
    # a clock slope of 5 V/ns doubles the clock term to 0.2 ps: sqrt(2 (0.04 + 0.2536)) ps,
    # 0.34483 deg
    parameters["iq"]["clock_slope_v_s"] = 0.5e10
    assert model.iq_sigma_deg(parameters) == pytest.approx(0.34483, rel=1e-4)


# FITTING

def test_admittance_known_answer():
    # 2 mS and 0.8 pF, on uneven steps
    frequency = 2.5e9
    rng = np.random.default_rng(1)
    time = np.cumsum(rng.uniform(1e-12, 3e-12, 6000))
    omega = 2 * np.pi * frequency
    voltage = 0.4 * np.sin(omega * time + 0.3)
    current = 2e-3 * voltage + 0.8e-12 * 0.4 * omega * np.cos(omega * time + 0.3)
    conductance, capacitance = model.admittance(time, voltage, current, frequency, 4)
    assert conductance == pytest.approx(2e-3, rel=2e-3)
    assert capacitance == pytest.approx(0.8e-12, rel=2e-3)


def test_admittance_sign_of_a_negative_conductance():
    frequency = 2.5e9
    time = np.arange(0, 4e-9, 1e-12)
    voltage = 0.4 * np.sin(2 * np.pi * frequency * time)
    conductance, _ = model.admittance(time, voltage, -9e-3 * voltage, frequency, 4)
    assert conductance == pytest.approx(-9e-3, rel=1e-3)


def test_fundamental_amplitude():
    time = np.arange(0, 4e-9, 1e-12)
    signal = 0.2 + 0.5 * np.cos(2 * np.pi * 2.5e9 * time) + 0.1 * np.cos(2 * np.pi * 7.5e9 * time)
    assert abs(model.fundamental(time, signal, 2.5e9, 4)) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "length", "fraction"])
def test_fundamental_garbled_record_fails(garble):
    time = np.arange(0, 4e-9, 1e-12)
    signal = np.sin(2 * np.pi * 2.5e9 * time)
    periods = 4
    if garble == "short":
        periods = 11
    elif garble == "nan":
        signal[100] = np.nan
    elif garble == "backwards":
        time = time[::-1].copy()
    elif garble == "length":
        signal = signal[:-1]
    elif garble == "fraction":
        periods = 2.5
    with pytest.raises(ValueError):
        model.fundamental(time, signal, 2.5e9, periods)


# PARAMETERS

def garbled(change):
    parameters = flat_parameters()
    change(parameters)
    return parameters


GARBLES = {
    "missing wiring": lambda p: p.pop("wiring_f"),
    "short tail table": lambda p: p["tail_a"][1].pop(),
    "text capacitance": lambda p: p["divider"].__setitem__("capacitance_f", ["a", "b"]),
    "nan bank": lambda p: p["bank"].__setitem__("capacitance_f", [float("nan"), 1e-12]),
    "negative bit": lambda p: p["bank"]["bit_capacitance_f"].__setitem__(0, [-1e-13, 2e-13,
                                                                             4e-13, 8e-13]),
    "falling vctrl": lambda p: p["varactor"].__setitem__("vctrl_v", [1.5, 0.3]),
    "one core": lambda p: p["core"].pop(),
    "falling amplitude": lambda p: p["core"][0].__setitem__("amplitude_v",
                                                            [[0.6, 0.3], [0.3, 0.6]]),
    "zero noise": lambda p: p["noise"].__setitem__("current_a2_hz", 0.0),
    "missing slope": lambda p: p["iq"].pop("latch_slope_v_s"),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_parameters_fail(name):
    with pytest.raises(ValueError):
        model.check(garbled(GARBLES[name]))


def test_good_parameters_pass():
    model.check(flat_parameters())


def test_load(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(flat_parameters()))
    assert model.frequency_hz(model.load(path), 1, 0, 0.9) == pytest.approx(2.49699e9, rel=2e-5)


@pytest.mark.parametrize("text", [None, "", "{", "[]", '{"wiring_f": 1e-13}'])
def test_load_garbled_file_fails(tmp_path, text):
    path = tmp_path / "model.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        model.load(path)


# TABLE

def test_counts_per_hertz():
    assert 2.1e9 * table.COUNTS_PER_HZ == pytest.approx(672)
    assert 2.9e9 * table.COUNTS_PER_HZ == pytest.approx(928)


def test_table_round_trip(tmp_path):
    parameters = flat_parameters()
    path = tmp_path / "vco_khz_tt.hex"
    path.write_text(table.render(parameters, "tt", "model bench, signoff sim at tt, commit 0"))
    values = table.read(path)
    assert len(values) == 32
    assert values[16] == round(model.frequency_hz(parameters, 1, 0, 0.9) / 1e3)
    assert table.stale_counts(parameters, values) == 0


def test_stale_counts_either_way():
    parameters = flat_parameters()
    fresh = table.kilohertz(parameters)
    # 3125 kHz is one count
    for shift in (3125, -3125):
        committed = list(fresh)
        committed[7] += shift
        assert table.stale_counts(parameters, committed) == pytest.approx(1.0)
    committed = list(fresh)
    committed[3] += 3125
    committed[20] -= 6250
    assert table.stale_counts(parameters, committed) == pytest.approx(2.0)


@pytest.mark.parametrize("garble", ["missing", "short", "text", "extra"])
def test_garbled_table_fails(tmp_path, garble):
    path = tmp_path / "vco_khz_tt.hex"
    lines = ["// header"] + [f"{2000000 + k:06x}" for k in range(32)]
    if garble == "short":
        lines.pop()
    elif garble == "text":
        lines[5] = "2g0000"
    elif garble == "extra":
        lines.append("1e8480")
    if garble != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        table.read(path)


def test_rising_codes_found_in_either_range():
    falling = [3e9 - 1e7 * k for k in range(16)]
    assert table.rising_codes(falling + falling) == [[], []]
    bumped = list(falling)
    bumped[9] = bumped[8]
    assert table.rising_codes(bumped + falling) == [[9], []]
    assert table.rising_codes(falling + bumped) == [[], [9]]
