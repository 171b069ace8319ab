#!/usr/bin/env python3
"""Trim at one temperature, run at the other"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import loop_full  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt"
FIGURES = ("bw_cross_min_mhz", "bw_cross_max_mhz", "pm_cross_min_deg")
LIMITS = {"bw_cross_min_mhz": (1.6, None), "bw_cross_max_mhz": (None, 2.4), "pm_cross_min_deg": (55.0, None)}


def verdict(name, value):
    low, high = LIMITS[name]
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def report(commit, figures, failure, minutes):
    lines = [
        "Trim at one temperature extreme, run at the other",
        "=================================================",
        "",
        "This page records the last run of ``make model-temperatures``. It measured the blocks that the",
        "bandwidth needs (every band's tuning, the pump against trim and vctrl, the filter, the delays and",
        "the ladder taps) at -40 C and at 125 C on the tt process at 1.8 V, on the schematic with",
        "estimated wire loads, and ran the loop budget with the trim chosen at one extreme and the loop",
        "run at the other, both ways. The figures come from the model.",
        "",
        f"The run was made at commit ``{commit}`` and took {minutes:.1f} minutes of CPU.",
        "",
    ]
    if failure:
        lines += ["The run failed with this message:", "", f"   {failure}", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value", "     - Limit",
              "     - Result"]
    for name in FIGURES:
        low, high = LIMITS[name]
        limit = f"at least {low:g}" if low is not None else f"at most {high:g}"
        value = f"{figures[name]:.3f}" if name in figures else "not printed"
        result = verdict(name, figures[name]) if name in figures else "failed"
        lines += [f"   * - ``{name}``", f"     - {value}", f"     - {limit}", f"     - {result}"]
    return "\n".join(lines) + "\n"


def main():
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        sys.exit("model-temperatures: git gave no commit")
    workdir = ROOT / "build" / "model-temperatures"
    workdir.mkdir(parents=True, exist_ok=True)
    settings = corners.corner(CORNER)
    (workdir / "header.sp").write_text(corners.header(CORNER))
    (workdir / "netlist.sp").write_text(loop_full.netlist_text())
    (workdir / ".spiceinit").write_text(loop_full.SPICEINIT)
    environment = dict(os.environ, SIGNOFF_DIR=str(workdir), SIGNOFF_HEADER=str(workdir / "header.sp"),
                       SIGNOFF_NETLIST=str(workdir / "netlist.sp"), SIGNOFF_CORNER=CORNER,
                       SIGNOFF_VDD=str(settings["vdd"]), SIGNOFF_TEMP=str(settings["temp"]))

    # Run the temperature pair of bench model
    print(f"model-temperatures: commit {commit}, running in {workdir}", flush=True)
    started = os.times()
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py"), "--temperatures"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    finished = os.times()
    minutes = ((finished.children_user + finished.children_system)
               - (started.children_user + started.children_system)) / 60
    (workdir / "bench.log").write_text(result.stdout + result.stderr)
    figures = {name: float(value) for name, value in
               re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)}
    failure = ""
    if result.returncode != 0:
        tail = result.stderr.strip().splitlines()
        failure = tail[-1] if tail else f"exit {result.returncode}"
    elif any(name not in figures for name in FIGURES):
        failure = "the bench printed no " + ", ".join(name for name in FIGURES if name not in figures)

    out = ROOT / "doc" / "runs" / "model-temperatures.rst"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(commit, figures, failure, minutes))
    for name in FIGURES:
        if name in figures:
            print(f"model-temperatures: {name} = {figures[name]:.4g} ({verdict(name, figures[name])})", flush=True)
    print(f"model-temperatures: wrote {out.relative_to(ROOT)}", flush=True)
    if failure:
        print(f"model-temperatures: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
