#!/usr/bin/env python3
"""Stock flow bench"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAGE_PATH = Path("sky130hd") / "pll_ctrl" / "base"
COMMITTED_POWER = ROOT / "flow" / "logic_power.txt"
POWER_FILE = "logic_power.txt"
PROGRESS = re.compile(r"^(run\.sh: .*|power\.tcl: .*|Running \S+, stage \S+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def run_flow(work):
    log_path = work / "flow.log"
    say(f"running flow/run.sh into {work / 'flow'} (log in {log_path})")
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen([str(ROOT / "flow" / "run.sh"), str(work / "flow")], cwd=ROOT,
                                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise BenchError(f"flow/run.sh: {error}")
        for line in process.stdout:
            log.write(line)
            if PROGRESS.match(line.rstrip()):
                say(line.rstrip())
        process.wait()
    wall = time.monotonic() - start
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"flow/run.sh took {wall / 60:.1f} min of wall time and {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} min of CPU")
    if process.returncode != 0:
        tail = log_path.read_text().strip().splitlines()[-15:]
        raise BenchError(f"flow/run.sh exited with {process.returncode}:\n" + "\n".join(tail))
    return log_path


def gate_netlist(work):
    """The logic's gate netlist in SPICE, checked against the IP's top"""
    flow = work / "flow"
    final = flow / "results" / "sky130hd" / "pll_ctrl" / "base" / "6_final.v"
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    library = cells / "spice" / "sky130_fd_sc_hd.spice"
    out = work / "pll_ctrl_gates.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "gate_spice.py"), str(final), str(library), str(out),
                             str(ROOT / "rtl" / "pll_ctrl.sv"), "--top", str(ROOT / "cells" / "sneck_phase.spice"),
                             "--analog", str(ROOT / "cells" / "pll_top.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).strip().splitlines():
        say(line)
    if result.returncode != 0:
        raise BenchError("the gate netlist does not fit the IP's top")
    return out


def read_text(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text()


def metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: {error}")


def metric(data, key, path):
    if key not in data:
        raise BenchError(f"{path} has no {key}")
    try:
        return float(data[key])
    except (TypeError, ValueError):
        raise BenchError(f"{path}: {key} = {data[key]!r} is not a number")


def one_match(pattern, text, what, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines of {what}, one expected")
    return float(found[0])


def agree(name, first, second, sources, tolerance=0.0):
    if abs(first - second) > tolerance:
        raise BenchError(f"{name} is {first} in {sources[0]} and {second} in {sources[1]}")


def route_violations(flow):
    # Count the detailed router's DRC errors and the antenna check after routing
    drc_path = flow / "reports" / STAGE_PATH / "5_route_drc.rpt"
    json_path = flow / "logs" / STAGE_PATH / "5_2_route.json"
    log_path = flow / "logs" / STAGE_PATH / "5_2_route.log"
    drc_entries = len(re.findall(r"^\s*violation type:", read_text(drc_path), re.MULTILINE))
    route = metrics(json_path)
    drc = metric(route, "detailedroute__route__drc_errors", json_path)
    agree("routing DRC errors", drc_entries, drc, (drc_path, json_path))

    antenna = metric(route, "detailedroute__antenna__violating__nets", json_path)
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", read_text(log_path))
    if not found:
        raise BenchError(f"{log_path} has no antenna check")
    agree("antenna violations", antenna, float(found[-1]), (json_path, log_path))
    return drc, antenna, drc_path, json_path


def finish_figures(flow):
    report_path = flow / "reports" / STAGE_PATH / "6_finish.rpt"
    json_path = flow / "logs" / STAGE_PATH / "6_report.json"
    report = read_text(report_path)
    final = metrics(json_path)

    # Take the design-rule counts from the report, checked against the metrics
    rules = {}
    for name, text, key in (("max_slew", "max slew", "max_slew"), ("max_cap", "max cap", "max_cap"),
                            ("max_fanout", "max fanout", "max_fanout")):
        count = one_match(rf"^{text} violation count (\d+)\s*$", report, f"{text} violations", report_path)
        agree(f"{text} violations", count, metric(final, f"finish__timing__drv__{key}", json_path),
              (report_path, json_path))
        rules[name] = count

    # Take the worst slacks over both corners
    setup = metric(final, "finish__timing__setup__ws", json_path)
    hold = metric(final, "finish__timing__hold__ws", json_path)
    worst = one_match(r"^worst slack max (\S+)\s*$", report, "worst setup slack", report_path)
    agree("setup slack", round(setup, 2), worst, (json_path, report_path), 0.011)
    corners = set(re.findall(r"^Corner: (\S+)\s*$", report, re.MULTILINE))
    if corners != {"slow", "fast"}:
        raise BenchError(f"{report_path} names the corners {sorted(corners)}, slow and fast expected")

    # Count cells without fill and tap cells
    classes = {key.split(":", 1)[1]: metric(final, key, json_path) for key in final
               if key.startswith("finish__design__instance__count__class:")}
    areas = {key.split(":", 1)[1]: metric(final, key, json_path) for key in final
             if key.startswith("finish__design__instance__area__class:")}
    if "tap_cell" not in classes or "tap_cell" not in areas:
        raise BenchError(f"{json_path} has no tap cell class")
    total = metric(final, "finish__design__instance__count", json_path)
    area = metric(final, "finish__design__instance__area", json_path)
    counted = sum(count for name, count in classes.items() if name != "fill_cell")
    agree("instance count", counted, total, (f"{json_path} classes", json_path))
    cells = total - classes["tap_cell"]
    cell_area = area - areas["tap_cell"]
    return rules, setup, hold, cells, cell_area, report_path, json_path


def power_figures(work):
    log_path = work / "flow" / "power.log"
    values = {}
    for line in read_text(log_path).splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).startswith("power_"):
            values[match.group(1)] = match.group(2)
    for key in ("power_total_mw", "power_lock0_mw", "power_activity", "power_parasitics"):
        if key not in values:
            raise BenchError(f"{log_path} has no {key}")
    try:
        power = float(values["power_total_mw"])
        lock0 = float(values["power_lock0_mw"])
    except ValueError:
        raise BenchError(f"{log_path}: a power figure is not a number")
    return power, lock0, values["power_activity"], values["power_parasitics"], log_path


def committed_power():
    try:
        return loop.logic_power_mw()
    except (OSError, ValueError, measure.MeasureError) as error:
        raise BenchError(f"{COMMITTED_POWER}: {error}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    fresh_power_path = work / POWER_FILE

    try:
        # Start from an empty run folder, so every report is this run's
        shutil.rmtree(work / "flow", ignore_errors=True)
        fresh_power_path.unlink(missing_ok=True)
        run_flow(work)

        # Read the flow's reports
        flow = work / "flow"
        drc, antenna, drc_path, route_json = route_violations(flow)
        rules, setup, hold, cells, area, report_path, final_json = finish_figures(flow)
        power, lock0, activity, parasitics, power_log = power_figures(work)
        gate_netlist(work)
        violations = drc + antenna + sum(rules.values())

        say(f"routing DRC errors {drc:.0f} from {drc_path.relative_to(work)} and {route_json.relative_to(work)}")
        say(f"antenna violations {antenna:.0f} from {route_json.relative_to(work)}")
        for name, count in rules.items():
            say(f"{name} violations {count:.0f} at slow and fast from {report_path.relative_to(work)}")
        say(f"setup and hold slack over slow and fast from {final_json.relative_to(work)}")
        say(f"cells and area without fill and tap cells from {final_json.relative_to(work)}")
        say(f"power at tt from {power_log.relative_to(work)}, activity {activity}, wires from {parasitics}")
        say(f"for comparison, activity lock0 (data inputs still) gives {lock0:.3f} mW")

        # Keep the fresh power figure for make flow, then compare it with the committed one
        fresh_power_path.write_text(
            f"Generated by make flow (python3 bench/flow.py) at activity {activity}: every net 0.1 transitions a"
            f" refclk cycle, refclk and fb at 100 MHz as in integer lock, the counter stopped, typical Liberty,"
            f" routed layout with {parasitics} wires\n"
            f"power_mw = {power:.3f}\n")
        committed = committed_power()
        shift = round((power - committed) / committed * 100.0, 2) + 0.0
        say(f"power shift from {COMMITTED_POWER.relative_to(ROOT)} ({committed:.3f} mW)")
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations:.0f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_mw = {power:.3f}")
    print(f"power_shift_pct = {shift:.2f}")
    print(f"cells = {cells:.0f}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
