#!/usr/bin/env python3
"""Frozen band drift bench"""
import argparse
import itertools
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner import header  # noqa: E402
from measure import MeasureError  # noqa: E402
from vco import FAILURES, band_levels, frequency_by_count, read_point  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["coil", "vco", "div2_cml", "cml2cmos", "bias"]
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
        "* receiving diodes of the buffers and the pump",
        "xm_ck ibias_ck ibias_ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        "xm_ck90 ibias_ck90 ibias_ck90 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        "xm_fb ibias_fb ibias_fb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        "xm_dmy ibias_dmy ibias_dmy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16",
        "xm_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74",
        "",
        "* band and control",
        "vctl vctrl 0 0.85",
        *[f"vband{bit} band{bit} 0 {level}" for bit, level in enumerate(band_levels(BAND, 1.0))],
        "",
        "* oscillator and its load",
        "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
        "xcoil outp outn vdd 0 coil",
        "xdiv outp outn ip in qp qn ibias_div vdd 0 div2_cml",
        "* wire estimate, tank to divider clock inputs",
        "cwire_p outp 0 20f",
        "* wire estimate, tank to divider clock inputs",
        "cwire_n outn 0 20f",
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="process corner from the limits file (tt, ss, ff)")
    args = parser.parse_args()
    workdir = ROOT / "build" / "sim" / f"drift-{args.corner}"
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("drift_*.txt"):
        old.unlink()
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (workdir / "drift.sp").write_text(deck(args.corner))
    count = len(TEMPS) * len(SUPPLIES) * len(VCTRL)
    print(f"drift: band {BAND} at {args.corner}, {count} tuning points, bias cell live", flush=True)

    # Run the one deck
    started = time.time()
    with open(workdir / "drift.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    text = (workdir / "drift.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(mark in line.lower() for mark in FAILURES) and "pdibl2" not in line.lower()
           and not line.lower().startswith("warning") and "out of range for" not in line]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed (exit {result.returncode}): {bad[:5]}")
    print(f"drift: ngspice done in {time.time() - started:.0f} s, {cpu:.0f} s CPU", flush=True)

    # Tuning curves by condition
    curves = {}
    for temp, vdd in itertools.product(TEMPS, SUPPLIES):
        name = condition_name(temp, vdd)
        freq = []
        for vctrl in VCTRL:
            t, vd, vbias = read_point(workdir / point_name(temp, vdd, vctrl))
            freq.append(frequency_by_count(t, vd, SETTLE_CYCLES, WINDOW_CYCLES))
        curves[name] = (np.array(VCTRL), np.array(freq))
        print(f"drift: {name} vbias_var {vbias[-1]:.4f} V, " +
              " ".join(f"{f / 1e9:.4f}" for f in freq) + " GHz", flush=True)

    # Movement of every case
    cases = movements(curves, LOCK_POINTS)
    for (calibration, point, other), value in cases.items():
        print(f"drift_{calibration}_{round(point * 100):03d}_to_{other}_v = {value:.4f}")
    (calibration, point, other), value = worst(cases)
    print(f"drift: worst case calibrated {calibration} at {point} V, run {other}", flush=True)
    print(f"drift_max_v = {abs(value):.4f}")
    print(f"drift: budget {BUDGET_V} V, {'met' if abs(value) < BUDGET_V else 'missed'}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
