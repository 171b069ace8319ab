#!/usr/bin/env python3
"""Loop model cases in Icarus"""
import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100.0e6
PHASE_LIMIT_S = 20.0e-12
FREQUENCY_LIMIT_PPM = 10.0
AVERAGE_CYCLES = 64
CHANGE_CYCLES = 256
FREQUENCY_CYCLES = 10


class SimError(Exception):
    pass


def word(n):
    """Split N into NINT and FRAC as the registers take them"""
    whole = math.floor(n)
    frac = int(round((n - whole) * 65536))
    if frac == 65536:
        whole, frac = whole + 1, 0
    return whole, frac


CASES = {
    "cold_11p7": {"n": 11.7, "cycles": 6000},
    "cold_12": {"n": 12.0, "cycles": 6000},
    "cold_12p3": {"n": 12.3, "cycles": 6000},
    "relock_step": {"n": 12.0, "frac_mode": True, "step_to": 12.06, "cycles": 7000},
    "step_from_lock": {},
}


def read_csv(path):
    try:
        data = np.genfromtxt(path, delimiter=",", names=True)
    except (OSError, ValueError) as error:
        raise SimError(f"cannot read {path}: {error}") from None
    needed = ("t_s", "phase_err_s", "vctrl_v", "f_ck_hz", "lock")
    if data.dtype.names is None or any(name not in data.dtype.names for name in needed):
        raise SimError(f"{path} lacks a column of {needed}")
    if data.size < CHANGE_CYCLES + AVERAGE_CYCLES:
        raise SimError(f"{path} holds only {data.size} reference cycles")
    if not np.all(np.isfinite(data["phase_err_s"])):
        raise SimError(f"{path} holds a phase error that is not a number")
    return data


def moving_average(values, length):
    kernel = np.ones(length) / length
    average = np.full(len(values), np.nan)
    average[length - 1:] = np.convolve(values, kernel, mode="valid")
    return average


def lock_criteria(phase, f_ck, n, fractional):
    """Per-cycle pass flags for phase and frequency, as the lock rows judge them"""
    target = n * F_REF
    if fractional:
        average = moving_average(phase, AVERAGE_CYCLES)
        change = np.full(len(phase), np.nan)
        change[CHANGE_CYCLES:] = average[CHANGE_CYCLES:] - average[:-CHANGE_CYCLES]
        ppm = np.abs(change) / (CHANGE_CYCLES / F_REF) * 1.0e6
        phase_ok = np.abs(average) <= PHASE_LIMIT_S
        return phase_ok & (ppm <= FREQUENCY_LIMIT_PPM), average, ppm
    frequency = moving_average(f_ck, FREQUENCY_CYCLES)
    ppm = np.abs(frequency - target) / target * 1.0e6
    phase_ok = np.abs(phase) <= PHASE_LIMIT_S
    return phase_ok & (ppm <= FREQUENCY_LIMIT_PPM), phase, ppm


def first_settled(times, passing, start_s):
    """First time after start_s from which every cycle passes to the end of the run"""
    passing = np.where(np.isnan(passing.astype(float)), False, passing)
    failing = np.nonzero(~passing & (times >= start_s))[0]
    if len(failing) == 0:
        index = int(np.searchsorted(times, start_s))
    else:
        index = int(failing[-1]) + 1
    if index >= len(times) - CHANGE_CYCLES:
        return None
    return times[index]


