"""Loop and noise budget tests"""
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402
import fit  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "blocks_tt.json"


def nominal_loop(icp=280e-6):
    return budget.Loop(icp, 23e3, 20e-12, 0.69e-12, 46e6, 12.0)


def test_figure_of_merit_formula():
    assert budget.figure_of_merit(-128.68, 1.0e6, 2.4e9, 18e-3) == pytest.approx(-183.73, abs=0.01)


def test_leeson_thermal_region_and_kvco_term():
    offset, f0, q, power = 1.0e6, 2.4e9, 10.0, 1.0e-3
    expected = 10 * math.log10(2 * budget.BOLTZMANN * 300 / power * (1 + (f0 / (2 * q * offset)) ** 2))
    assert budget.leeson(offset, f0, q, power) == pytest.approx(expected, abs=1e-9)
    control = 2 * budget.BOLTZMANN * 300 * 1e3 * 46e6**2 / offset**2
    with_control = budget.leeson(offset, f0, q, power, kvco=46e6, r_ohm=1e3)
    assert with_control == pytest.approx(10 * math.log10(10 ** (expected / 10) + control), abs=1e-9)
    assert with_control > expected + 0.5


def test_hajimiri_lee_known_value():
    value = budget.hajimiri_lee(1.0e6, 0.2, 2.0e-22, 1.0e-12)
    expected = 10 * math.log10(0.04 * 2.0e-22 / (2 * 1e-24 * (2 * math.pi * 1e6) ** 2))
    assert value == pytest.approx(expected, abs=1e-9)
    assert budget.hajimiri_lee(2.0e6, 0.2, 2.0e-22, 1.0e-12) == pytest.approx(expected - 6.0206, abs=1e-3)


def test_second_order_loop_crossover_and_margin():
    icp, rz, c1, kvco, n = 300e-6, 20e3, 20e-12, 40e6, 12.0
    loop = budget.Loop(icp, rz, c1, 1e-20, kvco, n)
    gain = icp * (2 * math.pi * kvco / 2) / (2 * math.pi * n)
    omega = math.sqrt((gain**2 * rz**2 + math.sqrt(gain**4 * rz**4 + 4 * gain**2 / c1**2)) / 2)
    assert loop.crossover() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    margin = math.degrees(math.atan(omega * rz * c1)) - math.degrees(omega * budget.T_REF / 2)
    assert loop.phase_margin() == pytest.approx(margin, abs=1e-4)


def test_bandwidth_follows_pump_current():
    assert nominal_loop(560e-6).crossover() > 1.8 * nominal_loop(280e-6).crossover()


def test_white_phase_noise_integrates_to_its_jitter():
    frequency = np.logspace(4, math.log10(50e6), 4000)
    jitter = budget.rms_jitter(frequency, np.full_like(frequency, 1e-12), 1.2e9)
    expected = math.sqrt(1e-12 * (50e6 - 1e4)) / (2 * math.pi * 1.2e9)
    assert jitter == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.938e-12, rel=1e-3)


def test_mash_quantization_scales_with_the_step():
    frequency = np.logspace(4, math.log10(50e6), 4000)
    loop = nominal_loop()
    full = budget.mash_jitter(loop, 833e-12, frequency)
    half = budget.mash_jitter(loop, 417e-12, frequency)
    assert 12e-12 < full < 19e-12
    assert half / full == pytest.approx(417 / 833, rel=1e-6)


def test_trim_rule_and_its_limits():
    assert budget.chosen_trim(108, 12.0, 244) == 11
    assert budget.chosen_trim(40, 12.0, 244) == 31
    assert budget.chosen_trim(400, 12.0, 244) == 0
    with pytest.raises(budget.BudgetError):
        budget.chosen_trim(0, 12.0, 244)


def test_secant_kvco_from_a_count_difference():
    # 104 CK edges more over 10.24 us across 0.45 V is 45.14 MHz/V of tank frequency
    assert budget.secant_kvco(104) == pytest.approx(45.139e6, rel=1e-4)
    assert budget.secant_kvco(52) == pytest.approx(budget.secant_kvco(104) / 2, rel=1e-12)


def test_tap_pair_follows_the_search_count(tmp_path):
    params = tmp_path / "tt.txt"
    assert fit.main([str(CASE), str(params)]) == 0
    corner = budget.Corner(params)
    count = math.floor(corner.tank(7, 0.85)[0] / 2 * budget.SEARCH_WINDOW_S)
    assert corner.upper_taps(7, (count + 1) / 128.0)
    assert not corner.upper_taps(7, (count - 1) / 128.0)


def test_count_difference_counts_the_straddling_taps(tmp_path):
    params = tmp_path / "tt.txt"
    assert fit.main([str(CASE), str(params)]) == 0
    corner = budget.Corner(params)
    high_n = corner.tank(7, 1.10)[0] / 2 / budget.F_REF
    low_n = corner.tank(7, 0.60)[0] / 2 / budget.F_REF
    window = budget.COUNT_WINDOW_S / 2
    upper = math.floor(corner.tank(7, 1.15)[0] * window) - math.floor(corner.tank(7, 0.70)[0] * window)
    lower = math.floor(corner.tank(7, 1.00)[0] * window) - math.floor(corner.tank(7, 0.55)[0] * window)
    assert corner.count_difference(7, high_n) == upper
    assert corner.count_difference(7, low_n) == lower
    assert upper != lower


