"""Loop measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402


def square(frequency, delay, stop, step=1e-12, vdd=1.8, edge=50e-12):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    value = np.where(phase < 0.5, vdd, 0.0)
    # soften the edges so crossings fall between samples
    kernel = np.ones(int(edge / step)) / int(edge / step)
    return time, np.convolve(value, kernel, mode="same")


def test_crossings_find_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert measure.crossings(time, value, 1.5, rising=True) == pytest.approx([1.5])
    assert measure.crossings(time, value, 1.5, rising=False) == pytest.approx([2.5])


def test_crossings_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([1.0, 0.0, 2.0], [0.0, 1.0, 0.0], 0.5)


def test_lock_error_sign_and_size():
    ref = np.arange(20) * 10e-9
    late = ref + 15e-12
    early = ref - 15e-12
    assert measure.lock_error(ref, late) == pytest.approx(15e-12)
    assert measure.lock_error(ref, early) == pytest.approx(15e-12)
    assert measure.phase_errors(ref, late)[0] == pytest.approx(15e-12)
    assert measure.phase_errors(ref, early)[0] == pytest.approx(-15e-12)


def test_lock_error_picks_the_worst_in_either_order():
    ref = np.arange(20) * 10e-9
    fb = ref.copy()
    fb[-3] += 7e-12
    fb[-8] -= 19e-12
    assert measure.lock_error(ref, fb) == pytest.approx(19e-12)
    fb = ref.copy()
    fb[-3] -= 19e-12
    fb[-8] += 7e-12
    assert measure.lock_error(ref, fb) == pytest.approx(19e-12)


def test_lock_error_only_counts_the_last_cycles():
    ref = np.arange(30) * 10e-9
    fb = ref.copy()
    fb[5] += 1e-9
    assert measure.lock_error(ref, fb, cycles=10) == pytest.approx(0.0, abs=1e-15)


def test_lock_error_fails_on_a_missing_feedback_edge():
    ref = np.arange(20) * 10e-9
    fb = np.delete(ref, 15)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(ref, fb)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(ref[:5], ref[:5])


def test_frequency_error_of_a_clean_clock():
    time, value = square(1.2e9 * (1 + 50e-6), 0.3e-9, 60e-9)
    edges = measure.crossings(time, value, 0.9)
    error = measure.frequency_error_ppm(edges, 1.2e9)
    assert error == pytest.approx(50.0, abs=2.0)
    time, value = square(0.6e9, 0.3e-9, 60e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency_error_ppm(edges, 1.2e9) == pytest.approx(-0.5e6, rel=1e-3)


def test_frequency_refuses_too_few_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency_error_ppm([1e-9, 2e-9, 3e-9], 0.0)


def test_average_power_of_a_known_current():
    time = np.linspace(0.0, 100e-9, 1001)
    current = np.where(time < 50e-9, 10e-3, 20e-3)
    power = measure.average_power(time, current, 1.8, 0.0, 100e-9)
    assert power == pytest.approx(1.8 * 15e-3, rel=1e-2)
    assert measure.average_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(36e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 1.8, 100e-9, 50e-9)


def test_read_columns_fails_on_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-9 3 4\n")
    columns = measure.read_columns(good, ["a", "b"])
    assert columns["b"][1] == 4
    with pytest.raises(measure.MeasureError):
        measure.read_columns(good, ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n1e-9 nan 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(bad, ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-9 x 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", ["a", "b"])


def test_finite_guard():
    assert measure.finite("x", 1.0) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.finite("x", math.nan)
    with pytest.raises(measure.MeasureError):
        measure.finite("x", None)


def test_pchip_passes_its_points_and_follows_a_line():
    x = np.array([0.40, 0.55, 0.70, 0.85, 1.00])
    line = 2.3e9 + 40e6 * x
    assert measure.pchip(x, line, x) == pytest.approx(line)
    assert measure.pchip(x, line, [0.62])[0] == pytest.approx(2.3e9 + 40e6 * 0.62)
    with pytest.raises(measure.MeasureError):
        measure.pchip(x, line, [1.2])
    with pytest.raises(measure.MeasureError):
        measure.pchip(x[::-1], line, [0.6])


def test_solve_curve_finds_the_lock_voltage():
    x = np.array([0.40, 0.55, 0.70, 0.85, 1.00, 1.15, 1.30])
    curve = 2.36e9 + 50e6 * x
    assert measure.solve_curve(x, curve, 2.4e9) == pytest.approx(0.8, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.solve_curve(x, curve, 2.5e9)
    with pytest.raises(measure.MeasureError):
        measure.solve_curve(x, curve[::-1], 2.4e9)


def test_trailing_average():
    assert measure.trailing_average([1.0, 2.0, 3.0, 6.0], 2) == pytest.approx([1.5, 2.5, 4.5])
    with pytest.raises(measure.MeasureError):
        measure.trailing_average([1.0], 2)


def test_phase_rate_of_a_known_offset():
    time = np.linspace(0.0, 1e-6, 101)
    phase = 2.4e9 * (1 + 20e-6) * time
    assert measure.phase_rate_ppm(time, phase, 0.1e-6, 0.9e-6, 2.4e9) == pytest.approx(20.0, rel=1e-6)
    assert measure.phase_rate_ppm(time, phase, 0.1e-6, 0.9e-6, 1.2e9) == pytest.approx(1e6 + 40.0, rel=1e-6)
    slow = 2.4e9 * (1 - 20e-6) * time
    assert measure.phase_rate_ppm(time, slow, 0.1e-6, 0.9e-6, 2.4e9) == pytest.approx(-20.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.phase_rate_ppm(time, phase, 0.9e-6, 0.1e-6, 2.4e9)
    with pytest.raises(measure.MeasureError):
        measure.phase_rate_ppm(time, phase, 0.5e-6, 2e-6, 2.4e9)


def test_settled_needs_every_part_of_the_criterion():
    quiet = np.full(200, 3e-12)
    assert measure.settled(quiet, 2.0)
    assert not measure.settled(quiet, 12.0)
    assert not measure.settled(quiet, -12.0)
    late = quiet.copy()
    late[-4] = 25e-12
    assert not measure.settled(late, 2.0)
    early = quiet.copy()
    early[-4] = -25e-12
    assert not measure.settled(early, 2.0)
    drifting = np.concatenate([np.full(136, 3e-12), np.full(64, 6e-12)])
    assert not measure.settled(drifting, 2.0)
    assert not measure.settled(quiet[:100], 2.0)
    with pytest.raises(measure.MeasureError):
        measure.settled(np.concatenate([quiet[:-1], [np.nan]]), 2.0)


def test_settled_without_phase_limit_accepts_a_steady_offset():
    offset = np.full(200, -25e-12)
    assert not measure.settled(offset, 2.0)
    assert measure.settled(offset, 2.0, phase_limit=None)
    drifting = np.concatenate([np.full(136, -25e-12), np.full(64, -28e-12)])
    assert not measure.settled(drifting, 2.0, phase_limit=None, drift_limit=2e-12)


def decaying_step(peak, tau, cycles=600, step_cycle=100, period=10e-9):
    times = np.arange(cycles) * period
    k = np.arange(cycles) - step_cycle
    errors = np.where(k < 0, 0.0, peak * (k * period / tau) * np.exp(1 - k * period / tau))
    return times, errors, step_cycle * period


def test_step_response_peak_and_settling():
    times, errors, step = decaying_step(-400e-12, 0.3e-6)
    result = measure.step_response(times, errors, step, window=1, band=20e-12)
    assert result["peak_raw_s"] == pytest.approx(-400e-12, rel=1e-3)
    assert result["peak_avg_s"] == pytest.approx(-400e-12, rel=1e-3)
    # x e^(1-x) falls to 0.05 at x = 5.75, 1.73 us after the step
    assert result["settle_s"] == pytest.approx(1.73e-6, abs=0.02e-6)
    slower = measure.step_response(*decaying_step(-400e-12, 0.6e-6, cycles=900), window=1, band=20e-12)
    assert slower["settle_s"] == pytest.approx(2 * result["settle_s"], rel=0.03)


def test_step_response_averages_and_keeps_the_sign():
    times, errors, step = decaying_step(300e-12, 0.3e-6)
    averaged = measure.step_response(times, errors, step, window=64, band=20e-12)
    assert 0 < averaged["peak_avg_s"] < averaged["peak_raw_s"]
    assert averaged["peak_raw_s"] == pytest.approx(300e-12, rel=1e-3)


def test_step_response_settles_to_a_final_offset():
    times, errors, step = decaying_step(-400e-12, 0.3e-6)
    offset = np.where(times >= step, 50e-12, 0.0)
    result = measure.step_response(times, errors + offset, step, window=1, band=20e-12)
    assert result["final_s"] == pytest.approx(50e-12, abs=1e-12)
    assert result["settle_s"] == pytest.approx(1.73e-6, abs=0.02e-6)
    flipped = measure.step_response(times, -errors - offset, step, window=1, band=20e-12)
    assert flipped["final_s"] == pytest.approx(-50e-12, abs=1e-12)
    assert flipped["peak_raw_s"] == pytest.approx(350e-12, rel=1e-3)


def test_step_response_refuses_a_record_that_has_not_settled():
    times, errors, step = decaying_step(-400e-12, 3e-6)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, errors, step, window=1)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, errors, times[0], window=1)
    with pytest.raises(measure.MeasureError):
        measure.step_response(times, errors[:-1], step)


def test_percent_of():
    assert measure.percent_of(110.0, 100.0) == pytest.approx(10.0)
    assert measure.percent_of(90.0, 100.0) == pytest.approx(10.0)
    assert measure.percent_of(-100.0, 100.0) == pytest.approx(200.0)
    assert measure.percent_of(50.0, 100.0) != measure.percent_of(100.0, 50.0)
    with pytest.raises(measure.MeasureError):
        measure.percent_of(1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.percent_of(math.nan, 1.0)


def test_count_error_sees_a_missing_or_extra_edge():
    ref = np.arange(11) * 10e-9
    assert measure.count_error(ref, ref + 20e-12, -5e-9, 105e-9) == 0
    assert measure.count_error(ref, np.delete(ref, 4), -5e-9, 105e-9) == -1
    assert measure.count_error(ref, np.sort(np.append(ref, 42e-9)), -5e-9, 105e-9) == 1
    with pytest.raises(measure.MeasureError):
        measure.count_error(ref, ref, 105e-9, -5e-9)
    with pytest.raises(measure.MeasureError):
        measure.count_error(ref, ref, 200e-9, 300e-9)


def test_filter_rc_of_a_known_network():
    frequency = np.array([1e6, 1e7, 1e8])
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * 0.7e-12 + 1 / (23e3 + 1 / (1j * omega * 20e-12))
    values = measure.filter_rc(frequency, admittance)
    assert values["rz_ohm"] == pytest.approx(23e3, rel=1e-6)
    assert values["c1_f"] == pytest.approx(20e-12, rel=1e-6)
    assert values["c2_f"] == pytest.approx(0.7e-12, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.filter_rc(frequency, 1j * omega * 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.filter_rc(frequency[:2], admittance[:2])


def test_feedback_phase_errors_take_out_the_modulator_share():
    import settle
    period = 1.0 / settle.F_REF
    count = 2.0 / settle.F_NOMINAL
    ref = 5e-9 + np.arange(300) * period
    step_time = ref[40] - period / 2

    # first-order ratios with the step's mean, and feedback edges that follow them exactly
    accumulator, ratios = 0.0, []
    for _ in range(400):
        accumulator += settle.FRAC / 65536
        ratios.append(4 + int(accumulator >= 1.0))
        accumulator -= int(accumulator >= 1.0)
    surplus = np.concatenate([[0.0], np.cumsum(8 + np.array(ratios) - settle.N_STEP)])
    fb = ref + np.where(np.arange(300) > 40, surplus[np.clip(np.arange(300) - 40, 0, None)], 0.0) * count
    edge, errors = settle.feedback_phase_errors(ref, fb, step_time, ratios)
    assert edge == pytest.approx(ref[40])
    assert np.max(np.abs(np.diff(errors))) < 0.02 * count

    # a late feedback edge reads as a positive lag of the same size
    _, late = settle.feedback_phase_errors(ref, fb + 5e-12, step_time, ratios)
    assert late - errors == pytest.approx(np.full(ref.size, 5e-12), abs=1e-15)

    # a short table or a missing edge must fail
    with pytest.raises(measure.MeasureError):
        settle.feedback_phase_errors(ref, fb, step_time, ratios[:100])
    with pytest.raises(measure.MeasureError):
        settle.feedback_phase_errors(ref, np.delete(fb, 120), step_time, ratios)


def test_model_step_time_is_read_from_its_log_line():
    import loop
    text = "  pll_model: N stepped from 12.000000 to 12.059998 at 1.005 us\n  tb: done at 4.100 us\n"
    assert loop.step_time(text) == pytest.approx(1.005e-6)
    with pytest.raises(measure.MeasureError):
        loop.step_time("  tb: done at 4.100 us\n")
    with pytest.raises(measure.MeasureError):
        loop.step_time(text + text)


def test_figures_judge_only_the_measured_window():
    import loop
    period = 10e-9
    time, refclk = square(100e6, 5e-9 + period / 2, 150e-9)
    _, early_fb = square(100e6, 5e-9 + period / 2 + 30e-12, 150e-9)
    _, late_fb = square(100e6, 5e-9 + period / 2 + 5e-12, 150e-9)
    _, ck = square(1.2e9, 0.0, 150e-9)
    fb = np.where(time < 40e-9, early_fb, late_fb)
    columns = {"time": time, "refclk": refclk, "fb": fb, "ck": ck, "isupply": np.full(time.size, -5e-3)}

    # the 30 ps cycles before the window are left out, and the whole record keeps them
    values = loop.figures(columns, 1.8, 10, first=3)
    assert values["lock_err_ps"] == pytest.approx(5.0, abs=1.5)
    assert values["init_err_ps"] == pytest.approx(30.0, abs=1.5)
    assert loop.figures(columns, 1.8, 10, first=0)["lock_err_ps"] == pytest.approx(30.0, abs=1.5)
    assert values["power_analog_mw"] == pytest.approx(9.0)
    with pytest.raises(measure.MeasureError):
        loop.figures(columns, 1.8, 10, first=6)


def test_operating_point_is_read_from_the_log():
    import loop
    text = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Initial Transient Solution",
        "--------------------------",
        "",
        "Node                                   Voltage",
        "----                                   -------",
        "vdd                                        1.8",
        "xbias.nb                               0.81052",
        "outp                                   1.803",
        "l.xvco.xv_n4.lcg#branch            6.49996e-14",
        "",
        "No. of Data Rows : 19",
    ])
    values = loop.solution(text)
    assert values == {"vdd": 1.8, "xbias.nb": 0.81052, "outp": 1.803}
    assert loop.stepped(text)
    assert not loop.stepped(text.replace("Starting dynamic gmin stepping", ""))

    # a log without the table, or with an empty one, must fail
    with pytest.raises(measure.MeasureError):
        loop.solution("Note: Simulation executed from .control section\n")
    with pytest.raises(measure.MeasureError):
        loop.solution("Initial Transient Solution\n\nNode Voltage\n---- -------\n\n")


def test_hints_are_renamed_into_the_whole_ip(tmp_path):
    import loop
    bench = loop.Bench(tmp_path, "header.spice", "cells.spice", 1.8, "tt")
    bench.add_hints({"xbias.nb": 0.81, "ibias_cp": 0.64, "vctrl": 0.94, "excess": 0.0, "vdd": 1.8})
    bench.add_hints({"ibias_cp": 0.50, "outp": 1.8, "xmmd.fo0": 1.8})
    assert bench.hints == {"xdut.xbias.nb": 0.81, "xdut.ibias_cp": 0.64, "vctrl": 0.94, "xdut.outp": 1.8,
                           "xdut.xmmd.fo0": 1.8}

    # nodes that .ic holds are left out of the guesses
    line = bench.hint_file("start", bench.held(("outp", "outn")))
    text = (tmp_path / "start_hints.spice").read_text()
    assert line == ".include start_hints.spice"
    assert ".nodeset v(xdut.xbias.nb)=0.81" in text
    assert "xdut.outp" not in text and "v(vctrl)" not in text and "xmmd.fo0" in text


def test_detector_phases_fit_the_model_table():
    import blocks
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import fit
    order = blocks.detector_order(blocks.PHASES_S, blocks.WIDE_S)
    phases = sorted(order)
    assert 3 <= len(phases) <= fit.MODEL_POINTS
    assert phases[0] <= -fit.MODULATOR_REACH_S and phases[-1] >= fit.MODULATOR_REACH_S
    assert max(np.diff(phases)) <= 250e-12 + 1e-15

    # no two cycles beyond 0.4 ns of one sign in a row, as the modulator never gives them
    for before, after in zip(order, order[1:]):
        assert not (abs(before) > 0.4e-9 and abs(after) > 0.4e-9 and before * after > 0)


def test_shifted_lock_moves_the_curve_by_the_measured_offset():
    print("a point 1 MHz slow at 0.85 V moves the lock point up by 1 MHz of tuning")
    import loop
    vctrl = np.array([0.55, 0.70, 0.85, 1.00, 1.15])
    freq = 2.4e9 + 50e6 * (vctrl - 0.85)
    assert loop.shifted_lock(vctrl, freq, 0.85, 2.4e9 - 1e6, 2.4e9) == pytest.approx(0.87, abs=1e-4)
    assert loop.shifted_lock(vctrl, freq, 0.85, 2.4e9 + 1e6, 2.4e9) == pytest.approx(0.83, abs=1e-4)
    # a point taken away from the lock voltage carries its own offset, not its distance
    assert loop.shifted_lock(vctrl, freq, 0.70, freq[1] - 1e6, 2.4e9) == pytest.approx(0.87, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        loop.shifted_lock(vctrl, freq, 0.85, 2.3e9, 2.4e9)
