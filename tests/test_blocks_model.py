"""Model bench figure tests"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import model  # noqa: E402


def params(**values):
    table = {"corner": "tt"}
    table.update({name: np.array(value, dtype=float) for name, value in values.items()})
    return table


def test_figures_reads_name_value_lines_only():
    text = "fit: reading x\nlock_us = 21.5\nband 3 vctrl 0.8\nrelock_us = nan\nbw_low_mhz = 1.9e0\n"
    values = model.figures(text)
    assert values["lock_us"] == pytest.approx(21.5)
    assert values["bw_low_mhz"] == pytest.approx(1.9)
    assert math.isnan(values["relock_us"])
    with pytest.raises(model.StepError):
        model.needed(values, "relock_us", "relock_step")
    with pytest.raises(model.StepError):
        model.needed(values, "pm_min_deg", "budget")


@pytest.mark.parametrize("order", [0, 1])
def test_shift_takes_the_largest_relative_difference_in_either_order(order):
    committed = params(rz=[23000.0], c1=[20e-12], vco_band_3=[2.40e9, 2.45e9], pfd_excess=[1.0])
    fresh = params(rz=[23230.0], c1=[20e-12], vco_band_3=[2.40e9, 2.45e9 * 1.02], pfd_excess=[9.0])
    if order:
        committed["rz"], fresh["rz"] = np.array([23230.0]), np.array([23000.0])
    name, shift = model.shift_pct(fresh, committed)
    assert name == "vco_band_3"
    assert shift == pytest.approx(2.0)


def test_shift_fails_when_a_key_parameter_is_missing_or_resized():
    committed = params(rz=[23000.0], c2=[2e-13])
    with pytest.raises(model.StepError):
        model.shift_pct(params(rz=[23000.0]), committed)
    with pytest.raises(model.StepError):
        model.shift_pct(params(rz=[23000.0], c2=[2e-13, 3e-13]), committed)
    with pytest.raises(model.StepError):
        model.shift_pct(params(foo=[1.0]), params(foo=[1.0]))
