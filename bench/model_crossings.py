#!/usr/bin/env python3
"""Loop model at the crossing corners"""
import argparse
import json
import math
import os
import shlex
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import blocks  # noqa: E402
import corner as corners  # noqa: E402
import loop_full  # noqa: E402
import model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "model-crossings"
RECORD = ROOT / "doc" / "runs" / "model-crossings.rst"
CORNERS = ("slow_cold", "fast_hot")
COMMAND = "make model-crossings"

# Row, figure, bound and limit, as in signoff/pll.limits.toml
ROWS = (
    ("bw_low", "bw_min_mhz", "min", 1.6, "MHz"),
    ("bw_high", "bw_max_mhz", "max", 2.4, "MHz"),
    ("phase_margin", "pm_min_deg", "min", 55.0, "deg"),
    ("lock_time", "lock_us", "max", 50.0, "us"),
    ("relock_time", "relock_us", "max", 10.0, "us"),
    ("jitter_int", "rj_int_ps", "max", 2.0, "ps"),
)


def say(name, text):
    print(f"model-crossings: {name}: {text}", file=sys.stderr, flush=True)


def cpu_seconds():
    now = os.times()
    return now.user + now.system + now.children_user + now.children_system


# One corner, in a process of its own

class Corner:
    def __init__(self, name):
        self.name = name
        self.workdir = WORK / name
        self.steps = []
        self.figures = {}
        self.cases = {}

    def step(self, name, status, message, seconds):
        self.steps.append({"step": name, "status": status, "message": message, "cpu_s": seconds})
        say(self.name, f"{name} {status}" + (f": {message}" if message else "") + f" ({seconds:.0f} s CPU)")

    def run_tool(self, name, command, parse=None):
        """Run one model step from the project root, keep its output and record it, or raise StepError."""
        say(self.name, f"{name}: {' '.join(str(part) for part in command)}")
        before = cpu_seconds()
        result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
        seconds = cpu_seconds() - before
        (self.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
        try:
            if result.returncode != 0:
                tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
                raise model.StepError(f"exit {result.returncode}: {' | '.join(tail)}")
            if parse:
                parse(model.figures(result.stdout))
        except model.StepError as error:
            self.step(name, "failed", str(error), seconds)
            raise
        self.step(name, "passed", "", seconds)

    def measure(self):
        settings = corners.corner(self.name)
        self.workdir.mkdir(parents=True, exist_ok=True)
        (self.workdir / "header.sp").write_text(corners.header(self.name))
        (self.workdir / "netlist.sp").write_text(loop_full.netlist_text())
        (self.workdir / ".spiceinit").write_text(loop_full.SPICEINIT)
        say(self.name, f"{settings['process']}, {settings['vdd']} V, {settings['temp']} C, "
                       f"res {settings['res']}, cap {settings['cap']}, in {self.workdir.relative_to(ROOT)}")

        # Measure the block set, one deck at a time because the other corner runs beside it
        blocks.MAX_PARALLEL = 1
        before = cpu_seconds()
        try:
            ctx = blocks.Context(self.workdir / "header.sp", self.workdir / "netlist.sp", self.workdir,
                                 settings["vdd"], self.name, settings["temp"])
            summary = blocks.measure_all(ctx)
            blocks.write_blocks(self.workdir / "blocks.json", summary)
        except Exception as error:  # noqa: BLE001
            self.step("blocks", "failed", f"{type(error).__name__}: {error}", cpu_seconds() - before)
            return
        self.step("blocks", "passed", "", cpu_seconds() - before)

        # Fit the block set
        params = self.workdir / "params.txt"
        try:
            self.run_tool("fit", [sys.executable, "model/fit.py", self.workdir / "blocks.json", params])
        except model.StepError:
            return

        # Bandwidth, margin and jitter
        def budget(values):
            for figure, source in (("bw_min_mhz", "bw_low_mhz"), ("bw_max_mhz", "bw_high_mhz"),
                                   ("pm_min_deg", "pm_min_deg"), ("rj_int_ps", "jitter_int_ps"),
                                   ("rj_frac_ps", "jitter_frac_ps")):
                self.figures[figure] = model.needed(values, source, "budget")

        try:
            self.run_tool("budget", [sys.executable, "model/budget.py", params], budget)
        except model.StepError:
            pass

        # Cold starts and relock, one case at a time
        for case in model.COLD_CASES + (model.RELOCK_CASE,):
            out = self.workdir / case
            out.mkdir(parents=True, exist_ok=True)
            key = "relock" if case == model.RELOCK_CASE else "lock"

            def timing(values, case=case, key=key):
                self.cases[case] = {"us": model.needed(values, f"{key}_us", case),
                                    "reached": values.get(f"{key}_reached", float("nan"))}

            try:
                self.run_tool(case, [sys.executable, "model/sim.py", "--params", params, "--case", case,
                                     "--out", out], timing)
            except model.StepError:
                pass
        cold = [self.cases[case] for case in model.COLD_CASES if case in self.cases]
        if len(cold) == len(model.COLD_CASES):
            self.figures["lock_us"] = max(case["us"] for case in cold)
        if model.RELOCK_CASE in self.cases:
            self.figures["relock_us"] = self.cases[model.RELOCK_CASE]["us"]

    def save(self, cpu):
        (self.workdir / "result.json").write_text(json.dumps(
            {"corner": self.name, "steps": self.steps, "figures": self.figures, "cases": self.cases,
             "cpu_s": cpu}, indent=1) + "\n")


def run_corner(name):
    started = cpu_seconds()
    corner = Corner(name)
    try:
        corner.measure()
    except Exception as error:  # noqa: BLE001
        corner.step("run", "failed", f"{type(error).__name__}: {error}", 0.0)
    finally:
        corner.save(cpu_seconds() - started)
    return 0


# Record

def judge(bound, limit, value):
    if value is None or not math.isfinite(value):
        return "failed"
    return "met" if (value >= limit if bound == "min" else value <= limit) else "missed"


def corner_section(name, result):
    settings = corners.corner(name)
    title = (f"{name}: {settings['process']}, {settings['vdd']} V, {settings['temp']} C, "
             f"resistors {settings['res']}, capacitors {settings['cap']}")
    lines = [title, "-" * len(title), ""]
    if result.get("error"):
        lines += ["The corner's run failed with this message:", "", f"   {result['error']}", ""]
    cpu = result.get("cpu_s")
    if cpu is not None:
        lines += [f"The corner took {cpu / 60:.1f} minutes of CPU.", ""]
    figures = result.get("figures", {})
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Figure", "     - Value",
              "     - Limit", "     - Result"]
    for row, figure, bound, limit, unit in ROWS:
        value = figures.get(figure)
        text = f"{value:.3f} {unit}" if value is not None else "not measured"
        lines += [f"   * - ``{row}``", f"     - ``{figure}``", f"     - {text}",
                  f"     - {'at least' if bound == 'min' else 'at most'} {limit:g} {unit}",
                  f"     - {judge(bound, limit, value)}"]
    lines.append("")
    cases = result.get("cases", {})
    if cases:
        lines += ["The lock and relock figures are the worst of these model cases.", "",
                  ".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - Time (us)",
                  "     - Criterion met in the run"]
        for case in model.COLD_CASES + (model.RELOCK_CASE,):
            if case in cases:
                reached = cases[case]["reached"]
                met = "yes" if reached == 1 else ("no, the time is the judged span" if reached == 0 else "not printed")
                lines += [f"   * - ``{case}``", f"     - {cases[case]['us']:.2f}", f"     - {met}"]
        lines.append("")
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Step", "     - Result", "     - CPU (s)",
              "     - Message"]
    for step in result.get("steps", []):
        lines += [f"   * - {step['step']}", f"     - {step['status']}", f"     - {step['cpu_s']:.0f}",
                  f"     - {step['message'] or ''}"]
    return lines + [""]


