#!/usr/bin/env python3
"""Frozen band drift bench"""
import argparse
import itertools
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tank_load  # noqa: E402
from corner import corner as corner_settings  # noqa: E402
from corner import header  # noqa: E402
from measure import MeasureError  # noqa: E402
from vco import FAILURES, band_levels, frequency_by_count, read_point  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["coil", "vco", "div2_cml", "cml2cmos", "divq", "bias"]
CORNERS = ("tt", "ss", "ff")
BAND = 8
TEMPS = [-40, 125]
SUPPLIES = [1.71, 1.89]
LOCK_POINTS = [0.56, 1.15]
VCTRL = [round(0.25 + 0.1 * index, 3) for index in range(13)]
BUDGET_V = 0.12

# Transient timing by count of cycles
F_NOMINAL = 2.4e9
F_SLOWEST = 2.05e9
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 12
WINDOW_CYCLES = 10


def condition_name(temp, vdd):
    side = "cold" if temp < 27 else "hot"
    return f"{side}_{round(vdd * 100)}"


def point_name(temp, vdd, vctrl):
    return f"drift_{condition_name(temp, vdd)}_v{round(vctrl * 1000):04d}.txt"


def circuit():
    return [
        "* supply and bias",
        "vsupply vdd 0 1.8",
        "xbias vdd ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
        "",
        "* receiving diode of the pump",
        "xm_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74",
        "",
        "* band and control",
        "vctl vctrl 0 0.85",
        *[f"vband{bit} band{bit} 0 {level}" for bit, level in enumerate(band_levels(BAND, 1.0))],
        "",
        "* oscillator and its load, the quadrature divider and its buffers as pll_top places them",
        "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
        "xcoil outp outn vdd 0 coil",
        *tank_load.divider_lines(),
        f"cw_outp outp 0 {tank_load.WIRE}",
        f"cw_outn outn 0 {tank_load.WIRE}",
        "",
        "* start-up kick, 1.1 pC, near the full swing",
        "ikick outn outp pulse(0 22m 20p 10p 10p 40p 1)",
        ".options method=trap",
    ]


