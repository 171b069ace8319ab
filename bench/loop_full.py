#!/usr/bin/env python3
"""Whole transistor loop at every corner"""
import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corner as corners  # noqa: E402
import loop  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
FIGURES = ("band", "vctrl_preset_v", "vctrl_final_v", "lock_err_ps", "freq_err_ppm", "power_mw", "cpu_min")
SETTLED_FIGURES = ("settle_cycles", "static_offset_ps")
LIMITS = {"lock_err_ps": 20.0, "freq_err_ppm": 10.0}
OFFSET_LIMIT_PS = 10.0

# The same start-up settings as the sign-off tool and bench/sim.sh give ngspice
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def configuration():
    with open(ROOT / "signoff" / "pll.toml", "rb") as handle:
        return tomllib.load(handle)


def extract(build):
    """Extract every drawn cell once, with the sign-off tool's own extraction, and return the files."""
    files = {}
    for name in [entry["name"] for entry in configuration().get("cell", []) if entry.get("layout")]:
        print(f"loop-full: extracting {name}", flush=True)
        result = subprocess.run(["signoff", "extract", "signoff/pll.toml", name, "--to", str(build / "extracted")],
                                cwd=ROOT, capture_output=True, text=True)
        path = build / "extracted" / f"{name}.spice"
        if result.returncode != 0 or not path.exists():
            sys.exit(f"loop-full: extraction of {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
        files[name] = path
    return files


def netlist_text(extracted=None):
    extracted = extracted or {}
    library = configuration()["library"]
    return "\n".join((extracted.get(cell) or ROOT / library["schematic"].format(cell=cell)).read_text()
                     for cell in library["cells"])


def corner_environment(name, workdir, extracted=None):
    """Write a corner's header, netlist and ngspice settings into workdir, and return the environment
    in which a bench runs there as the sign-off tool would run it."""
    workdir.mkdir(parents=True, exist_ok=True)
    settings = corners.corner(name)
    (workdir / "header.sp").write_text(corners.header(name))
    (workdir / "netlist.sp").write_text(netlist_text(extracted))
    (workdir / ".spiceinit").write_text(SPICEINIT)
    return dict(os.environ, SIGNOFF_DIR=str(workdir), SIGNOFF_HEADER=str(workdir / "header.sp"),
                SIGNOFF_NETLIST=str(workdir / "netlist.sp"), SIGNOFF_CORNER=name,
                SIGNOFF_VDD=str(settings["vdd"]), SIGNOFF_TEMP=str(settings["temp"]))


def run_corner(name, stop_ns, build, extracted):
    """Run bench loop --whole at one corner in a folder of its own and return its figures or failure."""
    workdir = build / name
    environment = corner_environment(name, workdir, extracted)
    command = [sys.executable, str(ROOT / "bench" / "loop.py"), "--whole", "--stop-ns", str(stop_ns)]
    print(f"loop-full: {name} started in {workdir}", flush=True)
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (workdir / "bench.log").write_text(result.stdout + result.stderr)
    figures = {key: float(value) for key, value in
               re.findall(r"^([a-z_0-9]+) = ([-+0-9.eE]+|nan|inf)$", result.stdout, re.MULTILINE)}
    minutes = (time.time() - started) / 60
    if result.returncode != 0:
        lines = result.stderr.strip().splitlines()
        message = lines[-1] if lines else f"exit {result.returncode} with nothing on stderr"
        print(f"loop-full: {name} failed after {minutes:.0f} minutes: {message}", flush=True)
        return {"failed": message, **figures}
    missing = [key for key in FIGURES + (SETTLED_FIGURES if not stop_ns else ()) if key not in figures]
    if missing:
        message = f"the bench printed no {', '.join(missing)}"
        print(f"loop-full: {name} failed: {message}", flush=True)
        return {"failed": message, **figures}
    print(f"loop-full: {name} done in {minutes:.0f} minutes: lock error {figures['lock_err_ps']:.2f} ps, "
          f"{figures['freq_err_ppm']:.2f} ppm", flush=True)
    return figures


def verdict(figures):
    if "failed" in figures:
        return "failed"
    missed = [key for key, limit in LIMITS.items() if figures[key] > limit]
    if "static_offset_ps" in figures and abs(figures["static_offset_ps"]) > OFFSET_LIMIT_PS:
        missed.append("static_offset_ps")
    return "missed " + ", ".join(missed) if missed else "met"


def cell(figures, key, digits):
    return f"{figures[key]:.{digits}f}" if key in figures else "not printed"


def report(results, commit, stop_ns, extracted):
    names = list(results)
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    drawn = ", ".join(extracted)
    views = (f"on the schematic with estimated wire loads and {drawn} from its extracted layout,"
             if extracted else "on the schematic with estimated wire loads,")
    length = (f"for {stop_ns:.0f} ns" if stop_ns else
              f"until the means of two {loop.settle.AVERAGE}-cycle windows of phase error agreed within "
              f"{loop.settle.DRIFT * 1e12:.0f} ps ({loop.WHOLE_MOST} cycles at most)")
    lines = [
        "Whole transistor loop at every corner",
        "=====================================",
        "",
        "This page records the last run of ``make loop-full``. It ran bench ``loop`` in its ``--whole`` mode",
        f"at {listed} {views}",
        "one thread a corner, with the whole IP on transistors from its preset and a 1 ns phase error,",
        f"{length}. The phase and frequency errors are taken over the last ten reference cycles, and the",
        f"static offset is the mean phase error of the last {loop.settle.AVERAGE} cycles.",
        "",
        f"The run was made at commit ``{commit}``.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Result",
        "     - Band",
        "     - Phase error (ps)",
        "     - Frequency error (ppm)",
        "     - Static offset (ps)",
        "     - Cycles",
        "     - Power (mW)",
        "     - CPU (min)",
    ]
    for name, figures in results.items():
        lines += [
            f"   * - {name}",
            f"     - {verdict(figures)}",
            f"     - {cell(figures, 'band', 0)}",
            f"     - {cell(figures, 'lock_err_ps', 2)}",
            f"     - {cell(figures, 'freq_err_ppm', 2)}",
            f"     - {cell(figures, 'static_offset_ps', 2)}",
            f"     - {cell(figures, 'settle_cycles', 0)}",
            f"     - {cell(figures, 'power_mw', 2)}",
            f"     - {cell(figures, 'cpu_min', 1)}",
        ]
    failed = {name: figures["failed"] for name, figures in results.items() if "failed" in figures}
    if failed:
        lines += ["", "Failures", "--------", ""]
        for name, message in failed.items():
            lines += [f"At {name} the run failed with this message:", "", f"   {message}", ""]
    lines += ["", f"The power includes {loop.logic_power_mw():.2f} mW for the logic from the stock flow "
              f"({loop.LOGIC_POWER.name}).", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="whole transistor loop at tt, ss and ff in parallel")
    parser.add_argument("--stop-ns", type=float, default=0.0,
                        help="loop run length at each corner; 0 runs each until its phase error has settled")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "runs" / "loop-full.rst")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "loop-full")
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not commit:
        sys.exit("loop-full: git gave no commit")
    print(f"loop-full: commit {commit}, corners {' '.join(args.corners)}", flush=True)
    extracted = extract(args.build)
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        futures = {name: pool.submit(run_corner, name, args.stop_ns, args.build, extracted) for name in args.corners}
        results = {name: future.result() for name, future in futures.items()}

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(report(results, commit, args.stop_ns, extracted))
    print(f"loop-full: wrote {args.out}", flush=True)
    return 1 if any("failed" in figures for figures in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
