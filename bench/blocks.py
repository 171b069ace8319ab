#!/usr/bin/env python3
"""Block measurements for the loop model"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import tank_load  # noqa: E402
from measure import MeasureError, crossings, step_check, step_corrected  # noqa: E402

F_REF = 100e6
N_INT = 12
F_TARGET = 2 * N_INT * F_REF
BANDS = list(range(16))
# Halve the spacing beside both ends of the selection window (0.56 and 1.15 V). On a 0.15 V grid the
# fit read the local slope at 1.15 V 4.5% low against a 0.025 V sweep of band 0 at ss, and 1.4% low
# with these points.
VCTRL_POINTS = [0.40, 0.475, 0.55, 0.70, 0.85, 1.00, 1.15, 1.225, 1.30]
VCTRL_PREFERRED = 0.85
TRIMS = [0, 8, 16, 24, 31]
TRIM_NOMINAL = 16
# the pump's noise at both ends of the trim and at its middle, so the budget reads it at the lock trim
NOISE_TRIMS = [0, TRIM_NOMINAL, 31]
# The loop model holds tables of 16 points or fewer
MODEL_POINTS = 16
# Crowd the pump points towards the rails, where the cascoded legs leave saturation
# The upper points keep their headroom below the supply, so ss at 1.71 V still ends 50 mV under it
PUMP_VCTRL = [0.05, 0.075, 0.10, 0.15, 0.20, 0.30, 0.50, 0.85]
PUMP_HEADROOM = [0.60, 0.35, 0.25, 0.20, 0.15, 0.10, 0.075, 0.05]
TAPS = 5
PHASES_S = [-50e-12, -15e-12, 0.0, 15e-12, 50e-12]
# The modulator moves the feedback edge by up to 0.82 ns either way, so the table runs to 1 ns. Each
# wide phase is read once, right after the wide phase of the other sign, because the modulator does not
# gives two phases beyond 0.4 ns of one sign in a row. Two -1 ns cycles in a row gave -241 and then
# -202 fC at ss, and a table read that way put the model's fractional offset 21 ps from the circuit.
WIDE_S = [0.25e-9, 0.5e-9, 0.75e-9, 1.0e-9]
MAX_PARALLEL = 2
RAMP_HOLD = 1e-6
# The pump's gate lines sit behind 100 kHz filters, so vctrl is stepped and each point read once the
# source legs have followed the servo (about six time constants).
STEP_TIME = 0.2e-6
STEP_HOLD = 10e-6

# Tuning transients, counted in cycles
STEPS_PER_CYCLE = 50
F_NOMINAL = 2.4e9
TUNING_STEP = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)
CHECK_BAND = 8
F_SLOWEST = 2.05e9
SETTLE_CYCLES = 5
WINDOW_CYCLES = 8

# Impulse sensitivity run
ISF_KICKS = 20
ISF_SPACING = 4
ISF_SETTLE = 10
ISF_STEPS_PER_CYCLE = 200
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12

# Noise sweeps
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e10
OFFSET_STOP_HZ = 1e9
NOISE_POINTS_PER_DECADE = 5
BIAS_ANGLES = [0.0, math.pi / 8, math.pi / 4, 3 * math.pi / 8, math.pi / 2]
VAR_INJECT_A = 2e-6

FAILURES = ("error", "aborted", "timestep too small", "fatal", "segmentation", "singular matrix",
            "could not find a valid modelname")
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Bench pieces shared by the decks
BIAS = ("xbias vdd_aux ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp"
        " vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd_aux 0 bias")


# Run context

class Context:
    def __init__(self, header, netlist, workdir, vdd, corner, temp, temp_override=False):
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.workdir = Path(workdir).resolve()
        self.vdd = float(vdd)
        self.corner = corner
        self.temp = float(temp)
        self.temp_override = temp_override
        self.cpu = {}
        self.folders = {}
        self.load = None
        self.load_runs = None
        self.sensitivity = None
        self.step = None
        self.workdir.mkdir(parents=True, exist_ok=True)
        text = Path(netlist).read_text(errors="replace")
        match = re.search(r"^\s*\.subckt\s+lpf\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise MeasureError("the netlist has no lpf subcircuit")
        self.lpf_ports = len(match.group(1).split())

    def includes(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if self.temp_override:
            # Set the temperature after the header, whose own .temp would otherwise stand
            lines.append(f".temp {self.temp:g}")
        return lines

    def at_temperature(self, temp, workdir):
        """Copy of this context that runs its decks at temp in workdir."""
        return Context(self.header, self.netlist, workdir, self.vdd, self.corner, temp, temp_override=True)

    def lpf(self, node="vctrl", force="force_off"):
        if self.lpf_ports == 2:
            return f"xlpf {node} 0 lpf"
        return f"xlpf {node} {force} vdd_aux 0 lpf"

    def path(self, run, name):
        return self.folders.get(run, self.workdir / run) / name

    def book(self, part, seconds):
        self.cpu[part] = self.cpu.get(part, 0.0) + seconds

    def tank_load(self):
        """Shunt capacitance and resistance that the drawn divq and its buffers put on each tank node."""
        if self.load is None:
            if not tank_load.holds_divq(self.netlist):
                raise MeasureError("the netlist holds no divq, so the VCO's load cannot be measured")
            decks = [(tank_load.load_name(amplitude), tank_load.deck(self.includes(), self.vdd, amplitude))
                     for amplitude in tank_load.LOAD_AMPLITUDES]
            run_decks(self, "tank_load", decks)
            self.load_runs = tank_load.load_table({
                amplitude: self.path(tank_load.load_name(amplitude), tank_load.load_name(amplitude) + ".txt")
                for amplitude in tank_load.LOAD_AMPLITUDES})
            self.load = self.load_runs["base"]
            say("the drawn divq and its buffers load each tank node with " + ", ".join(
                f"{cap * 1e15:.2f} fF and {res / 1e3:.1f} kOhm at {amplitude} V" for amplitude, cap, res in
                zip(*(self.load_runs[key] for key in ("amplitudes", "caps", "resistances")))))
        return self.load

    def step_check(self):
        """Shift of the check point at half the tuning step (ppm), its correction (ppm) and the coefficient."""
        if self.step is None:
            run_decks(self, "step_check", [("step_check", step_check_deck(self))])
            readings = []
            for name in ("check_step.txt", "check_half.txt", "check_probe.txt"):
                data = read_table(self.path("step_check", name), 3, 100)
                readings.append(tank_frequency(data[:, 0], data[:, 1], SETTLE_CYCLES, WINDOW_CYCLES))
            shift, coefficient = step_check(*readings[:2], TUNING_STEP)
            correction = (float(step_corrected(readings[0], TUNING_STEP, coefficient)) / readings[0] - 1) * 1e6
            self.step = (shift, correction, coefficient)
            self.sensitivity = (tank_load.sensitivity(readings[0], readings[2]), readings[0])
            say(f"half the step moves band {CHECK_BAND} at {VCTRL_PREFERRED} V by {shift:.0f} ppm, so every "
                + (f"reading is corrected in the step squared, by {correction:.0f} ppm there" if coefficient
                   else "reading stands"))
            say(f"{tank_load.LOAD_PROBE * 1e15:.0f} fF more a side moves that point by "
                f"{self.sensitivity[0] * tank_load.LOAD_PROBE * 1e6:.0f} ppm")
        return self.step

    def at_swing(self, freq, swing):
        """A reading on the base load moved to the load at the point's own swing."""
        self.tank_load()
        self.step_check()
        runs = self.load_runs
        return tank_load.swing_corrected(freq, swing, runs["amplitudes"], runs["caps"], runs["base"][0],
                                         *self.sensitivity)


def context_from_env():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {' '.join(missing)}")
    env = os.environ
    return Context(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env["SIGNOFF_VDD"],
                   env["SIGNOFF_CORNER"], env["SIGNOFF_TEMP"])


def say(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


# ngspice runs

def check_log(name, text, returncode):
    bad = [line for line in text.splitlines()
           if any(mark in line.lower() for mark in FAILURES)
           and not line.lower().startswith("warning") and "out of range for" not in line]
    if returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name} (exit {returncode}): {bad[:3]}")


