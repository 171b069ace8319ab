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


def write_load_file(path, caps, resistances):
    freq = tank_load.LOAD_FREQUENCY
    amplitude = tank_load.LOAD_AMPLITUDE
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