def run_icarus(out, name, plusargs, params):
    build = out / f"{name}.vvp"
    sources = [ROOT / "model" / "pll_model_tb.sv", ROOT / "model" / "pll_model.sv"]
    sources += sorted((ROOT / "rtl").glob("*.sv"))
    if not (ROOT / "rtl" / "pll_ctrl.sv").exists():
        raise SimError("rtl/pll_ctrl.sv is missing")
    command = ["iverilog", "-g2012", "-s", "pll_model_tb", "-o", str(build)] + [str(s) for s in sources]
    print(f"sim: compiling {len(sources)} sources", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimError("iverilog failed:\n" + result.stderr)
    csv = out / f"{name}.csv"
    arguments = ["vvp", "-n", str(build), f"+params={params}", f"+csv={csv}", "+no_ck"] + plusargs
    print("sim: running " + " ".join(arguments[3:]), flush=True)
    wall = time.time()
    log_lines = []
    with subprocess.Popen(arguments, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            log_lines.append(line)
            print("  " + line.rstrip(), flush=True)
    (out / f"{name}.log").write_text("".join(log_lines))
    if process.returncode != 0 or any("FATAL" in line or "ERROR" in line for line in log_lines):
        raise SimError(f"vvp failed with code {process.returncode}")
    if not any(line.startswith("tb: done") for line in log_lines):
        raise SimError("the testbench did not finish")
    print(f"sim: Icarus took {time.time() - wall:.1f} s", flush=True)
    return csv, log_lines


def event_time(log_lines, prefix, last=False):
    times = [float(line.split(" at ")[1].split()[0]) * 1.0e-6 for line in log_lines if line.startswith(prefix)]
    if not times:
        return None
    return times[-1] if last else times[0]


def report(figures):
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.4g}")
        else:
            print(f"{name} = {value}")


def cold_or_relock(name, case, args):
    n = case["n"]
    fractional = case.get("frac_mode", False) or n != round(n)
    nint, frac = word(n)
    plusargs = [f"+cycles={case['cycles']}", f"+nint={nint}", f"+frac={frac}", f"+frac_en={int(fractional)}"]
    if "step_to" in case:
        step_nint, step_frac = word(case["step_to"])
        plusargs += ["+step_after_lock_us=10", f"+step_nint={step_nint}", f"+step_frac={step_frac}"]
    csv, log_lines = run_icarus(args.out, name, plusargs, args.params)
    data = read_csv(csv)
    times = data["t_s"]
    start = event_time(log_lines, "tb: sequencer start", last=True)
    if start is None:
        raise SimError("the log gives no sequencer start")

    figures = {}
    step_time = event_time(log_lines, "tb: fraction step")
    if "step_to" in case:
        if step_time is None:
            raise SimError("the loop never locked before the fraction step")
        before = times < step_time
        passing, judged, _ = lock_criteria(data["phase_err_s"], data["f_ck_hz"], n, fractional)
        settled = first_settled(times[before], passing[before], start)
        figures["lock_us"], figures["lock_reached"] = span_us(settled, start, step_time, "lock")
        passing, judged, ppm = lock_criteria(data["phase_err_s"], data["f_ck_hz"], case["step_to"], True)
        relocked = first_settled(times, passing, step_time)
        figures["relock_us"], figures["relock_reached"] = span_us(relocked, step_time, times[-1], "relock")
        after = times >= step_time
        figures["relock_peak_avg_ps"] = float(np.nanmax(np.abs(judged[after]))) * 1.0e12
        figures["relock_peak_raw_ps"] = float(np.max(np.abs(data["phase_err_s"][after]))) * 1.0e12
        n_final = case["step_to"]
    else:
        passing, judged, ppm = lock_criteria(data["phase_err_s"], data["f_ck_hz"], n, fractional)
        settled = first_settled(times, passing, start)
        figures["lock_us"], figures["lock_reached"] = span_us(settled, start, times[-1], "lock")
        n_final = n

    lock_pin = event_time(log_lines, "tb: lock asserted")
    figures["lock_pin_us"] = (lock_pin - start) * 1.0e6 if lock_pin is not None else float("nan")
    tail = slice(-CHANGE_CYCLES, None)
    raw = data["phase_err_s"][tail]
    figures["final_raw_rms_ps"] = float(np.sqrt(np.mean(raw ** 2))) * 1.0e12
    figures["final_raw_peak_ps"] = float(np.max(np.abs(raw))) * 1.0e12
    figures["final_avg_ps"] = float(np.mean(raw[-AVERAGE_CYCLES:])) * 1.0e12
    figures["final_ppm"] = float((np.mean(data["f_ck_hz"][tail]) / (n_final * F_REF) - 1.0) * 1.0e6)
    figures["final_vctrl_v"] = float(data["vctrl_v"][-1])
    figures["cal_err"] = int(any(line.startswith("tb: cal_err asserted") for line in log_lines))
    return figures


def span_us(reached, start, end, what):
    """Time from start to reached in us, or the judged span when the criterion was never met."""
    if reached is not None:
        return (reached - start) * 1.0e6, 1
    # Print the span as a lower bound, so that the row fails on its figure and the other rows are still judged
    print(f"sim: no {what} within the {(end - start) * 1.0e6:.2f} us judged; {what}_us is that span, a lower bound",
          file=sys.stderr)
    return (end - start) * 1.0e6, 0


def step_from_lock(name, args):
    for option in ("band", "trim", "vctrl0", "n0", "n1"):
        if getattr(args, option) is None:
            raise SimError(f"step_from_lock needs --{option.replace('_', '-')}")
    cycles = int(round((args.step_us + args.after_us) * 1.0e-6 * F_REF))
    plusargs = [f"+cycles={cycles}", "+preset", f"+band0={args.band}", f"+trim0={args.trim}",
                f"+vctrl0={args.vctrl0}", f"+n0={args.n0}", f"+n1={args.n1}", f"+step_us={args.step_us}"]
    csv, log_lines = run_icarus(args.out, name, plusargs, args.params)
    data = read_csv(csv)
    times = data["t_s"]
    step_time = event_time(log_lines, "pll_model: N stepped")
    if step_time is None:
        raise SimError("the model did not step N")
    fractional = args.n0 != round(args.n0) or args.n1 != round(args.n1)
    passing, judged, _ = lock_criteria(data["phase_err_s"], data["f_ck_hz"], args.n1, fractional)
    after = times >= step_time
    settled = first_settled(times, passing, step_time)
    return {
        "peak_err_ps": float(np.nanmax(np.abs(judged[after]))) * 1.0e12,
        "peak_raw_ps": float(np.max(np.abs(data["phase_err_s"][after]))) * 1.0e12,
        "settle_us": (settled - step_time) * 1.0e6 if settled is not None else float("nan"),
        "final_vctrl_v": float(data["vctrl_v"][-1]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one loop model case")
    parser.add_argument("--params", required=True, help="parameter file from model/fit.py")
    parser.add_argument("--case", required=True, choices=sorted(CASES))
    parser.add_argument("--out", required=True, type=Path, help="run folder")
    parser.add_argument("--band", type=int)
    parser.add_argument("--trim", type=int)
    parser.add_argument("--vctrl0", type=float)
    parser.add_argument("--n0", type=float)
    parser.add_argument("--n1", type=float)
    parser.add_argument("--step-us", type=float, default=2.0)
    parser.add_argument("--after-us", type=float, default=8.0)
    args = parser.parse_args(argv)
    args.params = str(Path(args.params).resolve())
    try:
        if not Path(args.params).is_file():
            raise SimError(f"no parameter file {args.params}")
        args.out.mkdir(parents=True, exist_ok=True)
        print(f"sim: case {args.case} with {args.params}", flush=True)
        if args.case == "step_from_lock":
            figures = step_from_lock(args.case, args)
        else:
            figures = cold_or_relock(args.case, CASES[args.case], args)
    except SimError as error:
        print(f"sim: error: {error}", file=sys.stderr)
        return 1
    print("sim: figures from the loop model")
    report(figures)
    missing = [name for name, value in figures.items() if isinstance(value, float) and math.isnan(value)]
    if missing:
        print(f"sim: no value for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