def check_temperature(name, text, temp):
    """Fail unless every analysis in an ngspice log ran at temp (C)."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not found:
        raise MeasureError(f"the log of {name} shows no analysis temperature")
    try:
        used = {float(value) for value in found}
    except ValueError:
        raise MeasureError(f"the log of {name} gives a temperature that is not a number") from None
    if any(abs(value - temp) > 0.01 for value in used):
        raise MeasureError(f"{name} ran at {sorted(used)} C, {temp:g} C expected")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"{text} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def shorter_steps(deck, factor=0.9):
    """Deck with the print and largest step of every tran line scaled by factor."""
    lines = []
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0] == "tran" and len(fields) == 5:
            fields[1] = f"{spice_number(fields[1]) * factor:.4e}"
            fields[4] = f"{spice_number(fields[4]) * factor:.4e}"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_decks(ctx, part, decks):
    """Run (name, text) decks, each in its own folder, at most MAX_PARALLEL at a time."""
    pending = list(decks)
    running = []
    results = {}
    before = os.times()
    try:
        while pending or running:
            while pending and len(running) < MAX_PARALLEL:
                name, text = pending.pop(0)
                folder = ctx.workdir / name
                folder.mkdir(parents=True, exist_ok=True)
                for old in folder.glob("*.txt"):
                    old.unlink()
                (folder / ".spiceinit").write_text(SPICEINIT)
                (folder / "deck.sp").write_text(text)
                log = open(folder / "run.log", "w")
                process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
                running.append((name, process, log))
            name, process, log = running[0]
            process.wait()
            log.close()
            running.pop(0)
            text = (ctx.workdir / name / "run.log").read_text(errors="replace")
            if "timestep too small" in text.lower() and not name.endswith("_retry"):
                # Retry once with a 10% shorter largest step, because an edge that meets a source
                # breakpoint can stall the trap step on the pump's OTA body nodes
                say(f"note: {name} stalled on a small time step, running it again with shorter steps")
                deck = (ctx.workdir / name / "deck.sp").read_text()
                pending.insert(0, (f"{name}_retry", shorter_steps(deck)))
                continue
            check_log(name, text, process.returncode)
            check_temperature(name, text, ctx.temp)
            results[name.removesuffix("_retry")] = text
            ctx.folders[name.removesuffix("_retry")] = ctx.workdir / name
    finally:
        # Stop the other deck of a pair when one fails
        for _, process, log in running:
            process.kill()
            process.wait()
            log.close()
    after = os.times()
    ctx.book(part, (after.children_user + after.children_system) - (before.children_user + before.children_system))
    return results


def figure(text, name):
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise MeasureError(f"ngspice printed {len(matches)} values of {name}, one expected")
    try:
        value = float(matches[0])
    except ValueError:
        raise MeasureError(f"{name} is not a number: {matches[0]}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_table(path, columns, minimum_rows=2):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < minimum_rows:
        raise MeasureError(f"{path}: expected {columns} columns and {minimum_rows} rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


# Measurements

def tank_frequency(time_s, value, settle_cycles, window_cycles):
    """Frequency over window_cycles rising zero crossings after the first settle_cycles."""
    if settle_cycles < 0 or window_cycles < 2:
        raise MeasureError("settle must be 0 or more cycles and the window 2 or more")
    edges = crossings(time_s, value)
    needed = settle_cycles + window_cycles + 1
    if edges.size < needed:
        raise MeasureError(f"only {edges.size} rising crossings, {needed} needed")
    return window_cycles / (edges[settle_cycles + window_cycles] - edges[settle_cycles])


def lock_point(vctrl, freq, target):
    """Control voltage at which a rising tuning curve meets target, or None outside the curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.size < 2:
        raise MeasureError("a tuning curve needs two points or more of equal length")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("a tuning curve must rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        return None
    return float(np.interp(target, freq, vctrl))


def choose_band(bands, vctrl, rows, target=F_TARGET, preferred=VCTRL_PREFERRED):
    """Band whose lock point lies nearest the preferred control voltage, and that point."""
    best = None
    for band, row in zip(bands, rows):
        point = lock_point(vctrl, row, target)
        if point is not None and (best is None or abs(point - preferred) < abs(best[1] - preferred)):
            best = (band, point)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz inside the swept control range")
    return best


def admittance_rc(freq_hz, current):
    """Parallel capacitance and resistance from the complex current drawn at a 1 V AC source."""
    if not freq_hz > 0 or not np.isfinite(current):
        raise MeasureError("admittance needs a positive frequency and a finite current")
    conductance, susceptance = float(np.real(current)), float(np.imag(current))
    if conductance <= 0 or susceptance <= 0:
        raise MeasureError(f"admittance {conductance} + j{susceptance} S is not a lossy capacitance")
    return susceptance / (2 * math.pi * freq_hz), 1.0 / conductance


def filter_values(freq_hz, admittance):
    """Rz, C1, C2 and leakage conductance of a series Rz-C1 branch beside C2, from its admittance."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq_hz.size < 5 or freq_hz.shape != admittance.shape or np.any(freq_hz <= 0):
        raise MeasureError("the filter fit needs five or more positive frequencies")
    if not np.all(np.isfinite(admittance)):
        raise MeasureError("the filter admittance is not finite")
    omega = 2 * math.pi * freq_hz
    total = admittance[0].imag / omega[0]
    if not total > 0:
        raise MeasureError("the filter shows no capacitance at its lowest frequency")

    # Take the conductance at the lowest frequency as leakage beside the filter, since the Rz branch
    # adds only (omega C1)^2 Rz there
    leak = max(admittance[0].real, 0.0)
    admittance = admittance - leak

    # Fit where the branch conductance stands well clear of the leakage
    clear = admittance.real > 50 * leak
    if np.count_nonzero(clear) < 5:
        raise MeasureError("the filter leaks too much to fit")
    admittance, omega = admittance[clear], omega[clear]

    # Search C2 so that the remaining branch is one resistor in series with one capacitor
    def spread(c2):
        branch = 1.0 / (admittance - 1j * omega * c2)
        if np.any(branch.imag >= 0):
            return None
        rz = branch.real
        c1 = -1.0 / (omega * branch.imag)
        error = np.std(rz) / abs(np.mean(rz)) + np.std(c1) / abs(np.mean(c1)) + abs(np.median(c1) + c2 - total) / total
        return float(error), float(np.median(rz)), float(np.median(c1)), float(c2), leak

    best = None
    low, high = 0.0, 0.5 * total
    for _ in range(3):
        grid = np.linspace(low, high, 401)
        for c2 in grid[grid > 0]:
            trial = spread(c2)
            if trial is not None and (best is None or trial[0] < best[0]):
                best = trial
        if best is None:
            break
        width = grid[1] - grid[0]
        low, high = max(0.0, best[3] - width), best[3] + width
    if best is None or best[0] > 0.05 or best[1] <= 0:
        raise MeasureError("the filter admittance does not fit Rz, C1 and C2")
    return tuple(float(value) for value in best[1:])


def cycle_charge(time_s, current, starts, period):
    """Charge of current over each window [start, start + period)."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.shape != current.shape or time_s.size < 2 or not period > 0:
        raise MeasureError("charge needs equal arrays and a positive period")
    charges = []
    for start in starts:
        stop = start + period
        if start < time_s[0] or stop > time_s[-1]:
            raise MeasureError(f"the charge window at {start:.3e} s lies outside the run")
        grid = np.concatenate(([start], time_s[(time_s > start) & (time_s < stop)], [stop]))
        values = np.interp(grid, time_s, current)
        charges.append(float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))))
    return np.array(charges)


