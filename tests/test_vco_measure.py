"""VCO bench measurements"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import vco  # noqa: E402


def sine(freq, cycles, steps=50, phase=0.3):
    time_s = np.arange(int(cycles * steps)) / (freq * steps)
    return time_s, np.sin(2 * math.pi * freq * time_s + phase)


# Frequency by count

def test_frequency_of_a_known_sine():
    print("frequency of a 2.4 GHz sine")
    time_s, value = sine(2.4e9, 60)
    assert vco.frequency_by_count(time_s, value, 30, 20) == pytest.approx(2.4e9, rel=1e-5)


def test_frequency_counts_only_rising_crossings():
    print("a 2.2 GHz sine is not read at twice its frequency")
    time_s, value = sine(2.2e9, 60)
    assert vco.frequency_by_count(time_s, value, 10, 20) == pytest.approx(2.2e9, rel=1e-5)
    assert vco.crossings(time_s, value, rising=False).size == vco.crossings(time_s, value).size


def test_frequency_skips_the_settling_cycles():
    print("settling cycles at another frequency are left out")
    slow_t, slow = sine(1.0e9, 10.25, phase=0.0)
    fast_t, fast = sine(2.5e9, 40, phase=math.pi / 2)
    time_s = np.concatenate([slow_t, slow_t[-1] + 1e-12 + fast_t])
    value = np.concatenate([slow, fast])
    assert vco.frequency_by_count(time_s, value, 12, 20) == pytest.approx(2.5e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    print("a short record fails")
    time_s, value = sine(2.4e9, 30)
    with pytest.raises(vco.MeasureError):
        vco.frequency_by_count(time_s, value, 30, 20)


def test_crossings_reject_garbled_input():
    print("garbled waveforms fail")
    with pytest.raises(vco.MeasureError):
        vco.crossings([0.0, 1.0, 0.5], [0.0, 1.0, -1.0])
    with pytest.raises(vco.MeasureError):
        vco.crossings([0.0, 1.0], [0.0, float("nan")])
    with pytest.raises(vco.MeasureError):
        vco.crossings([0.0, 1.0], [0.0])


def test_window_mean():
    print("average supply current over a window")
    time_s = np.linspace(0, 1, 101)
    value = np.where(time_s < 0.5, 1.0, 3.0)
    assert vco.window_mean(time_s, value, 0.6, 1.0) == pytest.approx(3.0)
    assert vco.window_mean(time_s, time_s, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(vco.MeasureError):
        vco.window_mean(time_s, value, 0.5, 0.5)


# Overlap

def test_overlap_of_two_spans():
    print("overlap of two code spans")
    assert vco.overlap_pct((2.30, 2.34), (2.33, 2.37)) == pytest.approx(25.0)
    assert vco.overlap_pct((2.33, 2.37), (2.30, 2.34)) == pytest.approx(25.0)
    assert vco.overlap_pct((2.30, 2.34), (2.35, 2.39)) == pytest.approx(-25.0)


def test_overlap_divides_by_the_wider_span():
    print("overlap uses the wider span")
    assert vco.overlap_pct((2.30, 2.34), (2.32, 2.40)) == pytest.approx(25.0)
    assert vco.overlap_pct((2.32, 2.40), (2.30, 2.34)) == pytest.approx(25.0)


def test_overlap_min_picks_the_worst_pair_in_either_order():
    print("worst overlap in both orders")
    spans = [(2.30, 2.34), (2.33, 2.37), (2.35, 2.39)]
    assert vco.overlap_min(spans) == pytest.approx(25.0)
    assert vco.overlap_min(spans[::-1]) == pytest.approx(25.0)
    spans = [(2.30, 2.34), (2.31, 2.35), (2.34, 2.38)]
    assert vco.overlap_min(spans) == pytest.approx(25.0)


def test_overlap_rejects_a_falling_span():
    print("a span that does not rise fails")
    with pytest.raises(vco.MeasureError):
        vco.overlap_pct((2.34, 2.30), (2.33, 2.37))
    with pytest.raises(vco.MeasureError):
        vco.overlap_min([(2.30, 2.34)])


# Tuning slopes

GRID = np.round(np.arange(0.35, 1.3501, 0.05), 3)


def test_slopes_of_a_straight_line():
    print("local and secant slope of a 40 MHz/V line")
    freq = 2.4e9 + 40e6 * (GRID - 0.85)
    assert vco.local_slope(GRID, freq, 0.85) == pytest.approx(40e6, rel=1e-9)
    assert vco.secant_slope(GRID, freq, 0.55, 1.00) == pytest.approx(40e6, rel=1e-9)
    ratios = vco.local_secant_ratios(GRID, freq, [0.56, 0.85, 1.15])
    assert ratios == pytest.approx([1.0, 1.0, 1.0], rel=1e-9)


def test_slope_sign_follows_the_curve():
    print("a falling curve gives a negative gain")
    freq = 2.4e9 - 40e6 * (GRID - 0.85)
    assert vco.local_slope(GRID, freq, 0.85) == pytest.approx(-40e6, rel=1e-9)
    assert vco.secant_slope(GRID, freq, 0.70, 1.15) == pytest.approx(-40e6, rel=1e-9)


def test_lock_point_picks_the_taps_of_the_calibration():
    print("lock points up to 0.85 V use taps 0.55 and 1.00 V, higher ones 0.70 and 1.15 V")
    assert vco.tap_pair(0.56) == (0.55, 1.00)
    assert vco.tap_pair(0.85) == (0.55, 1.00)
    assert vco.tap_pair(0.86) == (0.70, 1.15)
    assert vco.tap_pair(1.15) == (0.70, 1.15)


def test_quadratic_gives_known_edge_ratios():
    print("a parabola gives known ratios at both window edges")
    freq = 2.4e9 + 40e6 * (GRID - 0.85) + 10e6 * (GRID - 0.85) ** 2
    assert vco.local_slope(GRID, freq, 0.6) == pytest.approx(35e6, rel=1e-9)
    # local 40 + 20 (v - 0.85) MHz/V, secant 40 + 10 (high + low - 1.7) MHz/V
    low_edge = (40.0 - 20.0 * 0.29) / (40.0 - 10.0 * 0.15)
    high_edge = (40.0 + 20.0 * 0.30) / (40.0 + 10.0 * 0.15)
    ratios = vco.local_secant_ratios(GRID, freq, [0.56, 0.775, 1.15])
    assert ratios == pytest.approx([low_edge, 1.0, high_edge], rel=1e-6)
    assert vco.local_secant_ratios(GRID, freq, [1.15, 0.56]) == pytest.approx([high_edge, low_edge], rel=1e-6)


def test_secant_needs_rising_taps():
    print("a secant with its taps swapped fails")
    freq = 2.4e9 + 40e6 * (GRID - 0.85)
    with pytest.raises(vco.MeasureError):
        vco.secant_slope(GRID, freq, 1.00, 0.55)


def test_band_that_does_not_rise_fails():
    print("a band whose frequency falls at a control step fails")
    vco.rising("code 3", [2.30e9, 2.32e9, 2.34e9])
    with pytest.raises(vco.MeasureError):
        vco.rising("code 3", [2.30e9, 2.35e9, 2.34e9])


def test_slopes_reject_bad_grids():
    print("short, repeated or out-of-range grids fail")
    freq = 2.4e9 + 40e6 * (GRID - 0.85)
    with pytest.raises(vco.MeasureError):
        vco.local_slope(GRID[:3], freq[:3], 0.4)
    with pytest.raises(vco.MeasureError):
        vco.local_slope(GRID, freq, 1.5)
    repeated = GRID.copy()
    repeated[1] = repeated[0]
    with pytest.raises(vco.MeasureError):
        vco.local_slope(repeated, freq, 0.85)
    garbled = freq.copy()
    garbled[5] = float("inf")
    with pytest.raises(vco.MeasureError):
        vco.value_at(GRID, garbled, 0.6)


# vctrl admittance

def test_admittance_rc():
    print("0.3 pF in parallel with 10 MOhm at 1 MHz")
    cap, res = 0.3e-12, 10e6
    omega = 2 * math.pi * 1e6
    c_out, r_out = vco.admittance_rc(1e6, 1 / res, omega * cap)
    assert c_out == pytest.approx(cap)
    assert r_out == pytest.approx(res)


def test_admittance_rejects_a_wrong_sign():
    print("an admittance that is not a lossy capacitance fails")
    with pytest.raises(vco.MeasureError):
        vco.admittance_rc(1e6, -1e-7, 2e-6)
    with pytest.raises(vco.MeasureError):
        vco.admittance_rc(1e6, 1e-7, -2e-6)
    with pytest.raises(vco.MeasureError):
        vco.admittance_rc(1e6, float("nan"), 2e-6)


# Bench output

def test_figure_reads_a_printed_value():
    print("figures are read from the ngspice log")
    text = "pair_gm = 0.0244724\ntank_rp = 260.996\n"
    assert vco.figure(text, "pair_gm") == pytest.approx(0.0244724)
    with pytest.raises(vco.MeasureError):
        vco.figure(text, "ac_real")
    with pytest.raises(vco.MeasureError):
        vco.figure("ac_real = \n", "ac_real")
    with pytest.raises(vco.MeasureError):
        vco.figure("ac_real = nan\n", "ac_real")


def test_read_point_rejects_missing_and_short_files(tmp_path):
    print("missing or short waveform files fail")
    with pytest.raises(vco.MeasureError):
        vco.read_point(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("0 0 0\n1e-12 1 0\n")
    with pytest.raises(vco.MeasureError):
        vco.read_point(short)


# Frozen band drift

import drift  # noqa: E402


def line(slope_hz_per_v, offset_hz, shift_v=0.0):
    vctrl = np.round(np.arange(0.25, 1.46, 0.1), 3)
    return vctrl, offset_hz + slope_hz_per_v * (vctrl - shift_v)


def test_control_for_a_known_line():
    print("a 40 MHz/V line reaches 2.404 GHz at 0.85 V")
    vctrl, freq = line(40e6, 2.37e9)
    assert drift.control_for(vctrl, freq, 2.37e9 + 40e6 * 0.85) == pytest.approx(0.85, abs=1e-9)


def test_control_for_rejects_bad_curves():
    print("falling, short, garbled and out-of-range curves fail")
    vctrl, freq = line(40e6, 2.37e9)
    with pytest.raises(drift.MeasureError):
        drift.control_for(vctrl, freq[::-1], 2.39e9)
    with pytest.raises(drift.MeasureError):
        drift.control_for(vctrl[:1], freq[:1], 2.39e9)
    with pytest.raises(drift.MeasureError):
        drift.control_for(vctrl, np.where(vctrl > 0.8, np.nan, freq), 2.39e9)
    with pytest.raises(drift.MeasureError):
        drift.control_for(vctrl, freq, 2.5e9)


def test_movement_follows_a_shifted_curve_with_its_sign():
    print("a curve shifted 0.1 V right needs 0.1 V more control, and the reverse needs 0.1 V less")
    cold = line(40e6, 2.37e9)
    hot = line(40e6, 2.37e9, shift_v=0.1)
    cases = drift.movements({"cold": cold, "hot": hot}, [0.56, 1.15])
    assert cases[("cold", 0.56, "hot")] == pytest.approx(0.1, abs=1e-9)
    assert cases[("hot", 1.15, "cold")] == pytest.approx(-0.1, abs=1e-9)


def test_worst_picks_the_largest_movement_in_either_order():
    print("the worst case is the largest magnitude, whichever comes first")
    assert drift.worst({"a": 0.05, "b": -0.09})[1] == pytest.approx(-0.09)
    assert drift.worst({"b": -0.09, "a": 0.05})[1] == pytest.approx(-0.09)
    assert drift.worst({"a": 0.09, "b": -0.05})[1] == pytest.approx(0.09)
    with pytest.raises(drift.MeasureError):
        drift.worst({})


# Divider drive

def divided(fin, vdd, fail_cycle=None, stop_cycle=None):
    """CK at fin/2 from the drive start, turning to a wrong period at fail_cycle input cycles."""
    cycles = vco.DRIVE_HOLD + math.log(vco.DRIVE_START / vco.DRIVE_FLOOR) / vco.DRIVE_RATE + 2
    time_s = np.arange(int(cycles * 50)) / (fin * 50)
    phase = 2 * math.pi * fin / 2 * time_s
    if fail_cycle is not None:
        late = time_s > fail_cycle / fin
        phase = np.where(late, 2 * math.pi * fin / 2 * fail_cycle / fin
                         + 2 * math.pi * 0.7 * fin * (time_s - fail_cycle / fin), phase)
    value = vdd / 2 + vdd / 2 * np.sin(phase + 0.2)
    if stop_cycle is not None:
        value = np.where(time_s > stop_cycle / fin, vdd, value)
    return time_s, value


def test_least_swing_is_the_drive_at_the_first_wrong_period():
    print("a divider that starts toggling at 1.4 fin/2 after 150 input cycles")
    fin, vdd = 2.2e9, 1.8
    time_s, ck = divided(fin, vdd, fail_cycle=150)
    least = vco.least_swing(time_s, {"ck": ck, "ck90": ck}, fin, vdd)
    expected = vco.DRIVE_START * math.exp(-vco.DRIVE_RATE * (150 - vco.DRIVE_HOLD))
    assert least == pytest.approx(expected, rel=0.03)


def test_least_swing_of_a_stuck_output():
    print("an output that stops toggling after 100 input cycles")
    fin, vdd = 2.4e9, 1.8
    time_s, ck = divided(fin, vdd)
    _, stuck = divided(fin, vdd, stop_cycle=100)
    least = vco.least_swing(time_s, {"ck": ck, "ck90": stuck}, fin, vdd)
    expected = vco.DRIVE_START * math.exp(-vco.DRIVE_RATE * (100 - vco.DRIVE_HOLD))
    assert least == pytest.approx(expected, rel=0.03)


def test_least_swing_of_a_divider_that_never_fails_is_the_floor():
    print("a divider that divides to the end of the run")
    fin, vdd = 2.4e9, 1.8
    time_s, ck = divided(fin, vdd)
    assert vco.least_swing(time_s, {"ck": ck, "ck90": ck}, fin, vdd) == pytest.approx(vco.DRIVE_FLOOR, rel=0.03)


def test_least_swing_fails_when_the_hold_does_not_divide():
    print("a divider that fails at the full drive")
    fin, vdd = 2.4e9, 1.8
    time_s, ck = divided(fin, vdd, fail_cycle=16)
    with pytest.raises(vco.MeasureError, match="misses an edge"):
        vco.least_swing(time_s, {"ck": ck, "ck90": ck}, fin, vdd)


def test_drive_margin_interpolates_the_least_swing():
    print("margin of 200 mV over a least swing between 100 and 80 mV")
    margins = vco.drive_margins([(2.1e9, 0.2), (2.3e9, 0.2)], [2.1e9, 2.5e9], [0.1, 0.08])
    assert margins[0] == pytest.approx(20 * math.log10(2.0))
    assert margins[1] == pytest.approx(20 * math.log10(0.2 / 0.09))


def test_drive_margin_outside_the_sweep_fails():
    print("a tuning point beyond the drive sweep")
    with pytest.raises(vco.MeasureError, match="outside the drive sweep"):
        vco.drive_margins([(2.6e9, 0.2)], [2.1e9, 2.5e9], [0.1, 0.08])


# Start-up margin

def parallel_tank(resistance, f_peak, inductance=2e-9, count=vco.STARTUP_SWEEP[2]):
    """Real part of a parallel RLC's impedance over the start-up sweep."""
    low, high, _ = vco.STARTUP_SWEEP
    freq = np.linspace(low, high, count)
    omega = 2 * math.pi * freq
    cap = 1 / ((2 * math.pi * f_peak) ** 2 * inductance)
    admittance = 1 / resistance + 1j * (omega * cap - 1 / (omega * inductance))
    return freq, np.real(1 / admittance)


