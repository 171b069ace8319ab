#!/usr/bin/env python3
"""Block benches at the crossing corners"""
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIM = ROOT / "bench" / "sim.sh"
RECORD = ROOT / "doc" / "runs" / "crossings.rst"
WORK = ROOT / "build" / "crossings"
CORNERS = ("tt", "slow_cold", "fast_hot")
PARALLEL = 3

FATAL = ("aborted", "timestep too small", "fatal", "segmentation", "singular matrix",
         "could not find a valid modelname")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*(?:$|\s)")

# The VCO corners of the tuning range, band 15 at the lowest control voltage and band 0 at the highest
VCO_POINTS = (("band8", 8, 0.85), ("band15_low", 15, 0.40), ("band0_high", 0, 1.30))

# Twice the 45 mV that the 0.1 pC start-up kick leaves on the tank, so a larger swing sustains itself
OSCILLATION_V = 0.1

# Static charge that moves the lock point by 20 ps at 330 uA, the lock row's limit
LOCK_CHARGE_FC = 20e-12 * 330e-6 * 1e15


# Checks

class Check:
    """One judged or reported figure of a block."""

    def __init__(self, figure, kind, *values, row=None, note=None):
        self.figure = figure
        self.kind = kind
        self.values = values
        self.row = row
        self.note = note

    def criterion(self):
        kind, values = self.kind, self.values
        if kind == "max":
            text = f"at most {values[0]:g}"
        elif kind == "min":
            text = f"at least {values[0]:g}"
        elif kind == "range":
            text = f"{values[0]:g} to {values[1]:g}"
        elif kind == "equal":
            text = f"exactly {values[0]:g}"
        elif kind == "near":
            text = f"within {values[0]:g}% of tt"
        elif kind == "near_abs":
            text = f"within {values[0]:.3g} of tt"
        elif kind == "positive_near":
            text = f"above 0, within {values[0]:g}% of tt"
        elif kind == "negative_near":
            text = f"below 0, within {values[0]:g}% of tt"
        else:
            text = "reported"
        if self.row:
            text += f" (row ``{self.row}``)"
        if self.note:
            text += f", {self.note}"
        return text

    def judge(self, value, reference):
        """PASS, FAIL or INFO for value, with reference the figure at tt."""
        if value is None or not math.isfinite(value):
            return "FAIL"
        kind, values = self.kind, self.values
        if kind == "info":
            return "INFO"
        if kind in ("near", "near_abs", "positive_near", "negative_near"):
            if reference is None or not math.isfinite(reference):
                return "FAIL"
        if kind == "max":
            good = value <= values[0]
        elif kind == "min":
            good = value >= values[0]
        elif kind == "range":
            good = values[0] <= value <= values[1]
        elif kind == "equal":
            good = value == values[0]
        elif kind == "near":
            good = reference != 0 and abs(value / reference - 1) * 100 <= values[0]
        elif kind == "near_abs":
            good = abs(value - reference) <= values[0]
        elif kind == "positive_near":
            good = value > 0 and reference > 0 and abs(value / reference - 1) * 100 <= values[0]
        elif kind == "negative_near":
            good = value < 0 and reference < 0 and abs(value / reference - 1) * 100 <= values[0]
        else:
            raise ValueError(f"unknown check kind {kind}")
        return "PASS" if good else "FAIL"


def bias_checks():
    checks = [
        Check("startup_us", "max", 2.0, row="bias_start"),
        Check("vbias_var_settle_us", "max", 2.0, row="vbias_var_settle"),
        Check("vtap2_settle_us", "max", 2.0, note="the sequencer's 2 us force hold"),
    ]
    for name in ("vco", "div", "ck", "ck90", "fb", "dmy", "cp"):
        checks.append(Check(f"i_{name}_ua", "near", 15, note="the bias cell's corner budget"))
    checks += [
        Check("tap_span_low_v", "near", 3, note="vtap3 - vtap0, which the logic takes as 0.45 V"),
        Check("tap_span_high_v", "near", 3, note="vtap4 - vtap1, which the logic takes as 0.45 V"),
    ]
    checks += [Check(f"vtap{tap}", "info") for tap in range(5)]
    checks += [
        Check("vbias_var", "info", note="falls with temperature by design"),
        Check("vbias_var_peak", "info"),
        Check("ioff_na", "info"),
        Check("power_mw", "info"),
    ]
    return checks


