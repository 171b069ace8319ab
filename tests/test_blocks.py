"""Block measurement tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402
from measure import MeasureError  # noqa: E402


def sine(freq, cycles, steps=50, phase=0.0):
    t = np.arange(int(cycles * steps)) / (freq * steps)
    return t, np.sin(2 * math.pi * freq * t + phase)


# Tuning

def test_tank_frequency_reads_a_known_sine():
    t, v = sine(2.4e9, 30, phase=-0.3)
    assert blocks.tank_frequency(t, v, 6, 12) == pytest.approx(2.4e9, rel=1e-5)


def test_tank_frequency_fails_on_a_short_run():
    t, v = sine(2.4e9, 10)
    with pytest.raises(MeasureError):
        blocks.tank_frequency(t, v, 6, 12)


def test_lock_point_interpolates_and_rejects_a_falling_curve():
    vctrl = [0.4, 0.85, 1.3]
    assert blocks.lock_point(vctrl, [2.38e9, 2.40e9, 2.42e9], 2.41e9) == pytest.approx(1.075)
    assert blocks.lock_point(vctrl, [2.41e9, 2.42e9, 2.43e9], 2.40e9) is None
    with pytest.raises(MeasureError):
        blocks.lock_point(vctrl, [2.42e9, 2.40e9, 2.38e9], 2.40e9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_band_takes_the_lock_point_nearest_0p85_in_either_order(order):
    vctrl = [0.4, 1.3]
    curves = {3: [2.391e9, 2.436e9], 4: [2.355e9, 2.400e9]}
    bands = [list(curves)[index] for index in order]
    band, point = blocks.choose_band(bands, vctrl, [curves[b] for b in bands])
    assert band == 3
    assert point == pytest.approx(0.58)
    curves[4] = [2.365e9, 2.410e9]
    band, point = blocks.choose_band(bands, vctrl, [curves[b] for b in bands])
    assert band == 4
    assert point == pytest.approx(1.1)


def test_choose_band_fails_when_no_band_reaches_the_target():
    with pytest.raises(MeasureError):
        blocks.choose_band([0, 1], [0.4, 1.3], [[2.5e9, 2.6e9], [2.45e9, 2.55e9]])


def test_admittance_gives_capacitance_and_resistance():
    cap, res = blocks.admittance_rc(1e6, complex(1e-9, 2 * math.pi * 1e6 * 4.9e-13))
    assert cap == pytest.approx(4.9e-13)
    assert res == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        blocks.admittance_rc(1e6, complex(-1e-9, 3e-6))


# Pump and detector

def test_cycle_charge_integrates_signed_pulses():
    t = np.arange(0, 30e-9, 1e-12)
    current = np.where((t % 10e-9) < 200e-12, 330e-6, 0.0) - np.where(((t - 5e-9) % 10e-9) < 100e-12, 330e-6, 0.0)
    charge = blocks.cycle_charge(t, current, [0.0, 10e-9], 10e-9)
    assert charge == pytest.approx([33e-15, 33e-15], rel=2e-2)
    up_only = blocks.cycle_charge(t, np.where((t % 10e-9) < 200e-12, 330e-6, 0.0), [0.0], 10e-9)
    assert up_only[0] == pytest.approx(66e-15, rel=2e-2)
    with pytest.raises(MeasureError):
        blocks.cycle_charge(t, current, [25e-9], 10e-9)


def test_detector_order_reads_each_wide_phase_after_the_other_sign():
    order = blocks.detector_order([50e-12, -50e-12, 0.0], [1e-9, 0.5e-9])
    assert order == [-50e-12, 0.0, 50e-12, 0.5e-9, -0.5e-9, 1e-9, -1e-9]
    assert blocks.detector_order([-50e-12, 0.0, 50e-12], []) == [-50e-12, 0.0, 50e-12]
    with pytest.raises(MeasureError):
        blocks.detector_order([-50e-12, 0.0, 50e-12], [30e-12])
    with pytest.raises(MeasureError):
        blocks.detector_order([0.0, 15e-12, 50e-12], [1e-9])
    with pytest.raises(MeasureError):
        blocks.detector_order([-50e-12, 50e-12], [1e-9])


def test_charge_table_sorts_by_phase_in_either_order():
    phase = [-15e-12, 0.0, 15e-12, 0.5e-9, -0.5e-9]
    charge = [-4.5e-15, -0.6e-15, 3.2e-15, 125e-15, -124e-15]
    sorted_phase, sorted_charge = blocks.charge_table(phase, charge)
    assert list(sorted_phase) == [-0.5e-9, -15e-12, 0.0, 15e-12, 0.5e-9]
    assert list(sorted_charge) == [-124e-15, -4.5e-15, -0.6e-15, 3.2e-15, 125e-15]
    again_phase, again_charge = blocks.charge_table(phase[::-1], charge[::-1])
    assert list(again_phase) == list(sorted_phase) and list(again_charge) == list(sorted_charge)


def test_charge_table_fails_on_a_repeated_or_garbled_point():
    with pytest.raises(MeasureError):
        blocks.charge_table([0.0, 1e-9, 1e-9 + 1e-14], [0.0, 250e-15, 200e-15])
    with pytest.raises(MeasureError):
        blocks.charge_table([0.0, 1e-9, -1e-9], [0.0, float("nan"), -250e-15])
    with pytest.raises(MeasureError):
        blocks.charge_table([0.0, 1e-9, -1e-9], [0.0, 250e-15])


def test_pulse_width_reads_the_first_pulse_after_a_time():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 2.2e-9), 1.8, 0.0) + np.where((t > 6e-9) & (t < 6.5e-9), 1.8, 0.0)
    assert blocks.pulse_widths(t, v, 0.9, 1e-9) == pytest.approx(0.2e-9, abs=2e-12)
    assert blocks.pulse_widths(t, v, 0.9, 3e-9) == pytest.approx(0.5e-9, abs=2e-12)
    with pytest.raises(MeasureError):
        blocks.pulse_widths(t, v, 0.9, 7e-9)


def test_edge_delay_takes_the_latest_earlier_edge():
    start = np.arange(10) * 833e-12
    assert blocks.edge_delay(start, start[2:] + 50e-12, 400e-12) == pytest.approx(50e-12)
    with pytest.raises(MeasureError):
        blocks.edge_delay(start, start + 500e-12, 400e-12)


# Impulse sensitivity

def kicked_edges(period, kicks, shifts):
    edges = np.arange(200) * period / 2
    lag = np.zeros_like(edges)
    for kick, shift in zip(kicks, shifts):
        lag[edges > kick] -= shift * period / (2 * math.pi)
    return edges, edges + lag


def test_phase_shifts_reads_the_sign_and_size_of_each_kick():
    period = 1 / 2.4e9
    kicks = 10 * period + np.arange(20) * 4.05 * period
    shifts = 0.004 * np.cos(np.arange(20))
    ref, kicked = kicked_edges(period, kicks, shifts)
    measured = blocks.phase_shifts(ref, kicked, kicks, period)
    assert measured == pytest.approx(shifts, abs=1e-9)


def test_phase_shifts_fails_on_unequal_crossings():
    period = 1 / 2.4e9
    kicks = 10 * period + np.arange(20) * 4.05 * period
    ref, kicked = kicked_edges(period, kicks, np.full(20, 0.001))
    with pytest.raises(MeasureError):
        blocks.phase_shifts(ref, kicked[:-1], kicks, period)


def test_rising_phase_and_isf_moments_of_a_known_function():
    period = 1.0
    rising = np.arange(100.0)
    kicks = 5 + np.arange(24) * (4 + 1 / 24)
    phase = blocks.rising_phase(rising, kicks, period)
    assert phase[1] == pytest.approx(2 * math.pi / 24)
    gamma = 0.1 + 0.5 * np.cos(phase)
    rms, mean = blocks.isf_moments(phase, gamma)
    assert rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.5 ** 2 / 2), rel=1e-2)
    assert mean == pytest.approx(0.1, abs=1e-3)


def test_isf_moments_fails_on_a_gap_in_the_cycle():
    phase = np.linspace(0, math.pi, 20)
    with pytest.raises(MeasureError):
        blocks.isf_moments(phase, np.cos(phase))


def test_folded_tank_noise_adds_white_carrier_noise_and_scaled_flicker():
    freq = np.logspace(3, 10, 36)
    density = 1e-21 + 1e-13 / freq
    offsets = freq[freq <= 1e8]
    folded, carrier = blocks.folded_tank_noise(freq, density, 2.4e9, 0.7, 0.07, offsets)
    assert carrier == pytest.approx(1e-21 + 1e-13 / 2.4e9, rel=1e-2)
    assert folded == pytest.approx(carrier + 0.01 * density[: offsets.size], rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.folded_tank_noise(freq[:20], density[:20], 2.4e9, 0.7, 0.07, offsets[:5])


# Filter, force and files

def test_filter_values_recover_rz_c1_and_c2():
    freq = np.logspace(1, 8, 71)
    s = 2j * math.pi * freq
    admittance = s * 0.2e-12 + 1 / (23e3 + 1 / (s * 20e-12))
    rz, c1, c2, leak = blocks.filter_values(freq, admittance)
    assert rz == pytest.approx(23e3, rel=1e-2)
    assert c1 == pytest.approx(20e-12, rel=1e-2)
    assert c2 == pytest.approx(0.2e-12, rel=2e-2)
    assert leak < 1e-12
    rz, c1, c2, leak = blocks.filter_values(freq, admittance + 4e-12)
    assert rz == pytest.approx(23e3, rel=1e-2)
    assert c2 == pytest.approx(0.2e-12, rel=2e-2)
    assert leak == pytest.approx(4e-12, rel=2e-2)


def test_filter_values_fail_on_a_plain_resistor():
    freq = np.logspace(1, 8, 71)
    with pytest.raises(MeasureError):
        blocks.filter_values(freq, np.full(freq.size, 1e-4, dtype=complex))


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settle_figures_of_an_exponential_step(direction):
    t = np.linspace(0, 10e-6, 20001)
    tau = 0.8e-6
    start, target = 0.85, 0.85 + direction * 0.45
    v = np.where(t < 1e-6, start, target + (start - target) * np.exp(-(t - 1e-6) / tau))
    found_tau, settle = blocks.settle_figures(t, v, 1e-6, target, 2e-3)
    assert found_tau == pytest.approx(tau, rel=1e-2)
    assert settle == pytest.approx(tau * math.log(0.45 / 2e-3), rel=1e-2)


def test_settle_figures_fail_when_the_output_does_not_settle():
    t = np.linspace(0, 2e-6, 2001)
    v = np.where(t < 1e-6, 0.7, 1.15 - 0.45 * np.exp(-(t - 1e-6) / 1e-6))
    with pytest.raises(MeasureError):
        blocks.settle_figures(t, v, 1e-6, 1.15, 2e-3)


def test_read_table_and_figure_fail_on_garbled_input(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 2\n1 2\n")
    with pytest.raises(MeasureError):
        blocks.read_table(path, 3)
    with pytest.raises(MeasureError):
        blocks.read_table(tmp_path / "missing.txt", 3)
    with pytest.raises(MeasureError):
        blocks.figure("vctrl_g = 1e-9\n", "vctrl_b")
    with pytest.raises(MeasureError):
        blocks.figure("vctrl_g = nan\n", "vctrl_g")
    with pytest.raises(MeasureError):
        blocks.figure("vctrl_g = 1\nvctrl_g = 2\n", "vctrl_g")
    assert blocks.figure("x\nvctrl_g = 2.5e-9\n", "vctrl_g") == pytest.approx(2.5e-9)


def test_check_log_fails_on_an_ngspice_error():
    with pytest.raises(MeasureError):
        blocks.check_log("deck", "Error: unknown subckt vco\n", 0)
    with pytest.raises(MeasureError):
        blocks.check_log("deck", "", 1)
    blocks.check_log("deck", "Warning: vds out of range for model\n", 0)


def test_shorter_steps_scales_only_the_tran_steps():
    deck = "* title\ntran 8.0e-12 1e-8 0 8.0e-12\nwrdata a.txt v(x)\n"
    lines = blocks.shorter_steps(deck).splitlines()
    assert lines[1].split() == ["tran", "7.2000e-12", "1e-8", "0", "7.2000e-12"]
    assert lines[2] == "wrdata a.txt v(x)"
    assert blocks.shorter_steps("tran 2p 7e-8 0 10p\n").split() == ["tran", "1.8000e-12", "7e-8", "0", "9.0000e-12"]
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(MeasureError):
        blocks.spice_number("ten")