def shifted_params(tmp_path, name, temp, shift_hz, kvco_scale):
    blocks = json.loads(CASE.read_text())
    blocks["temp"] = temp
    rows = []
    for row in blocks["vco"]["f_vco_hz"]:
        middle = row[3]
        rows.append([middle + shift_hz + kvco_scale * (f - middle) for f in row])
    blocks["vco"]["f_vco_hz"] = rows
    source = tmp_path / f"{name}.json"
    source.write_text(json.dumps(blocks))
    out = tmp_path / f"{name}.txt"
    assert fit.main([str(source), str(out)]) == 0
    return budget.Corner(out)


def test_trim_at_one_extreme_and_run_at_the_other(tmp_path):
    cold = shifted_params(tmp_path, "cold", -40, 0.0, 1.0)
    hot = shifted_params(tmp_path, "hot", 125, 0.0, 0.8)
    same = budget.summary(budget.temperature_rows(cold, cold, 244))
    cold_trim = budget.summary(budget.temperature_rows(cold, hot, 244))
    hot_trim = budget.summary(budget.temperature_rows(hot, cold, 244))

    # A Kvco 20% lower when hot lowers the bandwidth when trimmed cold and raises it when trimmed hot
    assert cold_trim[0] == pytest.approx(same[0] * 0.8, rel=0.08)
    assert hot_trim[1] == pytest.approx(same[1] / 0.8, rel=0.08)
    assert cold_trim[1] < same[0] and hot_trim[0] > same[1]


def test_temperature_run_moves_the_lock_point(tmp_path):
    cold = shifted_params(tmp_path, "cold", -40, 0.0, 1.0)
    hot = shifted_params(tmp_path, "hot", 125, -10.0e6, 1.0)
    rows = budget.temperature_rows(cold, hot, 244)
    assert all(row["run_vctrl"] > row["vctrl"] + 0.05 for row in rows)
    rows = budget.temperature_rows(hot, cold, 244)
    assert all(row["run_vctrl"] < row["vctrl"] - 0.05 for row in rows)


def test_temperature_pair_in_the_wrong_order_fails(tmp_path, capsys):
    cold = tmp_path / "cold.txt"
    hot = tmp_path / "hot.txt"
    for path, temp in ((cold, -40), (hot, 125)):
        blocks = json.loads(CASE.read_text())
        blocks["temp"] = temp
        source = tmp_path / f"{path.stem}.json"
        source.write_text(json.dumps(blocks))
        assert fit.main([str(source), str(path)]) == 0
    assert budget.main([str(cold), "--cold", str(hot), "--hot", str(cold)]) == 1
    assert "--cold is at 125" in capsys.readouterr().err


def test_summary_picks_the_worst_in_either_order():
    rows = [{"bw": 1.7e6, "pm": 66.0}, {"bw": 2.3e6, "pm": 58.0}, {"bw": 2.0e6, "pm": 61.0}]
    for ordered in (rows, rows[::-1]):
        assert budget.summary(ordered) == (1.7e6, 2.3e6, 58.0)