def record(commit, results, minutes):
    lines = [
        "Loop model at the crossing corners",
        "==================================",
        "",
        "This page records the last run of ``make model-crossings``. At each crossing corner of",
        "``bench/crossings.toml`` it measured the block set of bench ``model`` on the schematic with",
        "estimated wire loads, fitted the model to it, ran the loop budget and ran the model's three cold",
        "starts and its relock case with the RTL of the working tree. Every figure below comes from the",
        "model. You can find each step's output in ``build/model-crossings/CORNER``.",
        "",
        f"The run was made at commit ``{commit}`` with ``{COMMAND}`` and took {minutes:.1f} minutes of",
        "CPU in all. The two corners ran side by side, each with one ngspice or simulator process at a",
        "time.",
        "",
        "No fit is committed at these corners, so the comparison of the fresh fit with a committed one",
        "(``fit_shift_pct`` of bench ``model``) does not apply here and was not run.",
        "",
    ]
    for name in CORNERS:
        lines += corner_section(name, results[name])
    return "\n".join(lines).rstrip("\n") + "\n"


def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        sys.exit("model-crossings: git gave no commit")
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                            capture_output=True, text=True)
    if status.returncode != 0:
        sys.exit("model-crossings: git status failed")
    return head.stdout.strip() + (" + uncommitted changes" if status.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description="loop model at the crossing corners")
    parser.add_argument("--corner", choices=CORNERS, help="run one corner in this process")
    args = parser.parse_args()
    if args.corner:
        return run_corner(args.corner)

    commit = commit_text()
    WORK.mkdir(parents=True, exist_ok=True)
    say("all", f"commit {commit}, corners {', '.join(CORNERS)}")

    # Start both corners side by side
    started = cpu_seconds()
    running = {}
    for name in CORNERS:
        (WORK / name).mkdir(parents=True, exist_ok=True)
        stale = WORK / name / "result.json"
        if stale.exists():
            stale.unlink()
        command = [sys.executable, str(Path(__file__).resolve()), "--corner", name]
        say(name, shlex.join(command))
        running[name] = subprocess.Popen(command, cwd=ROOT)
    for name, process in running.items():
        process.wait()
        say(name, f"finished with exit {process.returncode}")
    minutes = (cpu_seconds() - started) / 60

    # Read each corner's result
    results = {}
    failed = False
    for name, process in running.items():
        path = WORK / name / "result.json"
        if process.returncode != 0 or not path.exists():
            results[name] = {"error": f"the corner's process ended with exit {process.returncode}"
                                      + ("" if path.exists() else " and wrote no result")}
            if path.exists():
                results[name].update(json.loads(path.read_text()))
        else:
            results[name] = json.loads(path.read_text())
        for row, figure, bound, limit, unit in ROWS:
            value = results[name].get("figures", {}).get(figure)
            verdict = judge(bound, limit, value)
            failed = failed or verdict != "met"
            shown = f"{value:.4g} {unit}" if value is not None else "not measured"
            say(name, f"{row} ({figure}) = {shown}, {verdict}")
        failed = failed or any(step["status"] != "passed" for step in results[name].get("steps", []))
        failed = failed or bool(results[name].get("error"))

    RECORD.write_text(record(commit, results, minutes))
    say("all", f"{minutes:.1f} min CPU, wrote {RECORD.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
