#!/usr/bin/env python3
"""Loop model bench"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

COLD_CASES = ("cold_11p7", "cold_12", "cold_12p3")
RELOCK_CASE = "relock_step"
JITTER_SOURCES = ("vco", "varactor_bias", "pump", "filter_resistor")
TEMPERATURES = (("cold", -40.0), ("hot", 125.0))
CROSS_ORDERS = ("cold_trim_hot_run", "hot_trim_cold_run")

# parameters compared with the committed fit, by name or name prefix
KEY_PARAMETERS = ("vco_band_", "vco_slope_", "cp_icp_up", "cp_icp_dn", "cp_up_shape", "cp_dn_shape",
                  "pfd_current", "rz", "c1", "c2", "vctrl_cap", "force_tau", "delay_", "noise_isf", "noise_qmax")


class StepError(Exception):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def figures(text):
    """Every 'name = number' line of a step's output."""
    values = {}
    for name, value in re.findall(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", text, re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def needed(values, name, step):
    if name not in values:
        raise StepError(f"{step} printed no {name}")
    if not math.isfinite(values[name]):
        raise StepError(f"{step} gave {name} = {values[name]}")
    return values[name]


def run_step(name, command, workdir, cpu):
    """Run one step from the project root, keep its output in workdir and fail on a non-zero exit."""
    say(f"{name}: {' '.join(str(part) for part in command)}")
    before = os.times()
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    after = os.times()
    cpu[name] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise StepError(f"{name} failed (exit {result.returncode}): {' | '.join(tail)}")
    return result.stdout


def run_cases(cases, params, workdir, cpu):
    """Run the model cases, two at a time, and fail after the last one if any failed."""
    outputs = {}
    failures = []
    pending = list(cases)
    running = []
    started = {}
    try:
        while pending or running:
            while pending and len(running) < 2:
                case = pending.pop(0)
                out = workdir / case
                out.mkdir(parents=True, exist_ok=True)
                command = [sys.executable, "model/sim.py", "--params", params, "--case", case, "--out", out]
                say(f"{case}: {' '.join(str(part) for part in command)}")
                log = open(workdir / f"{case}.log", "w")
                running.append((case, subprocess.Popen([str(part) for part in command], cwd=ROOT, stdout=log,
                                                       stderr=subprocess.STDOUT), log))
                started[case] = time.time()
            case, process, log = running.pop(0)
            process.wait()
            log.close()
            text = (workdir / f"{case}.log").read_text(errors="replace")
            if process.returncode != 0:
                tail = text.strip().splitlines()[-5:]
                failures.append(f"{case} failed (exit {process.returncode}): {' | '.join(tail)}")
                say(failures[-1])
                continue
            say(f"{case}: done in {time.time() - started[case]:.0f} s")
            outputs[case] = text
    finally:
        # Stop the other case of a pair when one fails
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
    if failures:
        raise StepError("; ".join(failures))
    return outputs


def shift_pct(fresh, committed):
    """Largest relative difference of the key parameters, and the parameter that sets it."""
    worst = (None, 0.0)
    compared = 0
    for name, values in committed.items():
        if name == "corner" or not any(name == key or (key.endswith("_") and name.startswith(key))
                                       for key in KEY_PARAMETERS):
            continue
        if name not in fresh:
            raise StepError(f"the fresh fit has no {name}")
        new = fresh[name]
        if len(new) != len(values):
            raise StepError(f"{name} has {len(new)} values in the fresh fit and {len(values)} committed")
        for old_value, new_value in zip(values, new):
            if not (math.isfinite(old_value) and math.isfinite(new_value)):
                if math.isfinite(old_value) != math.isfinite(new_value):
                    raise StepError(f"{name} is finite in one fit only")
                continue
            if old_value == 0:
                raise StepError(f"{name} is zero in the committed fit")
            difference = 100.0 * abs(new_value - old_value) / abs(old_value)
            compared += 1
            if difference > worst[1] or worst[0] is None:
                worst = (name, difference)
    if compared == 0:
        raise StepError("no key parameter to compare")
    return worst


def cross_figures(values):
    """Lowest and highest bandwidth and lowest margin over both orders of trim and run temperature."""
    low = [needed(values, f"bw_{order}_low_mhz", "budget") for order in CROSS_ORDERS]
    high = [needed(values, f"bw_{order}_high_mhz", "budget") for order in CROSS_ORDERS]
    margin = [needed(values, f"pm_{order}_min_deg", "budget") for order in CROSS_ORDERS]
    return [("bw_cross_min_mhz", min(low)), ("bw_cross_max_mhz", max(high)), ("pm_cross_min_deg", min(margin))]


def temperatures():
    cpu = {}
    rows = []
    try:
        ctx = blocks.context_from_env()
        committed = ROOT / "model" / "params" / f"{ctx.corner}.txt"
        if not committed.exists():
            raise StepError(f"no committed {ctx.corner} fit for the budget")

        # Measure and fit at each extreme
        params = {}
        for label, temp in TEMPERATURES:
            part = ctx.at_temperature(temp, ctx.workdir / label)
            say(f"{label}: {ctx.corner}, {part.vdd} V, {temp:g} C")
            summary = blocks.measure_temperature(part)
            cpu.update({f"{label} {name}": seconds for name, seconds in part.cpu.items()})
            path = part.workdir / "blocks.json"
            blocks.write_blocks(path, summary)
            params[label] = part.workdir / "params.txt"
            run_step(f"fit_{label}", [sys.executable, "model/fit.py", path, params[label]], ctx.workdir, cpu)
            rows.append((f"vtap4_{label}_v", summary["bias"]["vtap_v"][-1]))
            rows.append((f"vtap0_{label}_v", summary["bias"]["vtap_v"][0]))

        # Trim at one extreme and run at the other
        budget_text = run_step("budget", [sys.executable, "model/budget.py", committed,
                                          "--cold", params["cold"], "--hot", params["hot"]], ctx.workdir, cpu)
        printing = False
        for line in budget_text.splitlines():
            printing = printing or line.startswith("budget: trimmed at")
            if printing and not re.match(r"^[A-Za-z_][A-Za-z0-9_]* = ", line):
                say(f"budget | {line}")
        budget = figures(budget_text)
        for order in CROSS_ORDERS:
            rows += [(f"bw_{order}_low_mhz", needed(budget, f"bw_{order}_low_mhz", "budget")),
                     (f"bw_{order}_high_mhz", needed(budget, f"bw_{order}_high_mhz", "budget")),
                     (f"pm_{order}_min_deg", needed(budget, f"pm_{order}_min_deg", "budget"))]
        rows += cross_figures(budget)
    except (MeasureError, StepError, OSError) as error:
        for name, value in rows:
            print(f"{name} = {value:.6g}")
        say(f"failed: {error}")
        say("CPU so far: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in cpu.items()))
        return 1

    say("CPU: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in cpu.items()))
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {sum(cpu.values()) / 60:.2f}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="block set, fit and loop model")
    parser.add_argument("--temperatures", action="store_true",
                        help="trim at -40 C and run at 125 C and the reverse, on the corner's process and supply")
    if parser.parse_args().temperatures:
        return temperatures()
    cpu = {}
    rows = []
    ctx = None
    try:
        ctx = blocks.context_from_env()
        workdir = ctx.workdir
        say(f"corner {ctx.corner}, {ctx.vdd} V, {ctx.temp} C")

        # Measure the blocks
        started = time.time()
        summary = blocks.measure_all(ctx)
        blocks_path = workdir / "blocks.json"
        blocks.write_blocks(blocks_path, summary)
        cpu.update({f"block {part}": seconds for part, seconds in ctx.cpu.items()})
        say(f"wrote {blocks_path} after {time.time() - started:.0f} s")
        rows += [
            ("vco_load_cap_ff", summary["vco"]["load_cap_f"] * 1e15),
            ("vco_step_shift_ppm", summary["vco"]["step_shift_ppm"]),
            ("vco_step_correction_ppm", summary["vco"]["step_correction_ppm"]),
        ]

        # Fit, model cases and budget
        params = workdir / "params.txt"
        run_step("fit", [sys.executable, "model/fit.py", blocks_path, params], workdir, cpu)
        budget_text = run_step("budget", [sys.executable, "model/budget.py", params], workdir, cpu)
        for line in budget_text.splitlines():
            if not re.match(r"^[A-Za-z_][A-Za-z0-9_]* = ", line):
                say(f"budget | {line}")
        budget = figures(budget_text)
        rows += [
            ("bw_min_mhz", needed(budget, "bw_low_mhz", "budget")),
            ("bw_max_mhz", needed(budget, "bw_high_mhz", "budget")),
            ("pm_min_deg", needed(budget, "pm_min_deg", "budget")),
            ("closed_bw_min_mhz", needed(budget, "closed_bw_low_mhz", "budget")),
            ("closed_bw_max_mhz", needed(budget, "closed_bw_high_mhz", "budget")),
            ("peaking_max_db", needed(budget, "peaking_max_db", "budget")),
        ]
        rows += [(f"rj_{source}_ps", needed(budget, f"jitter_{source}_ps", "budget")) for source in JITTER_SOURCES]
        rows += [
            ("rj_int_ps", needed(budget, "jitter_int_ps", "budget")),
            ("rj_frac_ps", needed(budget, "jitter_frac_ps", "budget")),
        ]
        say("random jitter is an estimate from simulated sensitivities (charge kicks and a varactor bias "
            "injection) and .noise of the VCO, varactor bias string, pump and filter, not a transient noise run")

        # Compare the fresh fit with the committed one
        committed_path = ROOT / "model" / "params" / f"{ctx.corner}.txt"
        if not committed_path.exists():
            raise StepError(f"no committed fit {committed_path.relative_to(ROOT)} to compare with")
        name, shift = shift_pct(fit.read_params(params), fit.read_params(committed_path))
        say(f"largest shift from {committed_path.relative_to(ROOT)}: {name}, {shift:.2f}%")
        rows.append(("fit_shift_pct", shift))

        # Lock and relock
        before = os.times()
        try:
            cases = run_cases(COLD_CASES + (RELOCK_CASE,), params, workdir, cpu)
        finally:
            after = os.times()
            cpu["model cases"] = (after.children_user + after.children_system) - (before.children_user + before.children_system)
        cold = {case: needed(figures(cases[case]), "lock_us", case) for case in COLD_CASES}
        relock = needed(figures(cases[RELOCK_CASE]), "relock_us", RELOCK_CASE)
        for case in COLD_CASES:
            say(f"{case}: lock in {cold[case]:.2f} us")
        rows += [("lock_us", max(cold.values())), ("relock_us", relock)]

        # Print the 64-cycle mean error at the end of each fractional case
        for case, label in (("cold_11p7", "11p7"), ("cold_12p3", "12p3"), (RELOCK_CASE, "relock")):
            rows.append((f"frac_mean_{label}_ps", needed(figures(cases[case]), "final_avg_ps", case)))
    except (MeasureError, StepError, fit.FitError, OSError) as error:
        for name, value in rows:
            print(f"{name} = {value:.6g}")
        if ctx is not None:
            cpu.update({f"block {part}": seconds for part, seconds in ctx.cpu.items()})
        say(f"failed: {error}")
        say("CPU so far: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in cpu.items()))
        return 1

    say("CPU: " + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in cpu.items()))
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {sum(cpu.values()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