def test_tank_peak_of_a_parallel_tank():
    print("a 250 ohm tank at 2.2 GHz read from the coarse sweep")
    freq, real = parallel_tank(250.0, 2.2e9)
    rp, fp = vco.tank_peak(freq, real)
    assert rp == pytest.approx(250.0, rel=2e-3)
    assert fp == pytest.approx(2.2e9, rel=2e-3)


def test_tank_peak_between_sweep_points():
    print("a peak halfway between two points is still read")
    low, high, count = vco.STARTUP_SWEEP
    step = (high - low) / (count - 1)
    middle = low + 12.5 * step
    freq, real = parallel_tank(180.0, middle)
    assert np.min(np.abs(freq - middle)) == pytest.approx(step / 2)
    rp, fp = vco.tank_peak(freq, real)
    assert rp == pytest.approx(180.0, rel=2e-3)
    assert fp == pytest.approx(middle, rel=2e-3)


def test_tank_peak_at_the_sweep_end_fails():
    print("a tank that peaks beyond the sweep fails")
    freq, real = parallel_tank(250.0, 3.5e9)
    with pytest.raises(vco.MeasureError, match="sweep end"):
        vco.tank_peak(freq, real)


def test_tank_peak_rejects_garbled_input():
    print("short, unequal, falling, negative or non-finite sweeps fail")
    freq, real = parallel_tank(250.0, 2.2e9)
    with pytest.raises(vco.MeasureError):
        vco.tank_peak(freq[:2], real[:2])
    with pytest.raises(vco.MeasureError):
        vco.tank_peak(freq, real[:-1])
    with pytest.raises(vco.MeasureError):
        vco.tank_peak(freq[::-1], real)
    with pytest.raises(vco.MeasureError):
        vco.tank_peak(freq, -real)
    garbled = real.copy()
    garbled[3] = float("nan")
    with pytest.raises(vco.MeasureError):
        vco.tank_peak(freq, garbled)