def pulse_widths(time_s, value, level, after):
    """Width of the first high pulse of value that rises after the time after."""
    rises = crossings(time_s, value, level, rising=True)
    falls = crossings(time_s, value, level, rising=False)
    rises = rises[rises > after]
    if rises.size == 0:
        raise MeasureError(f"no pulse after {after:.3e} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasureError(f"the pulse at {rises[0]:.3e} s does not end")
    return float(falls[0] - rises[0])


def edge_delay(from_edges, to_edges, limit):
    """Mean delay from the latest from_edge before each to_edge, every delay under limit."""
    from_edges = np.asarray(from_edges, dtype=float)
    to_edges = np.asarray(to_edges, dtype=float)
    delays = []
    for edge in to_edges:
        before = from_edges[from_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise MeasureError("no edge pair to measure a delay")
    delays = np.array(delays)
    if np.any(delays >= limit):
        raise MeasureError(f"a delay of {delays.max():.3e} s exceeds {limit:.3e} s")
    return float(np.mean(delays))


def lag_levels(ref_edges, kicked_edges, kick_times, period):
    """Lag of the kicked copy's crossings behind the unkicked copy's, before the first kick and after each.

    Edges are every zero crossing of the two copies, in the same order.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if ref_edges.shape != kicked_edges.shape or ref_edges.size < 4:
        raise MeasureError("the two copies give different numbers of crossings")
    if kick_times.size < 2 or np.any(np.diff(kick_times) < 2 * period):
        raise MeasureError("kicks must lie two periods apart or more")
    lag = kicked_edges - ref_edges
    if np.any(np.abs(lag) > period / 4):
        raise MeasureError("the copies drift apart by more than a quarter period")
    bounds = np.append(kick_times, kick_times[-1] + (kick_times[-1] - kick_times[-2]))
    before = lag[(ref_edges > bounds[0] - 3 * period) & (ref_edges < bounds[0])]
    if before.size == 0:
        raise MeasureError("no crossing before the first kick")
    levels = [np.mean(before)]
    for index in range(kick_times.size):
        window = (ref_edges > kick_times[index] + 1.5 * period) & (ref_edges < bounds[index + 1] - 0.1 * period)
        if not np.any(window):
            raise MeasureError(f"no crossing after kick {index} to read its phase")
        levels.append(np.mean(lag[window]))
    return np.array(levels)


def phase_shifts(ref_edges, kicked_edges, kick_times, period):
    """Phase that each kick adds to the kicked copy (rad), a phase advance positive."""
    return -2 * math.pi * np.diff(lag_levels(ref_edges, kicked_edges, kick_times, period)) / period


def kick_steps(time_s, ref, kicked, kick_times, width, lags):
    """Differential voltage step of each kick against the unkicked copy moved by the lag before it."""
    time_s = np.asarray(time_s, dtype=float)
    steps = []
    for start, lag in zip(kick_times, lags):
        aligned = lambda at: np.interp(at, time_s, kicked) - np.interp(at - lag, time_s, ref)  # noqa: E731
        steps.append(aligned(start + width) - aligned(start))
    steps = np.array(steps)
    if not np.all(steps > 0):
        raise MeasureError("a kick did not raise the differential voltage")
    return steps


def rising_phase(ref_rising, kick_times, period):
    """Phase of each kick after the latest rising crossing of the reference (rad)."""
    phases = []
    for kick in kick_times:
        earlier = ref_rising[ref_rising <= kick]
        if earlier.size == 0:
            raise MeasureError("no rising reference crossing before a kick")
        phases.append(2 * math.pi * ((kick - earlier[-1]) / period % 1.0))
    return np.array(phases)


def isf_moments(phase, gamma):
    """RMS and mean of a periodic function sampled at phases in [0, 2 pi)."""
    phase = np.asarray(phase, dtype=float)
    gamma = np.asarray(gamma, dtype=float)
    if phase.shape != gamma.shape or phase.size < 8:
        raise MeasureError("the impulse sensitivity needs eight samples or more")
    if np.any(phase < 0) or np.any(phase >= 2 * math.pi):
        raise MeasureError("a kick phase lies outside one cycle")
    order = np.argsort(phase)
    phase, gamma = phase[order], gamma[order]
    closed = np.append(phase, phase[0] + 2 * math.pi)
    gaps = np.diff(closed)
    if gaps.max() > 2 * math.pi / 6:
        raise MeasureError(f"the kicks leave a gap of {math.degrees(gaps.max()):.0f} degrees in the cycle")
    values = np.append(gamma, gamma[0])
    mean = np.sum(0.5 * (values[1:] + values[:-1]) * gaps) / (2 * math.pi)
    square = np.sum(0.5 * (values[1:] ** 2 + values[:-1] ** 2) * gaps) / (2 * math.pi)
    return math.sqrt(square), mean


def folded_tank_noise(freq_hz, density, f_osc, isf_rms, isf_dc, offsets):
    """Tank noise current that reaches each offset, for use with the RMS impulse sensitivity.

    White noise near the carrier folds to every offset. Noise at the offset itself (mostly flicker)
    folds through the mean of the impulse sensitivity, so it is scaled by (isf_dc / isf_rms)^2.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if freq_hz.shape != density.shape or freq_hz.size < 2 or np.any(np.diff(freq_hz) <= 0):
        raise MeasureError("the tank noise needs a rising frequency list of equal length")
    if np.any(density <= 0) or not isf_rms > 0:
        raise MeasureError("the tank noise and the impulse sensitivity must be positive")
    if not (freq_hz[0] <= offsets.min() and offsets.max() <= freq_hz[-1] and f_osc <= freq_hz[-1]):
        raise MeasureError("the tank noise sweep does not reach the carrier and every offset")

    def at(points):
        return np.exp(np.interp(np.log(points), np.log(freq_hz), np.log(density)))

    carrier = float(at(np.array([f_osc]))[0])
    return carrier + (isf_dc / isf_rms) ** 2 * at(offsets), carrier


def weighted_average(rows, weights):
    rows = np.asarray(rows, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if rows.ndim != 2 or rows.shape[0] != weights.size or not weights.sum() > 0:
        raise MeasureError("an average needs one weight a row")
    return weights @ rows / weights.sum()


def settle_figures(time_s, value, step_time, target, band):
    """Time constant and settling time to band of a step response that starts at step_time."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time_s >= step_time
    if np.count_nonzero(after) < 10:
        raise MeasureError("too few samples after the step")
    start = float(np.interp(step_time, time_s, value))
    if abs(target - start) < 10 * band:
        raise MeasureError("the step is too small to settle")
    outside = np.nonzero(after & (np.abs(value - target) > band))[0]
    if outside.size and outside[-1] == time_s.size - 1:
        raise MeasureError(f"the output ends {abs(value[-1] - target) * 1e3:.1f} mV from its target")
    settle = (time_s[outside[-1] + 1] - step_time) if outside.size else 0.0
    level = start + (1 - math.exp(-1)) * (target - start)
    rising = target > start
    hits = crossings(time_s[after], value[after], level, rising=rising)
    if hits.size == 0:
        raise MeasureError("the output never reaches 63% of its step")
    return float(hits[0] - step_time), float(settle)


# Decks

def supplies(ctx):
    return [f"vsupply vdd 0 {ctx.vdd}", f"vaux vdd_aux 0 {ctx.vdd}"]


def band_sources(ctx, band):
    return [f"vband{bit} band{bit} 0 {ctx.vdd * ((band >> bit) & 1)}" for bit in range(4)]


def band_alters(ctx, band):
    return [f"alter vband{bit} dc = {ctx.vdd * ((band >> bit) & 1)}" for bit in range(4)]


def oscillator_lines(ctx, suffix="", with_divider=False):
    """Bias cell, VCO and coil, loaded by the drawn divq and its buffers or by their measured admittance."""
    s = suffix
    bias = BIAS.replace("ibias_", f"ibias{s}_").replace("vtap", f"vtap{s}_").replace("vbias_var", f"vbias_var{s}")
    lines = [
        bias.replace("xbias ", f"xbias{s} "),
        f"xvco{s} outp{s} outn{s} vctrl band0 band1 band2 band3 ibias{s}_vco vbias_var{s} vdd 0 vco",
        f"xcoil{s} outp{s} outn{s} vdd 0 coil",
        "* bench load on the unused bias output",
        f"rload_cp{s} ibias{s}_cp 0 10k",
    ]
    if with_divider:
        lines += [
            *tank_load.divider_lines(s, supply="vdd_aux", fbclk_load=False),
            "* wire estimate, 80 um of met3 from the tank to the divider",
            f"cw_outp{s} outp{s} 0 {tank_load.WIRE}",
            f"cw_outn{s} outn{s} 0 {tank_load.WIRE}",
        ]
    else:
        lines += [f"rload_{name}{s} ibias{s}_{name} 0 10k" for name in ("div", "ck", "ck90", "fb", "dmy")]
        lines += tank_load.load_lines(*ctx.tank_load(), suffix=s, supply="vdd_aux")
    return lines


def start_kick(name, plus, minus):
    # Start the tank near its full swing with 1.4 pC, so a few cycles settle the amplitude
    return f"{name} {minus} {plus} pulse(0 28m 20p 10p 10p 40p 1)"


def tuning_head(ctx, band, vctrl):
    return ["* VCO tuning", *ctx.includes(), "", *supplies(ctx), *band_sources(ctx, band),
            f"vctl vctrl 0 dc {vctrl} ac 1", "", *oscillator_lines(ctx),
            start_kick("ikick", "outp", "outn"), ".options method=trap", "",
            ".control", "set num_threads=1", "set wr_singlescale"]


def tuning_run(vctrl, step, name):
    stop = (SETTLE_CYCLES + WINDOW_CYCLES + 2) / F_SLOWEST
    return [
        f"alter vctl dc = {vctrl}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {name} v(outp)-v(outn) i(vsupply)",
        "destroy all",
    ]


def tuning_deck(ctx, bands, vctrl_points, with_admittance):
    lines = tuning_head(ctx, bands[0], vctrl_points[0])
    if with_admittance:
        middle = bands[len(bands) // 2]
        lines += [
            "* vctrl admittance at 1 MHz",
            *band_alters(ctx, middle),
            f"alter vctl dc = {VCTRL_PREFERRED}",
            "ac lin 1 1e6 1e6",
            "let yre = real(-i(vctl))",
            "let yim = imag(-i(vctl))",
            "echo \"vctrl_g = $&yre\"",
            "echo \"vctrl_b = $&yim\"",
            "destroy all",
        ]
    for band in bands:
        lines += [f"* band {band}", *band_alters(ctx, band)]
        for vctrl in vctrl_points:
            lines += tuning_run(vctrl, TUNING_STEP, tuning_file(band, vctrl))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def step_check_deck(ctx):
    """One tuning point at the tuning step, at half of it, and with the load probe added."""
    cap = ctx.tank_load()[0] + tank_load.LOAD_PROBE
    return "\n".join([
        *tuning_head(ctx, CHECK_BAND, VCTRL_PREFERRED),
        *tuning_run(VCTRL_PREFERRED, TUNING_STEP, "check_step.txt"),
        *tuning_run(VCTRL_PREFERRED, TUNING_STEP / 2, "check_half.txt"),
        f"alter cload_p = {cap:.5e}",
        f"alter cload_n = {cap:.5e}",
        *tuning_run(VCTRL_PREFERRED, TUNING_STEP, "check_probe.txt"),
        ".endc", ".end", "",
    ])


def tuning_file(band, vctrl):
    return f"tune_b{band:02d}_v{round(vctrl * 1000):04d}.txt"


# Blocks

def measure_vco(ctx, bands=BANDS, vctrl_points=VCTRL_POINTS):
    """Tuning of each band over vctrl_points, the vctrl node's admittance and the VCO's power."""
    bands = list(bands)
    vctrl_points = sorted(float(v) for v in vctrl_points)
    if not bands or len(vctrl_points) < 2:
        raise MeasureError("tuning needs a band and two control voltages or more")
    say(f"VCO tuning, {len(bands)} bands at {len(vctrl_points)} control voltages")
    halves = [bands[:(len(bands) + 1) // 2], bands[(len(bands) + 1) // 2:]]
    decks = [(f"tune{index}", tuning_deck(ctx, half, vctrl_points, index == 0))
             for index, half in enumerate(halves) if half]
    logs = run_decks(ctx, "vco_tuning", decks)

    shift, correction, coefficient = ctx.step_check()
    rows = []
    raw_rows = []
    power = None
    power_band = bands[len(bands) // 2]
    for index, half in enumerate(halves):
        for band in half:
            row = []
            for vctrl in vctrl_points:
                data = read_table(ctx.path(f"tune{index}", tuning_file(band, vctrl)), 3, 100)
                row.append((tank_frequency(data[:, 0], data[:, 1], SETTLE_CYCLES, WINDOW_CYCLES),
                            tank_load.swing_a_side(data[:, 0], data[:, 1], SETTLE_CYCLES, WINDOW_CYCLES)))
                if band == power_band and abs(vctrl - VCTRL_PREFERRED) < 0.076 and power is None:
                    edges = crossings(data[:, 0], data[:, 1])
                    inside = (data[:, 0] >= edges[SETTLE_CYCLES]) & (data[:, 0] <= edges[SETTLE_CYCLES + WINDOW_CYCLES])
                    power = -float(np.mean(data[inside, 2])) * ctx.vdd
            raw_rows.append([reading for reading, _ in row])
            rows.append([ctx.at_swing(float(step_corrected(reading, TUNING_STEP, coefficient)), swing)
                         for reading, swing in row])
            say(f"band {band:2d} spans {rows[-1][0] / 1e9:.4f} to {rows[-1][-1] / 1e9:.4f} GHz")
    if power is None or not power > 0:
        raise MeasureError("no VCO power figure")
    text = logs["tune0"]
    cap, res = admittance_rc(1e6, complex(figure(text, "vctrl_g"), figure(text, "vctrl_b")))
    say(f"vctrl node {cap * 1e12:.3f} pF, {res:.3g} ohm; VCO {power * 1e3:.2f} mW")
    load_cap, load_res = ctx.tank_load()
    return {"bands": bands, "vctrl_v": vctrl_points, "f_vco_hz": rows, "f_vco_step_hz": raw_rows,
            "vctrl_cap_f": cap, "vctrl_res_ohm": res, "power_w": power,
            "load_cap_f": load_cap, "load_res_ohm": load_res,
            "load_amplitude_v": ctx.load_runs["amplitudes"], "load_caps_f": ctx.load_runs["caps"],
            "step_shift_ppm": shift, "step_correction_ppm": correction}


def pump_lines(ctx, out="out", trim=TRIM_NOMINAL, up=True, down=False):
    levels = {"up": up, "upb": not up, "dn": down, "dnb": not down, "force": False,
              "tap0": False, "tap1": True, "tap2": False}
    levels.update({f"trim{bit}": bool((trim >> bit) & 1) for bit in range(5)})
    lines = [f"v{name} {name} 0 {ctx.vdd if high else 0}" for name, high in levels.items()]
    lines += [
        BIAS,
        "* bench loads on the unused bias outputs",
        *[f"rload_{name} ibias_{name} 0 10k" for name in ("vco", "div", "ck", "ck90", "fb", "dmy")],
        f"xcp up upb dn dnb {out} trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd_aux 0 cp",
    ]
    return lines


def pump_alters(ctx, trim=None, up=None, down=None):
    lines = []
    if trim is not None:
        lines += [f"alter vtrim{bit} dc = {ctx.vdd * ((trim >> bit) & 1)}" for bit in range(5)]
    if up is not None:
        lines += [f"alter vup dc = {ctx.vdd if up else 0}", f"alter vupb dc = {0 if up else ctx.vdd}"]
    if down is not None:
        lines += [f"alter vdn dc = {ctx.vdd if down else 0}", f"alter vdnb dc = {0 if down else ctx.vdd}"]
    return lines


def read_taps(text):
    """Ladder tap voltages vtap0 to vtap4 from a log, rising."""
    taps = [figure(text, f"vtap_{index}") for index in range(TAPS)]
    if any(high <= low for low, high in zip(taps, taps[1:])):
        raise MeasureError(f"the taps {taps} do not rise")
    return taps


def pump_points(vdd):
    """Pump table voltages, absolute near ground and below the supply near the top."""
    points = PUMP_VCTRL + [round(vdd - headroom, 4) for headroom in PUMP_HEADROOM]
    if any(high <= low for low, high in zip(points, points[1:])) or len(points) > MODEL_POINTS:
        raise MeasureError(f"the pump points at {vdd} V do not rise or exceed {MODEL_POINTS}")
    return points


def measure_pump(ctx, trims=TRIMS, vctrl_points=None, bias=None):
    """Pump current against trim at 0.85 V and against vctrl at trim 16, up and down apart, and leakage.

    The ladder taps, loaded by the pump, are read in the same run and put in bias when it is given.
    """
    trims = list(trims)
    vctrl_points = sorted(float(v) for v in (vctrl_points or pump_points(ctx.vdd)))
    say(f"pump current at {len(trims)} trims and over {vctrl_points[0]} to {vctrl_points[-1]} V")
    lines = ["* Pump current", *ctx.includes(), "", *supplies(ctx), f"vhold out 0 {VCTRL_PREFERRED}",
             *pump_lines(ctx), "", ".control", "set num_threads=1", "set wr_singlescale"]

    # Measure each leg alone, with the source current into vhold counted positive
    for trim in trims:
        for leg, up, down, sign in (("up", True, False, ""), ("dn", False, True, "-")):
            lines += [*pump_alters(ctx, trim, up, down), "op", f"let i_{leg}_{trim} = {sign}i(vhold)",
                      f"echo \"i_{leg}_{trim} = $&i_{leg}_{trim}\"", "destroy all"]
    lines += [*pump_alters(ctx, TRIM_NOMINAL, False, False), "op", "let leak = i(vhold)",
              "echo \"leak = $&leak\""]
    for index in range(TAPS):
        lines += [f"let tap_{index} = v(vtap{index})", f"echo \"vtap_{index} = $&tap_{index}\""]
    lines += ["destroy all"]

    # Step vctrl, because every point of a DC sweep falls back to gmin stepping
    times, levels = [0.0], [vctrl_points[0]]
    for index, level in enumerate(vctrl_points):
        begin = RAMP_HOLD + index * (STEP_TIME + STEP_HOLD)
        times += [begin, begin + STEP_TIME]
        levels += [levels[-1], level]
    stop = times[-1] + STEP_HOLD
    staircase = " ".join(f"{time:.4e} {level}" for time, level in zip(times, levels))
    reads = [time + STEP_HOLD for time in times[2::2]]
    lines += [f"alter @vhold[pwl] = [ {staircase} ]"]
    for leg, up, down, sign in (("up", True, False, ""), ("dn", False, True, "-")):
        lines += [*pump_alters(ctx, TRIM_NOMINAL, up, down),
                  f"tran 10n {stop:.4e} 0 20n",
                  f"let sweep = {sign}i(vhold)", f"wrdata sweep_{leg}.txt v(out) sweep", "destroy all"]
    lines += [".endc", ".end", ""]
    deck = "\n".join(lines).replace(f"vhold out 0 {VCTRL_PREFERRED}", f"vhold out 0 dc {VCTRL_PREFERRED} pwl({staircase})")
    text = run_decks(ctx, "pump", [("pump", deck)])["pump"]

    result = {"trim": trims,
              "icp_up_a": [figure(text, f"i_up_{trim}") for trim in trims],
              "icp_dn_a": [figure(text, f"i_dn_{trim}") for trim in trims]}
    for leg in ("up", "dn"):
        data = read_table(ctx.path("pump", f"sweep_{leg}.txt"), 3, 100)
        if data[-1, 0] < reads[-1] - 1e-9:
            raise MeasureError(f"the {leg} staircase ended at {data[-1, 0] * 1e6:.2f} us")
        result[f"{leg}_a"] = np.interp(np.array(reads) - 1e-9, data[:, 0], data[:, 2]).tolist()
    result["vctrl_v"] = vctrl_points
    result["leak_a"] = abs(figure(text, "leak"))
    for name in ("icp_up_a", "icp_dn_a", "up_a", "dn_a"):
        if min(result[name]) <= 0:
            raise MeasureError(f"pump {name} is not positive everywhere")
    middle = trims.index(TRIM_NOMINAL) if TRIM_NOMINAL in trims else 0
    say(f"pump at trim {trims[middle]}: up {result['icp_up_a'][middle] * 1e6:.1f} uA, "
        f"down {result['icp_dn_a'][middle] * 1e6:.1f} uA, leakage {result['leak_a'] * 1e9:.2f} nA")
    say(f"pump legs at {vctrl_points[0]:.2f} V: up {result['up_a'][0] * 1e6:.1f} uA, down {result['dn_a'][0] * 1e6:.1f} uA; "
        f"at {vctrl_points[-1]:.2f} V: up {result['up_a'][-1] * 1e6:.1f} uA, down {result['dn_a'][-1] * 1e6:.1f} uA")
    if bias is not None:
        bias["vtap_v"] = read_taps(text)
        say("taps " + ", ".join(f"{value:.4f}" for value in bias["vtap_v"]) + " V")
    return result


def detector_order(phases, wide):
    """Set phase of each measured cycle: the small phases rising, then each wide one late and early."""
    phases = sorted(float(p) for p in phases)
    wide = sorted(float(w) for w in wide)
    if len(phases) < 3 or not phases[0] < 0.0 < phases[-1]:
        raise MeasureError("the detector needs three phases or more around zero")
    if any(w <= phases[-1] or -w >= phases[0] for w in wide):
        raise MeasureError("every wide phase must lie beyond the small ones")
    order = list(phases)
    for w in wide:
        order += [w, -w]
    return order


def charge_table(phase, charge):
    """Phases and charges sorted by phase, each phase once."""
    phase = np.asarray(phase, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if phase.ndim != 1 or phase.shape != charge.shape or phase.size < 3:
        raise MeasureError("the charge table needs equal lists of three points or more")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise MeasureError("the charge table holds a value that is not finite")
    order = np.argsort(phase)
    phase, charge = phase[order], charge[order]
    if np.any(np.diff(phase) < 1e-12):
        raise MeasureError("two detector cycles ran at the same phase")
    return phase, charge


def measure_detector(ctx, phases=PHASES_S, wide=WIDE_S, vctrl=VCTRL_PREFERRED, vctrl_cap=5e-13):
    """Net pump charge per reference cycle against feedback-minus-reference time, receiver delay and pulse width."""
    order = detector_order(phases, wide)
    say(f"detector and pump charge at {len(order)} phases, {1e9 * max(abs(p) for p in order):.2f} ns at most")
    period = 1.0 / F_REF
    warm = 1
    first = 5e-9
    rise = 100e-12
    shape = f"{rise} {rise} {period / 2 - rise:.6e}"

    # Step the feedback phase once a cycle with a PWL of its own edges
    points = ["0 0"]
    edge_times = [first + cycle * period + order[min(max(cycle - warm, 0), len(order) - 1)]
                  for cycle in range(warm + len(order) + 1)]
    for edge in edge_times:
        points += [f"{edge:.6e} 0", f"{edge + rise:.6e} {ctx.vdd}",
                   f"{edge + period / 2:.6e} {ctx.vdd}", f"{edge + period / 2 + rise:.6e} 0"]
    stop = first + (warm + len(order) + 0.8) * period
    lines = [
        "* Detector and pump charge", *ctx.includes(), "", *supplies(ctx),
        f"vref source 0 pulse(0 {ctx.vdd} {first:.6e} {shape} {period:.6e})",
        "rref source ref_in 50",
        "xrefbuf ref_in refclk vdd_aux 0 refbuf",
        "* The feedback comes through a receiver copy from 50 ohm, which gives it real CMOS edges.",
        f"vfb fbsource 0 pwl({' '.join(points)})",
        "rfb fbsource fb_in 50",
        "xfbdrive fb_in fb vdd_aux 0 refbuf",
        "* wire estimates, 80 um of met2 into the detector",
        "cw_refclk refclk 0 8f",
        "cw_fb fb 0 8f",
        "vwin win 0 0",
        "xpfd refclk fb win up upb dn dnb late vdd_aux 0 pfd",
        *[line for line in pump_lines(ctx) if not line.startswith(("vup ", "vupb ", "vdn ", "vdnb "))],
        "* Load the pump with the filter and the VCO's varactors, because vctrl steps on C2 during",
        "* each pulse pair and a held output overstates the up and down difference.",
        "vsense out vctrl 0",
        ctx.lpf(),
        f"xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={mim_side_um(vctrl_cap):.2f} l={mim_side_um(vctrl_cap):.2f}",
        "* wire estimate, 100 um of met2 from filter to pump and varactors",
        "cw_vctrl vctrl 0 10f",
        "vforce_off force_off 0 0",
        f".ic v(vctrl)={vctrl}",
        "* Tighten the truncation error rather than the largest step, so the edges get steps of a few",
        "* picoseconds and the quiet rest of each cycle does not. A 10 ps step costs three times the CPU.",
        ".options method=trap trtol=1",
        "",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 2e-12 {stop:.6e} 0 5e-11",
        "wrdata detector.txt v(ref_in) v(refclk) v(fb) v(up) v(dn) i(vsense)",
        ".endc", ".end", "",
    ]
    run_decks(ctx, "detector", [("detector", "\n".join(lines))])
    data = read_table(ctx.path("detector", "detector.txt"), 7, 1000)
    t = data[:, 0]
    half = ctx.vdd / 2
    ref_in = crossings(t, data[:, 1], half)
    refclk = crossings(t, data[:, 2], half)
    fb = crossings(t, data[:, 3], half)
    needed = warm + len(order)
    if refclk.size < needed or fb.size < needed:
        raise MeasureError(f"{refclk.size} reference and {fb.size} feedback edges, {needed} needed")
    measured = fb[warm:needed] - refclk[warm:needed]
    if np.any(np.abs(measured - np.array(order)) > 20e-12):
        raise MeasureError("the feedback edges at the detector miss their set phases by over 20 ps")
    charge = cycle_charge(t, data[:, 6], refclk[warm:needed] - 3e-9, period)
    zero = int(np.argmin(np.abs(measured)))
    edge = refclk[warm + zero] - 1e-9
    width_up = pulse_widths(t, data[:, 4], half, edge)
    width_dn = pulse_widths(t, data[:, 5], half, edge)
    receiver = edge_delay(ref_in, refclk, period / 2)
    measured, charge = charge_table(measured, charge)
    if np.any(np.diff(charge) <= 0):
        say("note: the charge does not rise steadily with phase")
    say(f"charge {charge[0] * 1e15:.1f} to {charge[-1] * 1e15:.1f} fC over "
        f"{measured[0] * 1e12:.0f} to {measured[-1] * 1e12:.0f} ps, receiver {receiver * 1e12:.0f} ps")
    return {
        "pfd": {"phase_s": measured.tolist(), "charge_c": charge.tolist(), "reset_s": 0.5 * (width_up + width_dn)},
        "refbuf_s": receiver,
        "cp_on_s": 0.5 * (width_up + width_dn),
    }


def measure_receiver(ctx):
    """Reference receiver delay from a 50 ohm source into the detector's input."""
    say("reference receiver delay")
    period = 1.0 / F_REF
    first = 5e-9
    rise = 100e-12
    stop = first + 2.6 * period
    lines = [
        "* Reference receiver delay", *ctx.includes(), "", *supplies(ctx),
        f"vref source 0 pulse(0 {ctx.vdd} {first:.6e} {rise} {rise} {period / 2 - rise:.6e} {period:.6e})",
        "rref source ref_in 50",
        "xrefbuf ref_in refclk vdd_aux 0 refbuf",
        "* wire estimate, 80 um of met2 into the detector",
        "cw_refclk refclk 0 8f",
        "vfb fb 0 0",
        "vwin win 0 0",
        "xpfd refclk fb win up upb dn dnb late vdd_aux 0 pfd",
        "* the pump's switch gates on the detector outputs",
        *[f"c{name} {name} 0 10f" for name in ("up", "upb", "dn", "dnb")],
        ".options method=trap trtol=1",
        "",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 2e-12 {stop:.6e} 0 5e-11",
        "wrdata receiver.txt v(ref_in) v(refclk)",
        ".endc", ".end", "",
    ]
    run_decks(ctx, "receiver", [("receiver", "\n".join(lines))])
    data = read_table(ctx.path("receiver", "receiver.txt"), 3, 100)
    half = ctx.vdd / 2
    receiver = edge_delay(crossings(data[:, 0], data[:, 1], half), crossings(data[:, 0], data[:, 2], half), period / 2)
    say(f"receiver {receiver * 1e12:.0f} ps")
    return receiver


def mmd_start():
    nodes = {"a": ("pu", "first", "pd1", "second"), "s": ("pu", "first", "pd1", "pd1b"),
             "m": ("pu", "first", "pd1", "second")}
    return ".ic " + " ".join(f"v(xmmd.xcell{cell}.{group}_{name})=0"
                             for cell in range(3) for group, names in nodes.items() for name in names)


def measure_delays(ctx, band, vctrl):
    """Divide-by-two, CK buffer and MMD delays at a lock bias, every block loaded by its next stage."""
    say(f"divider delays at band {band}, {vctrl:.3f} V")
    step = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)
    stop = 15e-9
    p = N_INT - 8
    lines = [
        "* Divider delays", *ctx.includes(), f".include {ROOT / 'cells' / 'mmd.spice'}", "", *supplies(ctx),
        *band_sources(ctx, band), f"vctl vctrl 0 {vctrl:.4f}", "",
        *oscillator_lines(ctx, with_divider=True),
        "* wire estimate, 120 um of met2 to the divider and counter",
        "cw_fbclk fbclk 0 12f",
        *[f"vp{bit} p{bit} 0 {ctx.vdd * ((p >> bit) & 1)}" for bit in range(3)],
        "xmmd fbclk p0 p1 p2 fb vdd_aux 0 mmd",
        "* wire estimate, 80 um of met2 from the divider to the detector",
        "cw_fb fb 0 8f",
        "vrefclk refclk 0 0",
        "vwin win 0 0",
        "xpfd refclk fb win up upb dn dnb late vdd_aux 0 pfd",
        start_kick("ikick", "outp", "outn"),
        "* Start the MMD's dynamic nodes low. At ff the operating point fails on them, and the",
        "* transient operating point that ngspice falls back to runs for minutes.",
        mmd_start(),
        ".options method=trap",
        "",
        ".control", "set num_threads=1", "set wr_singlescale",
        "save v(outp) v(outn) v(ip) v(in) v(ck) v(fbclk) v(fb)",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "wrdata delays.txt v(outp)-v(outn) v(ip)-v(in) v(ck) v(fbclk) v(fb)",
        ".endc", ".end", "",
    ]
    run_decks(ctx, "delays", [("delays", "\n".join(lines))])
    data = read_table(ctx.path("delays", "delays.txt"), 6, 1000)
    t = data[:, 0]
    late = t > 4e-9
    half = ctx.vdd / 2
    tank = np.sort(np.concatenate([crossings(t[late], data[late, 1]), crossings(t[late], data[late, 1], rising=False)]))
    quadrature = crossings(t[late], data[late, 2])
    ck = crossings(t[late], data[late, 3], half)
    fbclk = crossings(t[late], data[late, 4], half)
    fb = crossings(t[late], data[late, 5], half)
    if fb.size < 1:
        raise MeasureError("the MMD gave no output edge")
    vco_half = 0.5 / F_TARGET
    div2 = edge_delay(tank, quadrature, vco_half)
    ckbuf = edge_delay(quadrature, ck, 2 * vco_half)
    mmd = edge_delay(fbclk, fb, 4 * vco_half)
    say(f"div2 {div2 * 1e12:.0f} ps, CK buffer {ckbuf * 1e12:.0f} ps, MMD {mmd * 1e12:.0f} ps")
    return {"div2_s": div2, "ckbuf_s": ckbuf, "mmd_s": mmd}


def measure_isf(ctx, band, vctrl, f_estimate, kicks=ISF_KICKS):
    """Impulse sensitivity from charge kicks on one copy of the oscillator against an unkicked copy."""
    if not 20 <= kicks <= 50:
        raise MeasureError("use 20 to 50 kicks")
    say(f"impulse sensitivity from {kicks} kicks at band {band}, {vctrl:.3f} V")
    period = 1.0 / f_estimate
    step = period / ISF_STEPS_PER_CYCLE
    first = ISF_SETTLE * period
    kick_times = [first + index * (ISF_SPACING + 1.0 / kicks) * period for index in range(kicks)]
    stop = kick_times[-1] + (ISF_SPACING + 0.5) * period
    amplitude = KICK_CHARGE / KICK_WIDTH
    edge = step
    points = ["0 0"]
    for start in kick_times:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {amplitude:.6e}",
                   f"{start + KICK_WIDTH:.6e} {amplitude:.6e}", f"{start + KICK_WIDTH + edge:.6e} 0"]
    lines = [
        "* Oscillator impulse sensitivity", *ctx.includes(), "", *supplies(ctx), *band_sources(ctx, band),
        f"vctl vctrl 0 {vctrl:.4f}", "",
        "* unkicked copy",
        *oscillator_lines(ctx, "_r"),
        start_kick("ikick_r", "outp_r", "outn_r"),
        "* kicked copy",
        *oscillator_lines(ctx, "_k"),
        start_kick("ikick_k", "outp_k", "outn_k"),
        f"iprobe outn_k outp_k pwl({' '.join(points)})",
        ".options method=trap",
        "",
        ".control", "set num_threads=1", "set wr_singlescale",
        "save v(outp_r) v(outn_r) v(outp_k) v(outn_k)",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata isf.txt v(outp_r)-v(outn_r) v(outp_k)-v(outn_k)",
        ".endc", ".end", "",
    ]
    run_decks(ctx, "isf", [("isf", "\n".join(lines))])
    data = read_table(ctx.path("isf", "isf.txt"), 3, 1000)
    t, ref, kicked = data[:, 0], data[:, 1], data[:, 2]

    # Skip the first cycles, where both copies cross zero on rounding noise before the start kick
    started = t > 3 * period
    t, ref, kicked = t[started], ref[started], kicked[started]
    ref_rising = crossings(t, ref)
    measured_period = float(np.median(np.diff(ref_rising[ISF_SETTLE // 2:])))
    ref_all = np.sort(np.concatenate([ref_rising, crossings(t, ref, rising=False)]))
    kicked_all = np.sort(np.concatenate([crossings(t, kicked), crossings(t, kicked, rising=False)]))
    centres = np.array(kick_times) + 0.5 * KICK_WIDTH
    levels = lag_levels(ref_all, kicked_all, centres, measured_period)
    shifts = phase_shifts(ref_all, kicked_all, centres, measured_period)
    phase = rising_phase(ref_rising, centres, measured_period)

    # Read the differential capacitance from the voltage step of each kick
    steps = kick_steps(t, ref, kicked, kick_times, KICK_WIDTH + 2 * edge, levels[:-1])
    capacitance = KICK_CHARGE / float(np.mean(steps))
    settled = t > centres[0] - 2 * measured_period
    swing = 0.5 * (ref[settled].max() - ref[settled].min())
    qmax = capacitance * swing
    gamma = shifts * qmax / KICK_CHARGE
    rms, mean = isf_moments(phase, gamma)
    say(f"f_osc {1 / measured_period / 1e9:.4f} GHz, swing {swing:.3f} V, tank {capacitance * 1e12:.2f} pF, "
        f"isf rms {rms:.3f}, mean {mean:.3f}")
    return {"f_osc_hz": 1.0 / measured_period, "isf_rms": rms, "isf_dc": mean, "qmax_c": qmax,
            "swing_v": swing, "tank_cap_f": capacitance,
            "isf": {"phase_rad": phase.tolist(), "gamma": gamma.tolist()}}


def noise_control(output, source, name):
    return [
        f"noise v({output}) {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        f"wrdata {name} onoise_spectrum",
        "destroy all",
    ]


def read_noise(path):
    data = read_table(path, 2, 10)
    density = data[:, 1] ** 2
    if np.any(density <= 0):
        raise MeasureError(f"{path.name}: a noise density is not positive")
    return data[:, 0], density


def held_vco_lines(ctx, title, band, vctrl):
    """Bias cell and VCO core for a noise deck whose tank nodes the caller holds."""
    return [
        title, *ctx.includes(), "", *supplies(ctx), *band_sources(ctx, band),
        f"vctl vctrl 0 dc {vctrl:.4f} ac 1",
        BIAS,
        "* bench loads on the unused bias outputs",
        *[f"rload_{name} ibias_{name} 0 10k" for name in ("div", "ck", "ck90", "fb", "dmy", "cp")],
        "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
    ]


def measure_noise(ctx, band, vctrl, isf):
    """Tank noise current over bias points of the cycle, and the pump's output noise with its legs on."""
    swing = isf["swing_v"]
    say(f"noise of the tank at {len(BIAS_ANGLES)} bias points and of the pump")
    half = 0.5 * swing
    tank = [
        *held_vco_lines(ctx, "* Tank noise current", band, vctrl),
        "* Hold the tank nodes at a point of the cycle, the coil apart at rest, and sum the",
        "* differential short-circuit currents, so the output reads the tank noise current in A/rtHz.",
        f"vforce_p outp 0 {ctx.vdd}",
        f"vforce_n outn 0 {ctx.vdd}",
        "xcoil coilp coiln vdd 0 coil",
        f"vcoil_p coilp 0 {ctx.vdd}",
        f"vcoil_n coiln 0 {ctx.vdd}",
        "hsum_p sum_1 0 vforce_p 0.5",
        "hsum_n sum_2 sum_1 vforce_n -0.5",
        "hsum_cp sum_3 sum_2 vcoil_p 0.5",
        "hsum_cn sum_4 sum_3 vcoil_n -0.5",
        "", ".control", "set num_threads=1", "set wr_singlescale",
    ]
    for index, angle in enumerate(BIAS_ANGLES):
        offset = half * math.sin(angle)
        tank += [f"alter vforce_p dc = {ctx.vdd + offset:.5f}", f"alter vforce_n dc = {ctx.vdd - offset:.5f}",
                 *noise_control("sum_4", "vctl", f"tank_{index}.txt")]
    tank += [".endc", ".end", ""]

    pump = ["* Pump noise current", *ctx.includes(), "", *supplies(ctx),
            f"vhold out 0 dc {vctrl:.4f} ac 1", *pump_lines(ctx, up=True, down=True),
            "* read the current into the held output as a voltage",
            "hsense sense 0 vhold 1",
            "", ".control", "set num_threads=1", "set wr_singlescale"]
    for trim in NOISE_TRIMS:
        pump += [*pump_alters(ctx, trim=trim), *noise_control("sense", "vhold", f"pump_{trim}.txt")]
    pump += [".endc", ".end", ""]
    run_decks(ctx, "noise", [("tank_noise", "\n".join(tank)), ("pump_noise", "\n".join(pump))])

    rows = []
    for index in range(len(BIAS_ANGLES)):
        freq, density = read_noise(ctx.path("tank_noise", f"tank_{index}.txt"))
        if rows and freq.size != rows[0][0].size:
            raise MeasureError("the tank noise sweeps differ in length")
        rows.append((freq, density))
    weights = np.full(len(BIAS_ANGLES), 1.0)
    weights[0] = weights[-1] = 0.5
    tank_density = weighted_average([row[1] for row in rows], weights)
    pump = {trim: read_noise(ctx.path("pump_noise", f"pump_{trim}.txt")) for trim in NOISE_TRIMS}
    pump_freq, pump_density = pump[TRIM_NOMINAL]
    if any(freq.shape != pump_freq.shape or np.any(freq != pump_freq) for freq, _ in pump.values()):
        raise MeasureError("the pump noise sweeps at the trims differ in frequency")
    tank_freq = rows[0][0]
    offsets = tank_freq[tank_freq <= OFFSET_STOP_HZ]
    folded, carrier = folded_tank_noise(tank_freq, tank_density, isf["f_osc_hz"], isf["isf_rms"], isf["isf_dc"], offsets)
    keep = pump_freq <= OFFSET_STOP_HZ
    say(f"tank noise near the carrier {math.sqrt(carrier) * 1e12:.2f} pA/rtHz, folded to 10 kHz "
        f"{math.sqrt(np.interp(1e4, offsets, folded)) * 1e12:.2f} pA/rtHz; "
        "pump at 1 MHz " + ", ".join(f"{math.sqrt(np.interp(1e6, *pump[trim])) * 1e12:.2f}" for trim in NOISE_TRIMS)
        + f" pA/rtHz at trims {', '.join(map(str, NOISE_TRIMS))}")
    return {
        "tank_in2": {"f_hz": offsets.tolist(), "a2_per_hz": folded.tolist()},
        "tank_in2_raw": {"f_hz": tank_freq.tolist(), "a2_per_hz": tank_density.tolist()},
        "cp_in2": {"f_hz": pump_freq[keep].tolist(), "a2_per_hz": pump_density[keep].tolist()},
        "cp_in2_trims": {"trim": NOISE_TRIMS, "a2_per_hz": [pump[trim][1][keep].tolist() for trim in NOISE_TRIMS]},
    }


def varactor_bias_deck(ctx, band, vctrl, current):
    """Oscillator with a DC current pushed into the top of the varactor string."""
    step = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)
    stop = (SETTLE_CYCLES + 2 * WINDOW_CYCLES + 2) / F_SLOWEST
    return "\n".join([
        "* VCO shift from varactor bias", *ctx.includes(), "", *supplies(ctx), *band_sources(ctx, band),
        f"vctl vctrl 0 {vctrl:.4f}", "", *oscillator_lines(ctx),
        start_kick("ikick", "outp", "outn"),
        f"iinject 0 vbias_var dc {current:.4e}",
        ".options method=trap", "",
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "wrdata shift.txt v(outp)-v(outn) v(vbias_var)",
        ".endc", ".end", "",
    ])


def measure_varactor_bias(ctx, band, vctrl):
    """Noise at vbias_var from the bias cell and the string, and the VCO's shift per volt there."""
    say(f"varactor bias noise and sensitivity at band {band}, {vctrl:.3f} V")
    noise = [
        *held_vco_lines(ctx, "* Varactor bias noise", band, vctrl),
        "* Hold the tank nodes at the supply, where the coil's centre tap holds their common mode",
        f"vforce_p outp 0 {ctx.vdd}",
        f"vforce_n outn 0 {ctx.vdd}",
        "", ".control", "set num_threads=1", "set wr_singlescale",
        *noise_control("vbias_var", "vctl", "vbias_var.txt"),
        ".endc", ".end", "",
    ]
    decks = [("var_noise", "\n".join(noise))]
    decks += [(f"var_shift_{name}", varactor_bias_deck(ctx, band, vctrl, sign * VAR_INJECT_A))
              for name, sign in (("minus", -1), ("plus", 1))]
    run_decks(ctx, "varactor_bias", decks)

    freq, density = read_noise(ctx.path("var_noise", "vbias_var.txt"))
    keep = freq <= OFFSET_STOP_HZ
    points = {}
    for name in ("minus", "plus"):
        data = read_table(ctx.path(f"var_shift_{name}", "shift.txt"), 3, 100)
        points[name] = (tank_frequency(data[:, 0], data[:, 1], SETTLE_CYCLES, 2 * WINDOW_CYCLES),
                        float(np.mean(data[:, 2])))
    step_v = points["plus"][1] - points["minus"][1]
    if not abs(step_v) > 1e-3:
        raise MeasureError(f"{2 * VAR_INJECT_A * 1e6:.0f} uA into the string moved vbias_var by {step_v * 1e3:.3f} mV")
    sensitivity = (points["plus"][0] - points["minus"][0]) / step_v
    say(f"vbias_var {0.5 * (points['plus'][1] + points['minus'][1]):.4f} V, {step_v * 1e3:.1f} mV for "
        f"{2 * VAR_INJECT_A * 1e6:.0f} uA, VCO {sensitivity / 1e6:.2f} MHz/V; noise at 1 MHz "
        f"{math.sqrt(np.interp(1e6, freq, density)) * 1e9:.1f} nV/rtHz")
    return {"var_vn2": {"f_hz": freq[keep].tolist(), "v2_per_hz": density[keep].tolist()},
            "var_kvco_hz_per_v": sensitivity,
            "var_v": 0.5 * (points["plus"][1] + points["minus"][1])}


def measure_filter(ctx):
    """Rz, C1 and C2 of the filter alone from its admittance."""
    say("filter admittance")
    lines = ["* Filter admittance", *ctx.includes(), "", *supplies(ctx), "vforce force_off 0 0",
             f"vac vctrl 0 dc {VCTRL_PREFERRED} ac 1", ctx.lpf(), "",
             ".control", "set num_threads=1", "set wr_singlescale",
             "ac dec 10 10 1e9", "let yre = real(-i(vac))", "let yim = imag(-i(vac))",
             "wrdata filter.txt yre yim", ".endc", ".end", ""]
    run_decks(ctx, "filter", [("filter", "\n".join(lines))])
    data = read_table(ctx.path("filter", "filter.txt"), 3, 50)
    freq = data[:, 0]
    admittance = data[:, 1] + 1j * data[:, 2]
    keep = freq <= 1e8
    rz, c1, c2, leak = filter_values(freq[keep], admittance[keep])
    say(f"Rz {rz / 1e3:.2f} kOhm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, leakage {leak:.2e} S")
    return {"rz_ohm": rz, "c1_f": c1, "c2_f": c2, "leak_s": leak}


def mim_side_um(capacitance):
    # Size a square cap_mim_m3_1 at 2 fF/um2 for a measured load
    return math.sqrt(capacitance / 2e-15)


def measure_force(ctx, vctrl_cap):
    """Force follower settling into the filter and the VCO's vctrl load after a 0.45 V tap step."""
    say("force path settling")
    step_time = 0.5e-6
    stop = 3.5e-6
    side = mim_side_um(vctrl_cap)
    lines = [
        "* Force settling", *ctx.includes(), "", *supplies(ctx),
        f"vforce force 0 {ctx.vdd}",
        *[line for line in pump_lines(ctx, out="vctrl", up=False)
          if not line.startswith(("vforce ", "vtap0 ", "vtap1 ", "vtap2 "))],
        "* step the tap from 0.70 V (code 1) to 1.15 V (code 4)",
        f"vtap0 tap0 0 pwl(0 {ctx.vdd} {step_time:.3e} {ctx.vdd} {step_time + 100e-12:.4e} 0)",
        "vtap1 tap1 0 0",
        f"vtap2 tap2 0 pwl(0 0 {step_time:.3e} 0 {step_time + 100e-12:.4e} {ctx.vdd})",
        ctx.lpf(force="force"),
        "* the VCO's varactors on vctrl, sized from its AC run",
        f"xcvco vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
        "* wire estimate, 100 um of met2 from filter to pump and varactors",
        "cw_vctrl vctrl 0 10f",
        ".options method=trap",
        "", ".control", "set num_threads=1", "set wr_singlescale",
        f"tran 1n {stop:.3e} 0 2n",
        "wrdata force.txt v(vctrl) v(vtap4)",
        ".endc", ".end", "",
    ]
    run_decks(ctx, "force", [("force", "\n".join(lines))])
    data = read_table(ctx.path("force", "force.txt"), 3, 100)
    t = data[:, 0]
    late = t > stop - 0.2e-6
    target = float(np.mean(data[late, 1]))
    tap = float(np.mean(data[late, 2]))
    if abs(target - tap) > 0.02:
        raise MeasureError(f"forced vctrl ends at {target:.3f} V, {tap:.3f} V at its tap")
    tau, settle = settle_figures(t, data[:, 1], step_time, target, 2e-3)
    say(f"force time constant {tau * 1e9:.0f} ns, within 2 mV after {settle * 1e6:.2f} us")
    return {"tau_s": tau, "settle_2mv_s": settle}


# Whole set

def measure_all(ctx, bands=BANDS, vctrl_points=VCTRL_POINTS):
    started = time.time()
    vco = measure_vco(ctx, bands, vctrl_points)
    band, vctrl = choose_band(vco["bands"], vco["vctrl_v"], vco["f_vco_hz"])
    row = vco["f_vco_hz"][vco["bands"].index(band)]
    f_lock = float(np.interp(vctrl, vco["vctrl_v"], row))
    say(f"lock bias: band {band} at {vctrl:.3f} V")
    bias = {}
    cp = measure_pump(ctx, bias=bias)
    detector = measure_detector(ctx, vctrl=vctrl, vctrl_cap=vco["vctrl_cap_f"])
    delays = measure_delays(ctx, band, vctrl)
    isf = measure_isf(ctx, band, vctrl, f_lock)
    noise = measure_noise(ctx, band, vctrl, isf)
    varactor_bias = measure_varactor_bias(ctx, band, vctrl)
    filt = measure_filter(ctx)
    force = measure_force(ctx, vco["vctrl_cap_f"])
    blocks = {
        "corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
        "vco": vco,
        "cp": cp,
        "bias": bias,
        "pfd": detector["pfd"],
        "filter": filt,
        "force": force,
        "delay": {"refbuf_s": detector["refbuf_s"], **delays},
        "noise": {
            "f_osc_hz": isf["f_osc_hz"], "isf_rms": isf["isf_rms"], "isf_dc": isf["isf_dc"],
            "qmax_c": isf["qmax_c"], "swing_v": isf["swing_v"], "tank_cap_f": isf["tank_cap_f"],
            **noise, **varactor_bias, "cp_on_s": detector["cp_on_s"],
            "rz_ohm": filt["rz_ohm"], "temp_k": ctx.temp + 273.15,
            "lock_band": band, "lock_vctrl_v": vctrl, "isf": isf["isf"],
        },
    }
    say(f"block set done in {time.time() - started:.0f} s, "
        + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in ctx.cpu.items()) + " of CPU")
    return blocks


def measure_temperature(ctx, bands=BANDS, vctrl_points=VCTRL_POINTS):
    """Blocks that set the loop bandwidth, at the context's temperature."""
    started = time.time()
    say(f"blocks for the bandwidth at {ctx.temp:g} C")
    vco = measure_vco(ctx, bands, vctrl_points)
    band, vctrl = choose_band(vco["bands"], vco["vctrl_v"], vco["f_vco_hz"])
    say(f"lock bias: band {band} at {vctrl:.3f} V")
    bias = {}
    cp = measure_pump(ctx, bias=bias)
    receiver = measure_receiver(ctx)
    delays = measure_delays(ctx, band, vctrl)
    filt = measure_filter(ctx)
    blocks = {
        "corner": ctx.corner, "vdd": ctx.vdd, "temp": ctx.temp,
        "vco": vco, "cp": cp, "bias": bias, "filter": filt,
        "delay": {"refbuf_s": receiver, **delays},
    }
    say(f"blocks at {ctx.temp:g} C done in {time.time() - started:.0f} s, "
        + ", ".join(f"{part} {seconds:.0f} s" for part, seconds in ctx.cpu.items()) + " of CPU")
    return blocks


def write_blocks(path, blocks):
    Path(path).write_text(json.dumps(blocks, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description="block measurements for the loop model")
    parser.add_argument("--out", default=None, help="blocks.json to write (default: in $SIGNOFF_DIR)")
    args = parser.parse_args()
    try:
        ctx = context_from_env()
        blocks = measure_all(ctx)
        out = Path(args.out) if args.out else ctx.workdir / "blocks.json"
        write_blocks(out, blocks)
    except MeasureError as error:
        say(str(error))
        return 1
    say(f"wrote {out}")
    print(f"blocks_cpu_min = {sum(ctx.cpu.values()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