def refbuf_checks():
    return [
        Check("period_ns", "range", 9.9, 10.1, note="toggles at the reference rate"),
        Check("delay_rise_ps", "info"),
        Check("delay_fall_ps", "info"),
        Check("rise_ps", "info"),
        Check("fall_ps", "info"),
        Check("duty_pct", "info"),
        Check("power_mw", "info"),
    ]


def pfd_checks():
    checks = [
        Check("reset_min_ps", "min", 150, row="pfd_reset_min", note="both edge orders, -50 to 50 ps"),
        Check("reset_max_ps", "max", 300, row="pfd_reset_max", note="both edge orders, -50 to 50 ps"),
        Check("reset_ref_late_ps", "info", note="reference 20 ps late"),
        Check("reset_fb_late_ps", "info", note="feedback 20 ps late"),
        Check("width_ref_late_ps", "info", note="up width, reference 20 ps late"),
        Check("width_fb_late_ps", "info", note="dn width, feedback 20 ps late"),
        Check("reset_up_ps", "info", note="up width in lock"),
        Check("reset_dn_ps", "info", note="dn width in lock"),
        Check("deadzone_ok", "equal", 1, note="no dead zone from -50 to 50 ps"),
    ]
    expected = (("late_lock_winlo", 0), ("late_fb_late_1ns_winlo", 1), ("late_fb_early_1ns_winlo", 1),
                ("late_lock_winhi", 0), ("late_fb_late_1ns_winhi", 0), ("late_fb_early_1ns_winhi", 0),
                ("late_fb_late_2ns_winhi", 1), ("late_fb_early_2ns_winhi", 1))
    checks += [Check(name, "equal", level) for name, level in expected]
    checks += [
        Check("net_0_ps", "info"),
        Check("window_winlo_ps", "info"),
        Check("window_winhi_ps", "info"),
        Check("pfd_power_uw", "info"),
    ]
    return checks


def cp_checks():
    return [
        Check("icp_trim16_ua", "near", 3),
        Check("icp_trim0_ua", "near", 3),
        Check("icp_trim31_ua", "near", 3),
        Check("mismatch_max_pct", "max", 2, note="up against down over 0.3 to 1.4 V"),
        Check("icp_span_mid_pct", "max", 2, note="Icp over 0.5 to 1.2 V"),
        Check("leakage_max_na", "max", 10, note="idle pump and filter switch"),
        Check("icp_span_pct", "info"),
        Check("replica_offset_mv", "info"),
        Check("dump_offset_mv", "info"),
        Check("cp_power_uw", "info"),
    ]


def cp_pulse_checks():
    return [
        Check("q_late_1ns_fc", "positive_near", 10),
        Check("q_early_1ns_fc", "negative_near", 10),
        Check("q_lock_fc", "near_abs", LOCK_CHARGE_FC, note="20 ps of lock phase at 330 uA"),
        Check("icp_pulsed_ua", "near", 3),
    ]


def div2_checks():
    return [
        Check("division_errors", "equal", 0, note="1.8 to 3.0 GHz input, weak and strong drive"),
        Check("f_out_ghz", "range", 1.194, 1.206),
        Check("f_out_1p8_ghz", "range", 0.8955, 0.9045),
        Check("f_out_1p8_ghz_strong", "range", 0.8955, 0.9045),
        Check("f_out_3p0_ghz", "range", 1.4925, 1.5075),
        Check("f_out_3p0_ghz_strong", "range", 1.4925, 1.5075),
        Check("iq_err_deg", "info"),
        Check("swing_mv_pp", "info"),
        Check("supply_ma", "info"),
        Check("cin_p_ff", "info"),
    ]