def test_worst_margin_picks_the_smallest_in_either_order():
    print("the worst margin and its code and vctrl, whichever comes first")
    margins = {(0, 0.4): 3.1, (15, 0.4): 1.6, (15, 1.3): 1.7}
    assert vco.worst_margin(margins) == (1.6, 15, 0.4)
    assert vco.worst_margin(dict(reversed(list(margins.items())))) == (1.6, 15, 0.4)
    assert vco.worst_margin({(3, 1.3): 2.0, (4, 0.4): 2.5}) == (2.0, 3, 1.3)
    assert vco.worst_margin({(4, 0.4): 2.5, (3, 1.3): 2.0}) == (2.0, 3, 1.3)


def test_worst_margin_rejects_missing_and_bad_values():
    print("no margins, a negative margin or a nan fails")
    with pytest.raises(vco.MeasureError):
        vco.worst_margin({})
    with pytest.raises(vco.MeasureError):
        vco.worst_margin({(0, 0.4): 2.0, (1, 0.4): -1.0})
    with pytest.raises(vco.MeasureError):
        vco.worst_margin({(0, 0.4): float("nan")})


def test_coil_factor_follows_the_metal():
    print("the coil's metal at +0.35%/K about 27 C")
    assert vco.coil_factor(27) == pytest.approx(1.0)
    assert vco.coil_factor(125) == pytest.approx(1.343)
    assert vco.coil_factor(-40) == pytest.approx(0.7655)
    with pytest.raises(vco.MeasureError):
        vco.coil_factor(-400)