def test_test_case_bandwidth_after_trim(tmp_path):
    params = tmp_path / "tt.txt"
    assert fit.main([str(CASE), str(params)]) == 0
    corner = budget.Corner(params)
    rows = budget.bandwidth_rows(corner, 244)
    low, high, margin = budget.summary(rows)
    assert 1.6e6 < low <= high < 2.4e6
    assert margin > 55.0


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(fit.FitError):
        budget.Corner(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("corner 1 tt\nrz 1 twenty\n")
    with pytest.raises(fit.FitError):
        budget.Corner(garbled)
    partial = tmp_path / "partial.txt"
    partial.write_text("corner 1 tt\nrz 1 23000\n")
    with pytest.raises(budget.BudgetError):
        budget.Corner(partial)


def case_corner(tmp_path, noise=None):
    blocks = json.loads(CASE.read_text())
    if noise:
        blocks["noise"].update(noise)
    source = tmp_path / "case.json"
    source.write_text(json.dumps(blocks))
    params = tmp_path / "case.txt"
    assert fit.main([str(source), str(params)]) == 0
    return budget.Corner(params)


def pump_section(table_f, density):
    """Pump noise that is the same at every trim"""
    return {"cp_in2": {"f_hz": table_f.tolist(), "a2_per_hz": density.tolist()},
            "cp_in2_trims": {"trim": [0, 16, 31], "a2_per_hz": [density.tolist()] * 3}}


def test_whole_sweep_keeps_narrow_peak(tmp_path):
    # A pump spectrum at 5 points a decade with one point 30 times up at 6.31 MHz
    table_f = np.logspace(3, 9, 31)
    flat = np.full(table_f.size, 4e-24)
    peaked = flat.copy()
    peak = int(np.argmin(abs(table_f - 6.31e6)))
    peaked[peak] *= 30.0
    corner = case_corner(tmp_path, pump_section(table_f, peaked))
    _, _, trim, loop = budget.nominal_loop(corner, 244)
    grid = budget.jitter_grid(corner)
    stored = corner.params["noise_cp_f"]
    assert np.all(np.isin(stored[(stored > 1e4) & (stored < 50e6)], grid))
    jitter, _ = budget.noise_sources(corner, loop, grid, trim)

    # Integrate the same straight log-log segments on a fine grid of their own
    fine = np.unique(np.concatenate([np.logspace(4, math.log10(50e6), 200001), table_f[(table_f > 1e4) & (table_f < 50e6)]]))
    density = budget.interpolated(fine, table_f, peaked)
    duty = float(corner.params["noise_cp_on"][0]) / budget.T_REF
    expected = budget.rms_jitter(fine, density * duty * loop.pump_shaping(fine), 1.2e9)
    assert jitter["pump"] == pytest.approx(expected, rel=2e-3)

    # The peak must count, and dropping its point as a 16-point table would lose it
    flat_corner = case_corner(tmp_path, pump_section(table_f, flat))
    flat_jitter, _ = budget.noise_sources(flat_corner, loop, budget.jitter_grid(flat_corner), trim)
    assert jitter["pump"] > 1.2 * flat_jitter["pump"]
    assert peak % 2 == 1


def test_varactor_bias_term_is_frequency_noise_at_the_tank(tmp_path):
    table_f = np.logspace(3, 9, 31)
    volts2 = np.full(table_f.size, (100e-9) ** 2)
    corner = case_corner(tmp_path, {"var_vn2": {"f_hz": table_f.tolist(), "v2_per_hz": volts2.tolist()},
                                    "var_kvco_hz_per_v": -40e6})
    _, _, trim, loop = budget.nominal_loop(corner, 244)
    frequency = budget.jitter_grid(corner)
    spectra, _ = budget.noise_spectra(corner, loop, frequency, trim)
    far = frequency > 30e6
    # Above the loop bandwidth the CK phase noise is (Kvb vn / f)^2 / 4
    expected = (40e6 * 100e-9) ** 2 / frequency[far] ** 2 / 4
    assert spectra["varactor_bias"][far] == pytest.approx(expected, rel=0.05)
    twice = case_corner(tmp_path, {"var_vn2": {"f_hz": table_f.tolist(), "v2_per_hz": (4 * volts2).tolist()},
                                   "var_kvco_hz_per_v": -40e6})
    one, _ = budget.noise_sources(corner, loop, frequency, trim)
    two, _ = budget.noise_sources(twice, loop, frequency, trim)
    assert two["varactor_bias"] == pytest.approx(2 * one["varactor_bias"], rel=1e-9)


def test_pump_noise_is_read_at_the_lock_trim(tmp_path):
    table_f = np.logspace(3, 9, 31)
    low, middle, high = np.full(table_f.size, 1e-24), np.full(table_f.size, 4e-24), np.full(table_f.size, 9e-24)
    section = {"cp_in2": {"f_hz": table_f.tolist(), "a2_per_hz": middle.tolist()},
               "cp_in2_trims": {"trim": [0, 16, 31], "a2_per_hz": [low.tolist(), middle.tolist(), high.tolist()]}}
    corner = case_corner(tmp_path, section)
    assert budget.pump_noise(corner.params, 6) == pytest.approx(np.full(table_f.size, 1e-24 + 6 / 16 * 3e-24))
    assert budget.pump_noise(corner.params, 16) == pytest.approx(middle)
    assert budget.pump_noise(corner.params, 31) == pytest.approx(high)
    with pytest.raises(budget.BudgetError):
        budget.pump_noise(corner.params, 32)

    # The pump term follows the noise at the trim, as the root of its power
    _, _, trim, loop = budget.nominal_loop(corner, 244)
    frequency = budget.jitter_grid(corner)
    jitter, _ = budget.noise_sources(corner, loop, frequency, trim)
    flat = case_corner(tmp_path, pump_section(table_f, middle))
    reference, _ = budget.noise_sources(flat, loop, frequency, trim)
    ratio = math.sqrt(float(budget.pump_noise(corner.params, trim)[0]) / 4e-24)
    assert jitter["pump"] == pytest.approx(ratio * reference["pump"], rel=1e-9)


@pytest.mark.parametrize("section", ["cp_in2_trims", "var_vn2"])
def test_missing_noise_section_fails_the_fit(tmp_path, section):
    blocks = json.loads(CASE.read_text())
    del blocks["noise"][section]
    source = tmp_path / "case.json"
    source.write_text(json.dumps(blocks))
    assert fit.main([str(source), str(tmp_path / "case.txt")]) == 1


def test_closed_loop_bandwidth_and_peaking():
    loop = nominal_loop()
    closed_bw, peaking = loop.closed_loop()
    assert abs(loop.reference_shaping(closed_bw) - 0.5) < 1e-6
    assert closed_bw > loop.crossover()
    grid = np.logspace(3, 9, 20001)
    assert peaking == pytest.approx(10 * math.log10(loop.reference_shaping(grid).max()), abs=0.01)
    assert peaking > 0
