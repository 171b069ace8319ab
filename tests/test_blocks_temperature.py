"""Temperature and tap measurement tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import blocks  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def analysis_log(*temps):
    return "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps)


# Analysis temperature

def test_check_temperature_passes_a_log_at_the_set_temperature():
    blocks.check_temperature("tune0", analysis_log(-40.0, -40.0), -40.0)
    blocks.check_temperature("tune0", analysis_log(125.0), 125.0)


@pytest.mark.parametrize("temps", [(27.0, 125.0), (125.0, 27.0), (-125.0,)])
def test_check_temperature_fails_when_any_analysis_ran_elsewhere(temps):
    with pytest.raises(MeasureError):
        blocks.check_temperature("tune0", analysis_log(*temps), 125.0)


def test_check_temperature_fails_on_a_missing_or_garbled_line():
    with pytest.raises(MeasureError):
        blocks.check_temperature("pump", "Circuit: * Pump current\n", 27.0)
    with pytest.raises(MeasureError):
        blocks.check_temperature("pump", "Doing analysis at TEMP = hot and TNOM = 27\n", 27.0)


def test_override_puts_the_temperature_after_the_header(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lpf vctrl force vdd vss\n.ends\n")
    base = blocks.Context(tmp_path / "header.spice", netlist, tmp_path / "run", 1.8, "tt", 27)
    assert not any(line.startswith(".temp") for line in base.includes())
    cold = base.at_temperature(-40, tmp_path / "cold")
    lines = cold.includes()
    assert lines[-1] == ".temp -40"
    assert lines.index(".temp -40") > lines.index(f".include {base.header}")
    assert cold.temp == -40.0 and cold.workdir == (tmp_path / "cold").resolve()


# Ladder taps

def test_read_taps_reads_five_rising_voltages():
    text = "".join(f"vtap_{index} = {value}\n" for index, value in enumerate((0.548, 0.701, 0.852, 1.003, 1.151)))
    assert blocks.read_taps(text) == pytest.approx([0.548, 0.701, 0.852, 1.003, 1.151])


def test_read_taps_fails_on_a_falling_or_missing_tap():
    swapped = "".join(f"vtap_{index} = {value}\n" for index, value in enumerate((0.548, 0.852, 0.701, 1.003, 1.151)))
    with pytest.raises(MeasureError):
        blocks.read_taps(swapped)
    with pytest.raises(MeasureError):
        blocks.read_taps("vtap_0 = 0.548\nvtap_1 = 0.701\n")


# Trim at one extreme, run at the other

def budget_values(cold_trim, hot_trim):
    values = {}
    for order, (low, high, margin) in (("cold_trim_hot_run", cold_trim), ("hot_trim_cold_run", hot_trim)):
        values.update({f"bw_{order}_low_mhz": low, f"bw_{order}_high_mhz": high, f"pm_{order}_min_deg": margin})
    return values


@pytest.mark.parametrize("swap", [False, True])
def test_cross_figures_take_the_worst_of_both_orders(swap):
    first, second = (1.62, 2.10, 61.0), (1.71, 2.31, 58.5)
    if swap:
        first, second = second, first
    rows = dict(model.cross_figures(budget_values(first, second)))
    assert rows["bw_cross_min_mhz"] == pytest.approx(1.62)
    assert rows["bw_cross_max_mhz"] == pytest.approx(2.31)
    assert rows["pm_cross_min_deg"] == pytest.approx(58.5)


def test_cross_figures_fail_when_an_order_is_missing_or_not_a_number():
    values = budget_values((1.62, 2.10, 61.0), (1.71, 2.31, 58.5))
    del values["pm_hot_trim_cold_run_min_deg"]
    with pytest.raises(model.StepError):
        model.cross_figures(values)
    values = model.figures("bw_cold_trim_hot_run_low_mhz = nan\nbw_hot_trim_cold_run_low_mhz = 1.7\n")
    with pytest.raises(model.StepError):
        model.cross_figures(values)


def test_temperature_run_refuses_a_corner_other_than_tt(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lpf vctrl force vdd vss\n.ends\n")
    env = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path / "run",
           "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "125"}
    for name, value in env.items():
        monkeypatch.setenv(name, str(value))
    assert model.temperatures() == 1


# Tables

def test_tables_fit_the_model_and_reach_the_window_and_the_rails():
    assert len(blocks.VCTRL_POINTS) <= blocks.MODEL_POINTS
    assert max(high - low for low, high in zip(blocks.VCTRL_POINTS, blocks.VCTRL_POINTS[1:])) <= 0.15 + 1e-9
    assert {0.55, 0.70, 0.85, 1.00, 1.15} <= set(blocks.VCTRL_POINTS)
    for vdd in (1.71, 1.8, 1.89):
        points = blocks.pump_points(vdd)
        assert len(points) <= blocks.MODEL_POINTS and 0.85 in points
        assert points[0] == pytest.approx(0.05) and points[-1] == pytest.approx(vdd - 0.05)
    assert blocks.pump_points(1.8)[-1] == pytest.approx(1.75)


def test_pump_points_fail_on_a_supply_that_folds_them():
    with pytest.raises(MeasureError):
        blocks.pump_points(1.3)
