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
