#!/usr/bin/env python3
"""Trim at one temperature, run at the other, at every corner"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import loop_full  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
ORDERS = ("cold_trim_hot_run", "hot_trim_cold_run")
FIGURES = ("bw_cross_min_mhz", "bw_cross_max_mhz", "pm_cross_min_deg")
ORDER_FIGURES = tuple(f"{kind}_{order}_{end}" for order in ORDERS
                      for kind, end in (("bw", "low_mhz"), ("bw", "high_mhz"), ("pm", "min_deg")))
# The bandwidth row of the specification, 2 MHz within 20%, and its phase margin
LIMITS = {"bw_cross_min_mhz": (1.6, None), "bw_cross_max_mhz": (None, 2.4), "pm_cross_min_deg": (55.0, None)}


def verdict(name, value):
    low, high = LIMITS[name]
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def run_corner(name, build):
    """Run bench model --temperatures at one corner in a folder of its own."""
    workdir = build / name
    settings = corners.corner(name)
    environment = loop_full.corner_environment(name, workdir)
    print(f"model-temperatures: {name} at {settings['vdd']} V, running in {workdir}", flush=True)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "model.py"), "--temperatures"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (workdir / "bench.log").write_text(result.stdout + result.stderr)
    figures = {key: float(value) for key, value in
               re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$", result.stdout, re.MULTILINE)}
    failure = ""
    if result.returncode != 0:
        tail = result.stderr.strip().splitlines()
        failure = tail[-1] if tail else f"exit {result.returncode}"
    elif any(key not in figures for key in FIGURES + ORDER_FIGURES):
        failure = "the bench printed no " + ", ".join(key for key in FIGURES + ORDER_FIGURES if key not in figures)
    # os.times can't tell the corners' children apart, so take the CPU that the bench itself books
    return {"vdd": settings["vdd"], "figures": figures, "failure": failure,
            "minutes": figures.get("cpu_min", float("nan"))}


def report(commit, results):
    lines = [
        "Trim at one temperature extreme, run at the other",
        "=================================================",
        "",
        "This page records the last run of ``make model-temperatures``. At each process corner and its",
        "supply it measured the blocks that the bandwidth needs (every band's tuning, the pump against",
        "trim and vctrl, the filter, the delays and the ladder taps) at -40 C and at 125 C, on the",
        "schematic with the drawn divider's load as bench model measures it, and ran the loop budget",
        "with the trim chosen at one extreme and the loop run at the other, both ways, with the lock",
        "point at both ends of the selection window (0.56 and 1.15 V) of every band. The figures come",
        "from the model. The limits are the bandwidth row of the specification, 2 MHz within 20% and",
        "a phase margin of at least 55 degrees at every corner and band after trim.",
        "",
        f"The run was made at commit ``{commit}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Trimmed cold, run hot (MHz, deg)",
        "     - Trimmed hot, run cold (MHz, deg)",
        "     - ``bw_cross_min_mhz``",
        "     - ``bw_cross_max_mhz``",
        "     - ``pm_cross_min_deg``",
        "     - Result",
        "     - CPU (min)",
    ]
    for name, result in results.items():
        figures = result["figures"]

        def order(label):
            keys = [f"bw_{label}_low_mhz", f"bw_{label}_high_mhz", f"pm_{label}_min_deg"]
            if any(key not in figures for key in keys):
                return "not printed"
            return f"{figures[keys[0]]:.3f} to {figures[keys[1]]:.3f}, {figures[keys[2]]:.1f}"

        cells = [f"{figures[key]:.3f}" if key in figures else "not printed" for key in FIGURES]
        if result["failure"]:
            outcome = f"failed: {result['failure']}"
        else:
            missed = [key for key in FIGURES if verdict(key, figures[key]) == "missed"]
            outcome = "missed " + ", ".join(missed) if missed else "met"
        lines += [f"   * - {name}, {result['vdd']:g} V", f"     - {order(ORDERS[0])}", f"     - {order(ORDERS[1])}",
                  *[f"     - {cell}" for cell in cells], f"     - {outcome}", f"     - {result['minutes']:.1f}"]
    lines += ["", "Limits: ``bw_cross_min_mhz`` at least 1.6, ``bw_cross_max_mhz`` at most 2.4,",
              "``pm_cross_min_deg`` at least 55. Each corner's rows by band are in its ``bench.log``",
              "under ``build/model-temperatures``, which is not committed."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(CORNERS), help="corners to run (default tt ss ff)")
    args = parser.parse_args()
    unknown = [name for name in args.corners if name not in CORNERS]
    if unknown:
        sys.exit(f"model-temperatures: no corner {', '.join(unknown)} among {', '.join(CORNERS)}")
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        sys.exit("model-temperatures: git gave no commit")
    build = ROOT / "build" / "model-temperatures"
    print(f"model-temperatures: commit {commit}", flush=True)

    # Each corner runs two ngspice decks at a time, so three corners take six cores
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        runs = {name: pool.submit(run_corner, name, build) for name in args.corners}
        results = {name: run.result() for name, run in runs.items()}

    status = 0
    for name, result in results.items():
        if result["failure"]:
            print(f"model-temperatures: {name}: {result['failure']}", file=sys.stderr)
            status = 1
            continue
        for key in FIGURES:
            value = result["figures"][key]
            print(f"model-temperatures: {name} {key} = {value:.4g} ({verdict(key, value)})", flush=True)
            status = status or int(verdict(key, value) == "missed")
    if set(args.corners) == set(CORNERS):
        out = ROOT / "doc" / "runs" / "model-temperatures.rst"
        out.write_text(report(commit, results))
        print(f"model-temperatures: wrote {out.relative_to(ROOT)}", flush=True)
    else:
        print("model-temperatures: doc/runs/model-temperatures.rst is written only by a run of all three corners",
              flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