def divq_checks():
    return [
        Check("f_out_ghz", "range", 1.188, 1.212),
        Check("iq_err_deg", "max", 3.0, row="iq_phase", note="nominal devices"),
        Check("duty_min_pct", "min", 48, row="duty_low", note="nominal devices"),
        Check("duty_max_pct", "max", 52, row="duty_high", note="nominal devices"),
        Check("rise_ps", "max", 60, note="the buffer's edge budget"),
        Check("fall_ps", "max", 60, note="the buffer's edge budget"),
        Check("iq_mean_deg", "info"),
        Check("divq_mw", "info"),
        Check("load_buffers_mw", "info"),
    ]


def mmd_checks():
    return [
        Check("ratio_errors_1g2", "equal", 0, note="N = 8 to 15 at 1.2 GHz"),
        Check("ratio_errors_1g5", "equal", 0, note="N = 8 to 15 at 1.5 GHz"),
        Check("fmax_1g5_ok", "equal", 1),
        Check("mmd_start_cases", "equal", 40),
        Check("mmd_start_failures", "equal", 0, note="every start state"),
        Check("step_12_13_errors", "equal", 0),
        Check("step_8_15_errors", "equal", 0),
        Check("step_12_13_delay_ns", "info"),
        Check("step_8_15_delay_ns", "info"),
        Check("power_mw", "info"),
    ]


def calcnt_checks():
    return [
        Check("count_errors", "equal", 0),
        Check("count_1", "equal", 120),
        Check("count_2", "equal", 120),
        Check("count_3", "equal", 120),
        Check("hold_drift", "equal", 0, note="state held after en falls"),
        Check("idle_current_na", "info"),
    ]


def vco_checks():
    return [
        Check("band8_f_ghz", "info", note="band 8 at 0.85 V"),
        Check("band15_low_f_ghz", "max", 2.34, row="range_low", note="band 15 at 0.40 V"),
        Check("band0_high_f_ghz", "min", 2.46, row="range_high", note="band 0 at 1.30 V"),
        Check("band8_vdiff_peak", "min", OSCILLATION_V, note="oscillates"),
        Check("band15_low_vdiff_peak", "min", OSCILLATION_V, note="oscillates"),
        Check("band0_high_vdiff_peak", "min", OSCILLATION_V, note="oscillates"),
        Check("band8_power_mw", "info"),
        Check("band8_vds_pair_peak", "info"),
        Check("band8_varactor_min", "info"),
        Check("band8_bank_vdg_peak", "info"),
    ]


def drive_checks():
    return [
        Check("drive_margin_db", "min", 6.0, row="divider_drive", note="every band code, 0.40 to 1.30 V"),
        Check("drive_least_mv", "info", note="largest least dividing swing a side"),
        Check("swing_min_mv", "info", note="smallest VCO swing a side"),
        Check("f_min_ghz", "max", 2.34, row="range_low"),
        Check("f_max_ghz", "min", 2.46, row="range_high"),
    ]


# Block, bench, judged figures
BLOCKS = (
    ("bias", "bias", bias_checks),
    ("refbuf", "refbuf", refbuf_checks),
    ("pfd", "pfd", pfd_checks),
    ("cp", "cp", cp_checks),
    ("pfd and cp", "cp_pulse", cp_pulse_checks),
    ("div2", "div2", div2_checks),
    ("divq", "divq", divq_checks),
    ("mmd", "mmd", mmd_checks),
    ("calcnt", "calcnt", calcnt_checks),
    ("vco", "vco_tran", vco_checks),
    ("VCO into divq", "vco", drive_checks),
)

# Longest first, so that three workers finish together
ORDER = ("vco", "mmd", "cp", "calcnt", "pfd", "div2", "cp_pulse", "vco_tran", "divq", "bias", "refbuf")