def write_tank(path, resistance, f_peak, gm=0.02, coil=1.41):
    freq, real = parallel_tank(resistance, f_peak)
    np.savetxt(path, np.column_stack([freq, real, np.full(freq.size, gm), np.full(freq.size, coil)]))


def test_read_tank_gives_peak_gm_and_coil(tmp_path):
    print("a tank file with gm and coil columns")
    path = tmp_path / "tank.txt"
    write_tank(path, 220.0, 2.3e9, gm=0.018, coil=1.894)
    rp, fp, gm, coil = vco.read_tank(path)
    assert rp == pytest.approx(220.0, rel=2e-3)
    assert fp == pytest.approx(2.3e9, rel=2e-3)
    assert gm == pytest.approx(0.018)
    assert coil == pytest.approx(1.894)
    assert gm * rp / 2 == pytest.approx(1.98, rel=3e-3)


def test_read_tank_rejects_missing_short_and_garbled_files(tmp_path):
    print("missing, short or garbled tank files fail")
    with pytest.raises(vco.MeasureError):
        vco.read_tank(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    write_tank(short, 220.0, 2.3e9)
    short.write_text("\n".join(short.read_text().splitlines()[:10]) + "\n")
    with pytest.raises(vco.MeasureError):
        vco.read_tank(short)
    moving = tmp_path / "moving.txt"
    freq, real = parallel_tank(220.0, 2.3e9)
    np.savetxt(moving, np.column_stack([freq, real, np.linspace(0.01, 0.02, freq.size), np.full(freq.size, 1.41)]))
    with pytest.raises(vco.MeasureError, match="gm"):
        vco.read_tank(moving)


def test_startup_deck_loads_the_tank_as_the_top_does():
    print("the start-up deck holds divq, both buffers, the wire estimates and every point twice")
    text = vco.startup_deck("header.spice", "cells.spice", 1.71, 125)
    assert "xdivq outp outn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd 0 divq" in text
    assert "xbuffb ip in fbclk ibias_fb vdd 0 cml2cmos" in text
    assert "xbufdmy qp qn dmy ibias_dmy vdd 0 cml2cmos" in text
    assert "cfbclk fbclk 0 45f" in text
    assert "cw_outp outp 0 8f" in text and "cw_outn outn 0 8f" in text
    assert "coil_value * 1.343000" in text
    for code, vctrl in vco.startup_points():
        assert text.count(vco.startup_name(code, vctrl, False)) == 1
        assert text.count(vco.startup_name(code, vctrl, True)) == 1
    assert len(vco.startup_points()) == 32