def deck(corner):
    step = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)
    stop = (SETTLE_CYCLES + WINDOW_CYCLES + 3) / F_SLOWEST
    netlist = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)
    lines = ["* Frozen band drift", header(corner), netlist, *circuit(), "",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for temp, vdd in itertools.product(TEMPS, SUPPLIES):
        lines += [
            "",
            f"* condition {condition_name(temp, vdd)}",
            f"option temp={temp}",
            f"alter vsupply dc = {vdd}",
            # Band bits follow the supply, as the logic drives them.
            *[f"alter vband{bit} dc = {level}" for bit, level in enumerate(band_levels(BAND, vdd))],
        ]
        for vctrl in VCTRL:
            lines += [
                f"alter vctl dc = {vctrl}",
                f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                "let vd = v(outp) - v(outn)",
                "let vbias = v(vbias_var)",
                f"wrdata {point_name(temp, vdd, vctrl)} vd vbias",
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def control_for(vctrl, freq, target):
    """Control voltage at which a rising tuning curve reaches target, by linear interpolation."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.size < 2:
        raise MeasureError("a tuning curve needs two points or more of equal length")
    if not (np.all(np.isfinite(freq)) and np.all(np.diff(vctrl) > 0)):
        raise MeasureError("tuning points must be finite with rising control voltage")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the tuning curve does not rise at every step")
    if target < freq[0] or target > freq[-1]:
        raise MeasureError(f"{target / 1e9:.4f} GHz lies outside {freq[0] / 1e9:.4f} to {freq[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, freq, vctrl))


def movements(curves, lock_points):
    """Control movement of each lock point, calibrated at each condition and run at every other one."""
    if len(curves) < 2:
        raise MeasureError("drift needs two conditions or more")
    cases = {}
    for (calibration, (vctrl, freq)), point in itertools.product(curves.items(), lock_points):
        target = float(np.interp(point, vctrl, freq))
        for other, (vctrl_other, freq_other) in curves.items():
            if other != calibration:
                cases[(calibration, point, other)] = control_for(vctrl_other, freq_other, target) - point
    return cases


def worst(cases):
    if not cases:
        raise MeasureError("no drift cases")
    key = max(cases, key=lambda name: abs(cases[name]))
    return key, cases[key]


def run(corner):
    """Run the drift deck of one corner in a folder of its own and return its movements."""
    workdir = ROOT / "build" / "sim" / f"drift-{corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("drift_*.txt"):
        old.unlink()
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (workdir / "drift.sp").write_text(deck(corner))
    count = len(TEMPS) * len(SUPPLIES) * len(VCTRL)
    print(f"drift: band {BAND} at {corner}, {count} tuning points, bias cell live", flush=True)

    # Run the one deck, one ngspice thread
    with open(workdir / "drift.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = (workdir / "drift.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(mark in line.lower() for mark in FAILURES) and "pdibl2" not in line.lower()
           and not line.lower().startswith("warning") and "out of range for" not in line]
    if result.returncode != 0 or bad:
        raise MeasureError(f"{corner}: ngspice failed (exit {result.returncode}): {bad[:5]}")

    # Tuning curves by condition
    curves = {}
    bias = {}
    for temp, vdd in itertools.product(TEMPS, SUPPLIES):
        name = condition_name(temp, vdd)
        freq = []
        for vctrl in VCTRL:
            t, vd, vbias = read_point(workdir / point_name(temp, vdd, vctrl))
            freq.append(frequency_by_count(t, vd, SETTLE_CYCLES, WINDOW_CYCLES))
        curves[name] = (np.array(VCTRL), np.array(freq))
        bias[name] = float(vbias[-1])
        print(f"drift: {corner} {name} vbias_var {bias[name]:.4f} V, " +
              " ".join(f"{f / 1e9:.4f}" for f in freq) + " GHz", flush=True)
    cases = movements(curves, LOCK_POINTS)
    return {"curves": curves, "bias": bias, "cases": cases, "worst": worst(cases)}


def report(commit, results, failures, cpu_min):
    lines = [
        "Frozen band drift",
        "=================",
        "",
        "This page records the last run of ``make drift``. At each process corner it froze band",
        f"{BAND} with the bias cell live, the quadrature divider and its buffers on the tank (schematic),",
        "and measured the tuning curve at -40 C and 125 C, each at 1.71 and 1.89 V, from 0.25 to 1.45 V of",
        "control. A lock point calibrated at one condition with the point at an end of the selection",
        "window (0.56 or 1.15 V) is followed to the frequency it held at every other condition. The",
        f"budget is {BUDGET_V} V over -40 to 125 C and 1.71 to 1.89 V together, at every process corner",
        "(Architecture, the VCO's bias and its drift).",
        "",
        f"The run was made at commit ``{commit}`` and took {cpu_min:.1f} minutes of CPU in all.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - ``vbias_var`` cold, hot at 1.71 V (V)",
        "     - Worst case",
        "     - ``drift_max_v``",
        "     - Result",
    ]
    for corner in results:
        result = results[corner]
        (calibration, point, other), value = result["worst"]
        lines += [f"   * - {corner}",
                  f"     - {result['bias']['cold_171']:.4f}, {result['bias']['hot_171']:.4f}",
                  f"     - calibrated {calibration} at {point} V, run {other}",
                  f"     - {abs(value):.4f}",
                  f"     - {'met' if abs(value) < BUDGET_V else 'missed'}"]
    for corner, message in failures.items():
        lines += [f"   * - {corner}", "     - not measured", "     - not measured", "     - not measured",
                  f"     - failed: {message}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="process corners (default tt ss ff)")
    args = parser.parse_args()
    # Stop on a corner that neither the limits file nor bench/crossings.toml holds
    for corner in args.corners:
        corner_settings(corner)
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        raise MeasureError("git gave no commit")

    # One ngspice run a corner, side by side
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        futures = {corner: pool.submit(run, corner) for corner in args.corners}
    results, failures = {}, {}
    for corner, future in futures.items():
        try:
            results[corner] = future.result()
        except MeasureError as error:
            failures[corner] = str(error)
            print(f"drift: {error}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (usage.ru_utime + usage.ru_stime) / 60

    status = 1 if failures else 0
    for corner, result in results.items():
        for (calibration, point, other), value in result["cases"].items():
            print(f"drift_{corner}_{calibration}_{round(point * 100):03d}_to_{other}_v = {value:.4f}")
        (calibration, point, other), value = result["worst"]
        verdict = "met" if abs(value) < BUDGET_V else "missed"
        print(f"drift: {corner} worst case calibrated {calibration} at {point} V, run {other}", flush=True)
        print(f"drift_{corner}_max_v = {abs(value):.4f}")
        print(f"drift: {corner} budget {BUDGET_V} V, {verdict}", flush=True)
        status = status or int(verdict == "missed")
    if set(args.corners) == set(CORNERS):
        out = ROOT / "doc" / "runs" / "drift.rst"
        out.write_text(report(commit, results, failures, cpu_min))
        print(f"drift: wrote {out.relative_to(ROOT)}", flush=True)
    else:
        print("drift: doc/runs/drift.rst is written only by a run of all three corners", flush=True)
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