# Cells of bench vco, the drawn divq as the sign-off tool extracts it (make crossings runs that first),
# and the start-up settings that bench/sim.sh gives ngspice
VCO_CELLS = ("coil", "vco", "div2_cml", "cml2cmos", "bias")
DIVQ_EXTRACTED = ROOT / "build" / "signoff" / "divq" / "netlists" / "divq.spice"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# Runs

class Run:
    def __init__(self, bench, corner, label=None):
        self.bench = bench
        self.corner = corner
        self.label = label or bench
        self.folder = None
        self.cpu = 0.0
        self.figures = {}
        self.errors = []
        self.notes = []


lock = threading.Lock()


def say(text):
    with lock:
        print(f"crossings: {text}", flush=True)


def wait_cpu(process):
    """Wait for process and return its exit code and the CPU seconds of it and its children."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def temperature(corner):
    for path in (ROOT / "bench" / "crossings.toml", ROOT / "signoff" / "pll.limits.toml"):
        with open(path, "rb") as handle:
            for entry in tomllib.load(handle)["corner"]:
                if entry["name"] == corner:
                    return float(entry["temp"])
    raise SystemExit(f"crossings: no corner {corner}")


def read_log(run, log):
    """Collect the figures, fatal lines and analysis temperatures of one ngspice log."""
    if not log.exists():
        run.errors.append(f"no log {log}")
        return
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            run.figures[match.group(1)] = float(match.group(2))
            continue
        lowered = line.lower()
        if lowered.startswith("warning"):
            run.notes.append(line.strip())
        elif any(mark in lowered for mark in FATAL):
            run.errors.append(line.strip())
        elif lowered.startswith("error") and "out of range for" not in lowered:
            run.notes.append(line.strip())

    # Check the corner of every analysis
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    want = temperature(run.corner)
    if not found:
        run.errors.append("the log shows no analysis temperature")
    elif any(abs(value - want) > 0.01 for value in found):
        run.errors.append(f"ran at {sorted(found)} C, {want:g} C expected")


def simulate(run):
    """Run one bench through bench/sim.sh."""
    run.folder = ROOT / "build" / "sim" / f"{run.bench}-{run.corner}"
    log = WORK / f"{run.label}-{run.corner}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen([str(SIM), run.bench, run.corner], cwd=ROOT, stdout=handle,
                                   stderr=subprocess.STDOUT)
        code, run.cpu = wait_cpu(process)
    if code != 0:
        run.errors.append(f"bench/sim.sh exited {code}, see {log.relative_to(ROOT)}")
    read_log(run, run.folder / "run.log")

    # Keep a copy, because bench/sim.sh reuses its folder
    if (run.folder / "run.log").exists():
        shutil.copy(run.folder / "run.log", WORK / f"{run.label}-{run.corner}.run.log")


def vco_bench(run):
    """Run bench/vco.py with the corner's header and the schematic cells, as the sign-off tool does."""
    run.folder = WORK / f"{run.label}-{run.corner}"
    run.folder.mkdir(parents=True, exist_ok=True)
    header = run.folder / "header.spice"
    corner = subprocess.run([sys.executable, str(ROOT / "bench" / "corner.py"), run.corner], cwd=ROOT,
                            capture_output=True, text=True)
    if corner.returncode != 0:
        run.errors.append(f"bench/corner.py exited {corner.returncode}")
        return
    header.write_text(corner.stdout)
    netlist = run.folder / "cells.spice"
    if not DIVQ_EXTRACTED.exists():
        run.errors.append(f"no extracted divq in {DIVQ_EXTRACTED.relative_to(ROOT)}")
        return
    cells = [(ROOT / "cells" / f"{cell}.spice").read_text() for cell in VCO_CELLS]
    netlist.write_text("".join(cells) + DIVQ_EXTRACTED.read_text())
    vdd = re.search(r"^\.param vdd=(\S+)", corner.stdout, re.MULTILINE)
    if not vdd:
        run.errors.append("bench/corner.py printed no supply")
        return
    (run.folder / ".spiceinit").write_text(SPICEINIT)
    environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_DIR": str(run.folder), "SIGNOFF_VDD": vdd.group(1)}
    log = run.folder / "bench.log"
    with open(log, "w") as handle:
        process = subprocess.Popen([sys.executable, str(ROOT / "bench" / "vco.py")], cwd=run.folder,
                                   stdout=handle, stderr=subprocess.STDOUT, env=environment)
        code, run.cpu = wait_cpu(process)
    if code != 0:
        run.errors.append(f"bench/vco.py exited {code}, see {log.relative_to(ROOT)}")

    # Read the figures from the bench and the corner from each ngspice log
    ngspice = [run.folder / "vco_bench.log", run.folder / "drive_bench.log"]
    missing = [path.name for path in ngspice if not path.exists()]
    if missing:
        run.errors.append(f"no ngspice log {', '.join(missing)}")
        return
    combined = run.folder / "combined.log"
    combined.write_text("".join(path.read_text(errors="replace") for path in [log] + ngspice))
    read_log(run, combined)


