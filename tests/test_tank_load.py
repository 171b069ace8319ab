"""Tank load and step correction"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import tank_load  # noqa: E402


def drive_record(freq, amplitude, conductance, susceptance, periods=40, steps=50, divided=0.0):
    time = np.arange(int(periods * steps) + 1) / (freq * steps)
    omega = 2 * math.pi * freq
    current = amplitude * (conductance * np.sin(omega * time) + susceptance * np.cos(omega * time))
    # add a component at half the drive, as a dividing load draws
    current += divided * np.sin(0.5 * omega * time + 0.4)
    return time, current


# Fundamental admittance

def test_admittance_of_a_known_load():
    print("a 74 fF, 28 kOhm load at 2.4 GHz")
    freq = 2.4e9
    susceptance = 2 * math.pi * freq * 74e-15
    time, current = drive_record(freq, 0.3, 1 / 28e3, susceptance, divided=2e-4)
    value = measure.fundamental_admittance(time, current, 0.3, freq)
    assert value.imag / (2 * math.pi * freq) == pytest.approx(74e-15, rel=1e-3)
    assert 1 / value.real == pytest.approx(28e3, rel=1e-3)


def test_admittance_follows_the_sign_of_the_drive():
    print("the same load driven in antiphase reads the same")
    freq = 2.4e9
    time, current = drive_record(freq, -0.3, 2e-5, 1e-3)
    value = measure.fundamental_admittance(time, current, -0.3, freq)
    assert value == pytest.approx(complex(2e-5, 1e-3), rel=1e-3)
    wrong = measure.fundamental_admittance(time, current, 0.3, freq)
    assert wrong.imag < 0


def test_admittance_refuses_short_or_garbled_records():
    print("a record under two periods, a zero drive and a NaN fail")
    time, current = drive_record(2.4e9, 0.3, 1e-5, 1e-3, periods=1.5)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_admittance(time, current, 0.3, 2.4e9)
    time, current = drive_record(2.4e9, 0.3, 1e-5, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.fundamental_admittance(time, current, 0.0, 2.4e9)
    current[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.fundamental_admittance(time, current, 0.3, 2.4e9)


def write_load_file(path, caps, resistances, amplitude=tank_load.LOAD_AMPLITUDE):
    freq = tank_load.LOAD_FREQUENCY
    columns = []
    for sign, cap, res in zip((1, -1), caps, resistances):
        time, current = drive_record(freq, sign * amplitude, 1 / res, 2 * math.pi * freq * cap,
                                     periods=tank_load.LOAD_CYCLES, steps=tank_load.LOAD_STEPS)
        # ngspice writes the source current out of the load
        columns.append(-current)
    np.savetxt(path, np.column_stack([time, *columns]))


def test_load_file_gives_the_mean_of_both_inputs(tmp_path):
    print("unequal inputs of 70 and 78 fF read as 74 fF")
    path = tmp_path / "load.txt"
    write_load_file(path, (70e-15, 78e-15), (25e3, 35e3))
    cap, res = tank_load.admittance(path)
    assert cap == pytest.approx(74e-15, rel=1e-3)
    assert res == pytest.approx(1 / (0.5 / 25e3 + 0.5 / 35e3), rel=1e-3)
    write_load_file(path, (78e-15, 70e-15), (35e3, 25e3))
    assert tank_load.admittance(path)[0] == pytest.approx(74e-15, rel=1e-3)


def test_load_file_refuses_a_gain_or_a_garbled_file(tmp_path):
    print("a negative resistance, a missing file and a wrong column count fail")
    path = tmp_path / "load.txt"
    write_load_file(path, (74e-15, 74e-15), (-25e3, 25e3))
    with pytest.raises(measure.MeasureError):
        tank_load.admittance(path)
    with pytest.raises(measure.MeasureError):
        tank_load.admittance(tmp_path / "missing.txt")
    np.savetxt(path, np.zeros((200, 2)))
    with pytest.raises(measure.MeasureError):
        tank_load.admittance(path)


def test_load_lines_refuse_a_zero_load():
    print("a zero capacitance is not a load")
    assert any("7.40000e-14" in line for line in tank_load.load_lines(74e-15, 28e3))
    with pytest.raises(measure.MeasureError):
        tank_load.load_lines(0.0, 28e3)


def test_load_table_reads_each_run_at_its_own_amplitude(tmp_path):
    print("runs at 0.2, 0.4 and 0.6 V read 72, 70 and 68 fF, and the base is the 0.4 V run")
    paths = {}
    for amplitude, cap in ((0.6, 68e-15), (0.2, 72e-15), (0.4, 70e-15)):
        paths[amplitude] = tmp_path / f"load_{amplitude}.txt"
        write_load_file(paths[amplitude], (cap, cap), (30e3, 30e3), amplitude)
    table = tank_load.load_table(paths)
    assert table["amplitudes"] == [0.2, 0.4, 0.6]
    assert table["caps"] == pytest.approx([72e-15, 70e-15, 68e-15], rel=1e-3)
    assert table["base"][0] == pytest.approx(70e-15, rel=1e-3)
    del paths[0.4]
    with pytest.raises(measure.MeasureError):
        tank_load.load_table(paths)


def test_cap_at_follows_the_table_and_its_outer_slopes():
    print("a table falling 10 fF/V then 5 fF/V, read between, at and beyond its points")
    amplitudes, caps = [0.2, 0.4, 0.6], [72e-15, 70e-15, 69e-15]
    assert tank_load.cap_at(amplitudes, caps, 0.3) == pytest.approx(71e-15, rel=1e-9)
    assert tank_load.cap_at(amplitudes, caps, 0.5) == pytest.approx(69.5e-15, rel=1e-9)
    assert tank_load.cap_at(amplitudes, caps, 0.4) == pytest.approx(70e-15, rel=1e-9)
    assert tank_load.cap_at(amplitudes, caps, 0.15) == pytest.approx(72.5e-15, rel=1e-9)
    assert tank_load.cap_at(amplitudes, caps, 0.7) == pytest.approx(68.5e-15, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        tank_load.cap_at(amplitudes, caps, 0.05)
    with pytest.raises(measure.MeasureError):
        tank_load.cap_at([0.4, 0.2, 0.6], caps, 0.3)
    with pytest.raises(measure.MeasureError):
        tank_load.cap_at(amplitudes, caps, float("nan"))


def test_sensitivity_must_pull_the_tank_down():
    print("5 fF more a side that lowers 2.4 GHz by 600 ppm reads -1.2e11 per farad")
    value = tank_load.sensitivity(2.4e9, 2.4e9 * (1 - 600e-6), 5e-15)
    assert value == pytest.approx(-600e-6 / 5e-15, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        tank_load.sensitivity(2.4e9 * (1 - 600e-6), 2.4e9, 5e-15)
    with pytest.raises(measure.MeasureError):
        tank_load.sensitivity(0.0, 2.4e9, 5e-15)


def test_swing_correction_moves_each_point_by_its_own_load():
    print("a larger swing with less load reads higher, and more so at a higher frequency")
    amplitudes, caps = [0.2, 0.4, 0.6], [72e-15, 70e-15, 68e-15]
    sensitivity = -600e-6 / 5e-15
    same = tank_load.swing_corrected(2.4e9, 0.4, amplitudes, caps, 70e-15, sensitivity, 2.4e9)
    assert same == pytest.approx(2.4e9, rel=1e-12)
    up = tank_load.swing_corrected(2.4e9, 0.6, amplitudes, caps, 70e-15, sensitivity, 2.4e9)
    assert up / 2.4e9 - 1 == pytest.approx(240e-6, rel=1e-6)
    down = tank_load.swing_corrected(2.4e9, 0.2, amplitudes, caps, 70e-15, sensitivity, 2.4e9)
    assert down / 2.4e9 - 1 == pytest.approx(-240e-6, rel=1e-6)
    high = tank_load.swing_corrected(2.64e9, 0.6, amplitudes, caps, 70e-15, sensitivity, 2.4e9)
    assert high / 2.64e9 - 1 == pytest.approx(240e-6 * 1.21, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        tank_load.swing_corrected(2.4e9, 0.6, amplitudes, [72e-15, 70e-15, 60e-15], 70e-15, 10 * sensitivity,
                                  2.4e9)


def test_swing_is_a_quarter_of_the_differential_peak_to_peak():
    print("a 1 V peak-to-peak difference is 0.25 V a side, and a short record fails")
    time_s = np.arange(0, 40e-9, 1e-12)
    value = np.sin(2 * math.pi * 1e9 * time_s)
    assert tank_load.swing_a_side(time_s, 0.5 * value, 10, 20) == pytest.approx(0.25, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        tank_load.swing_a_side(time_s[:5000], value[:5000], 10, 20)


# Step correction

def reading(f0, step, coefficient=3.0):
    return f0 * (1 - coefficient * (f0 * step) ** 2)


def test_richardson_recovers_the_zero_step_frequency():
    print("readings at a step and half of it give the frequency at zero step")
    step = 1 / (2.4e9 * 50)
    f0 = 2.2454e9
    converged = measure.richardson(reading(f0, step), reading(f0, step / 2))
    assert converged == pytest.approx(f0, rel=1e-6)
    assert measure.step_coefficient(reading(f0, step), reading(f0, step / 2), step) == pytest.approx(3.0, rel=1e-2)


def test_correction_scales_with_the_frequency_squared():
    print("a point at another frequency is corrected by its own error")
    step = 1 / (2.4e9 * 50)
    coefficient = measure.step_coefficient(reading(2.4e9, step), reading(2.4e9, step / 2), step)
    for f0 in (2.08e9, 2.6e9):
        assert float(measure.step_corrected(reading(f0, step), step, coefficient)) == pytest.approx(f0, rel=2e-7)


def test_step_check_stands_within_50_ppm():
    print("a reading that repeats within 50 ppm is not corrected, one that moves either way is")
    step = 1 / (2.4e9 * 50)
    shift, coefficient = measure.step_check(2.4e9, 2.4e9 * (1 + 40e-6), step)
    assert shift == pytest.approx(40, rel=1e-6) and coefficient == 0
    shift, coefficient = measure.step_check(2.4e9, 2.4e9 * (1 + 800e-6), step)
    assert shift == pytest.approx(800, rel=1e-6) and coefficient > 0
    shift, coefficient = measure.step_check(2.4e9 * (1 + 800e-6), 2.4e9, step)
    assert shift < -700 and coefficient < 0


def test_step_check_refuses_a_bad_reading():
    print("a zero or NaN reading fails")
    with pytest.raises(measure.MeasureError):
        measure.step_check(0.0, 2.4e9, 1e-11)
    with pytest.raises(measure.MeasureError):
        measure.step_check(2.4e9, float("nan"), 1e-11)
    with pytest.raises(measure.MeasureError):
        measure.step_corrected([2.4e9, -1.0], 1e-11, 3.0)