def vco_point(base, run, band, vctrl):
    """Run the assembled VCO deck again at another band and control voltage."""
    deck = (base / "deck.sp").read_text()
    new, count = re.subn(r"^\.param band=\S+ vctrl=\S+$", f".param band={band} vctrl={vctrl}", deck,
                         flags=re.MULTILINE)
    if count != 1:
        run.errors.append(f"found {count} band and vctrl lines in {base / 'deck.sp'}, expected 1")
        return
    run.folder = WORK / f"{run.label}-{run.corner}"
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "deck.sp").write_text(new)
    shutil.copy(base / ".spiceinit", run.folder / ".spiceinit")
    with open(run.folder / "run.log", "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run.folder, stdout=handle,
                                   stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
        code, run.cpu = wait_cpu(process)
    if code != 0:
        run.errors.append(f"ngspice exited {code} in {run.folder.relative_to(ROOT)}")
    read_log(run, run.folder / "run.log")


def job(bench, corner):
    """Every run of one bench at one corner, in order."""
    started = time.time()
    if bench == "vco":
        run = Run(bench, corner, label="vco-drive")
        vco_bench(run)
        runs = [run]
    elif bench != "vco_tran":
        run = Run(bench, corner)
        simulate(run)
        runs = [run]
    else:
        first = Run(bench, corner, label="vco_tran-band8")
        simulate(first)
        runs = [first]
        for label, band, vctrl in VCO_POINTS[1:]:
            run = Run(bench, corner, label=f"vco_tran-{label}")
            if first.errors:
                run.errors.append("the band 8 run failed, so no deck to vary")
            else:
                vco_point(first.folder, run, band, vctrl)
            runs.append(run)
    for run in runs:
        state = "failed" if run.errors else "done"
        say(f"{run.label} at {corner} {state}, {run.cpu:.1f} s CPU, {len(run.figures)} figures")
    say(f"{bench} at {corner} took {time.time() - started:.0f} s")
    return bench, corner, runs


# Figures of a block

def block_figures(bench, runs):
    """Figures for the checks, with the derived ones added."""
    if bench == "vco_tran":
        figures = {}
        for (label, _, _), run in zip(VCO_POINTS, runs):
            if run.errors:
                continue
            for name, value in run.figures.items():
                figures[f"{label}_{name}"] = value
        return figures
    run = runs[0]
    if run.errors:
        return {}
    figures = dict(run.figures)
    if bench == "bias":
        if "vtap3" in figures and "vtap0" in figures:
            figures["tap_span_low_v"] = figures["vtap3"] - figures["vtap0"]
        if "vtap4" in figures and "vtap1" in figures:
            figures["tap_span_high_v"] = figures["vtap4"] - figures["vtap1"]
    if bench == "refbuf" and "m_next_rise" in figures and "m_out_rise" in figures:
        figures["period_ns"] = (figures["m_next_rise"] - figures["m_out_rise"]) * 1e9
    return figures


# Record

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        raise SystemExit("crossings: git gave no commit")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    text = head.stdout.strip()
    if dirty.returncode != 0 or dirty.stdout.strip():
        text += " + uncommitted changes"
    return text


def corner_table():
    rows = []
    for path in (ROOT / "signoff" / "pll.limits.toml", ROOT / "bench" / "crossings.toml"):
        with open(path, "rb") as handle:
            for entry in tomllib.load(handle)["corner"]:
                if entry["name"] in CORNERS:
                    rows.append([entry["name"], entry["process"], f"{entry['vdd']:g}", f"{entry['temp']:g}",
                                 entry.get("res", "typical"), entry.get("cap", "typical")])
    rows.sort(key=lambda row: CORNERS.index(row[0]))
    return table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)


def table(header, rows):
    """Simple reStructuredText table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def number(value):
    if value is None:
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}"


def record(results, stamp, wall, cpu_total):
    """Write doc/runs/crossings.rst."""
    lines = [
        "Block benches at the crossing corners",
        "=====================================",
        "",
        "The sign-off corners pair slow transistors with the hot end and fast ones with the cold end. The",
        "specification's ranges also allow the crossings below, where the transistors and the passives",
        "pull against each other. ``make crossings`` runs each block's shortest bench at both",
        "crossings and at tt for reference, through ``bench/sim.sh``, three ngspice runs at a time with",
        "one thread each. The crossings are kept in ``bench/crossings.toml``, where ``bench/corner.py``",
        "finds them beside the corners of the locked limits file.",
        "",
        *corner_table(),
        "",
        "Every figure comes from the schematic with estimated wire loads and nominal devices (no mismatch",
        "sample). Bench ``divq`` runs its schematic here, not the extracted layout, so its rows read only",
        "as a check that the block still works. The VCO runs bench ``vco_tran`` at band 8 and 0.85 V, and",
        "again at the two ends of the tuning range (band 15 at 0.40 V and band 0 at 1.30 V), so the range",
        "rows rest on the tuning being monotonic in band and control. The band overlap is not measured,",
        "and the tank swing is judged only as proof that the oscillation sustains itself. Bench ``vco``,",
        "the sign-off bench, runs here on the schematic cells and the extracted divq, for the divider's",
        "drive margin over every band code and the range rows over all of them.",
        "",
        "A figure passes when it meets its criterion. A figure judged against tt must lie within the",
        "stated share of the tt run of the same command. Figures marked INFO are reported for comparison",
        "and judge nothing. A run that fails, or a figure that a bench does not print, fails.",
        "",
        "The filter has no bench of its own. Here it is covered only by the bypass switch's leakage in",
        "bench ``cp``. Its settling is in benches ``force`` and ``loop``, which are longer and not run",
        "here. Bench ``force`` is not the pump's shortest bench either, so row ``force_settle`` is not",
        "judged at the crossings.",
        "",
        "Run",
        "---",
        "",
        f"The record below is from commit ``{stamp}``, made by ``make crossings``, which took",
        f"{wall / 60:.1f} minutes and {cpu_total / 60:.1f} minutes of CPU in all.",
        "",
    ]

    # Summary
    rows = []
    failures = []
    for block, bench, checks in BLOCKS:
        row = [block, f"``{bench}``"]
        cpu = []
        for corner in CORNERS:
            runs = results[(bench, corner)]
            figures = block_figures(bench, runs)
            reference = block_figures(bench, results[(bench, "tt")])
            failed = 0
            for check in checks():
                verdict = check.judge(figures.get(check.figure), reference.get(check.figure))
                if verdict == "FAIL":
                    failed += 1
                    failures.append((block, corner, check, figures.get(check.figure), reference.get(check.figure)))
            broken = [run for run in runs if run.errors]
            row.append("FAIL" if failed or broken else "PASS")
            cpu.append(sum(run.cpu for run in runs))
        rows.append(row + [" / ".join(f"{seconds:.0f}" for seconds in cpu)])
    lines += table(["Block", "Bench", *CORNERS, "CPU (s)"], rows)
    lines += [
        "",
        "The CPU column gives tt, slow_cold and fast_hot in that order.",
        "",
    ]

    # Failures
    lines += ["Failures", "--------", ""]
    broken = [run for key in results for run in results[key] if run.errors]
    if not failures and not broken:
        lines += ["No figure failed.", ""]
    else:
        rows = []
        for block, corner, check, value, reference in failures:
            rows.append([block, corner, f"``{check.figure}``", number(value), number(reference), check.criterion()])
        if rows:
            lines += table(["Block", "Corner", "Figure", "Value", "tt", "Criterion"], rows)
            lines.append("")
        for run in broken:
            lines.append(f"Run ``{run.label}`` at {run.corner} failed: {'; '.join(run.errors[:3])}")
            lines.append("")

    # Blocks
    lines += ["Figures", "-------", ""]
    for block, bench, checks in BLOCKS:
        title = f"{block}, bench ``{bench}``"
        lines += [title, "~" * len(title), ""]
        reference = block_figures(bench, results[(bench, "tt")])
        per_corner = {corner: block_figures(bench, results[(bench, corner)]) for corner in CORNERS}
        rows = []
        for check in checks():
            row = [f"``{check.figure}``", check.criterion()]
            for corner in CORNERS:
                value = per_corner[corner].get(check.figure)
                verdict = check.judge(value, reference.get(check.figure))
                row.append(f"{number(value)} {verdict}")
            rows.append(row)
        lines += table(["Figure", "Criterion", *CORNERS], rows)
        notes = sorted({note for corner in CORNERS for run in results[(bench, corner)] for note in run.notes})
        if notes:
            lines += ["", "ngspice printed these warnings and errors, which did not stop the run:", ""]
            lines += [f"- ``{note}``" for note in notes[:6]]
        lines.append("")

    # Runs
    lines += ["Runs", "----", "", "Each run's ngspice log is kept in ``build/crossings/``.", ""]
    rows = []
    for bench in ORDER:
        for corner in CORNERS:
            for run in results[(bench, corner)]:
                rows.append([f"``{run.label}``", corner, f"{run.cpu:.1f}", "failed" if run.errors else "done"])
    lines += table(["Run", "Corner", "CPU (s)", "ngspice"], rows)
    lines.append("")
    RECORD.write_text("\n".join(lines))
    return failures, broken


def main():
    if shutil.which("ngspice") is None:
        raise SystemExit("crossings: ngspice is not on the path")
    WORK.mkdir(parents=True, exist_ok=True)
    stamp = commit()
    say(f"{len(ORDER)} benches at {', '.join(CORNERS)}, {PARALLEL} at a time, commit {stamp}")

    # Run every bench at every corner
    started = time.time()
    results = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(job, bench, corner) for bench in ORDER for corner in CORNERS]
        for future in futures:
            bench, corner, runs = future.result()
            results[(bench, corner)] = runs
    wall = time.time() - started
    cpu_total = sum(run.cpu for runs in results.values() for run in runs)

    # Judge and write the record
    failures, broken = record(results, stamp, wall, cpu_total)
    say(f"wrote {RECORD.relative_to(ROOT)}, {wall / 60:.1f} min, {cpu_total / 60:.1f} min CPU")
    for block, corner, check, value, reference in failures:
        say(f"FAIL {block} at {corner}: {check.figure} = {number(value)} (tt {number(reference)}), {check.criterion()}")
    for run in broken:
        say(f"FAIL run {run.label} at {run.corner}: {'; '.join(run.errors[:3])}")
    if failures or broken:
        say(f"{len(failures)} figures and {len(broken)} runs failed")
        sys.exit(1)
    say("every figure passed")


if __name__ == "__main__":
    main()
