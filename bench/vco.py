#!/usr/bin/env python3
"""VCO bench"""
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tank_load  # noqa: E402
from measure import MeasureError, crossings, step_check, step_corrected  # noqa: E402
from tank_load import swing_a_side  # noqa: E402

CODES = 16
MIDDLE_CODE = 8
CHECK_VCTRL = 0.85
VCTRL_LOW = 0.40
VCTRL_HIGH = 1.30
COARSE_VCTRL = [VCTRL_LOW, 0.85, VCTRL_HIGH]
FINE_VCTRL = [round(0.35 + 0.05 * index, 3) for index in range(21)]
LOCK_POINTS = [0.56] + [round(0.60 + 0.05 * index, 3) for index in range(11)] + [1.15]
TAP_PAIRS = ((0.55, 1.00), (0.70, 1.15))
TAP_SPLIT = 0.85

# Transient timing by count of cycles
F_NOMINAL = 2.4e9
F_SLOWEST = 2.05e9
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 12
WINDOW_CYCLES = 10

# Divider drive, an input amplitude that falls 0.7% an input cycle after a hold
DRIVE_START = 0.30
DRIVE_HOLD = 24
DRIVE_RATE = 0.007
DRIVE_FLOOR = 0.04
DRIVE_STEPS = 50
DRIVE_FREQUENCIES = 3
DIVIDE_TOLERANCE = 0.05

# Start-up margin, small signal at both ends of the control range
STARTUP_VCTRL = (VCTRL_LOW, VCTRL_HIGH)
STARTUP_SWEEP = (1.6e9, 3.2e9, 41)
COIL_TC = 0.0035
COIL_TNOM = 27.0

FAILURES = ("error", "aborted", "timestep too small", "fatal", "segmentation")


# Measurements

def frequency_by_count(time_s, value, settle_cycles, window_cycles):
    """Frequency over window_cycles rising zero crossings after the first settle_cycles."""
    if settle_cycles < 0 or window_cycles < 1:
        raise MeasureError("settle must be 0 or more and the window 1 or more cycles")
    edges = crossings(time_s, value)
    needed = settle_cycles + window_cycles + 1
    if edges.size < needed:
        raise MeasureError(f"only {edges.size} rising crossings, {needed} needed")
    span = edges[settle_cycles + window_cycles] - edges[settle_cycles]
    return window_cycles / span


def window_mean(time_s, value, start, stop):
    """Time average of value between start and stop, trapezoidal."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.shape != value.shape or stop <= start:
        raise MeasureError("window_mean needs equal arrays and stop after start")
    inside = (time_s >= start) & (time_s <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the averaging window")
    t, v = time_s[inside], value[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def overlap_pct(span_a, span_b):
    """Overlap of two (low, high) frequency spans in percent of the wider one, negative for a gap."""
    low_a, high_a = span_a
    low_b, high_b = span_b
    wide = max(high_a - low_a, high_b - low_b)
    if not (high_a > low_a and high_b > low_b):
        raise MeasureError(f"a span does not rise: {span_a}, {span_b}")
    return 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / wide


def overlap_min(spans):
    """Smallest overlap of neighbouring codes, spans given in code order."""
    if len(spans) < 2:
        raise MeasureError("overlap needs two codes or more")
    return min(overlap_pct(spans[index], spans[index + 1]) for index in range(len(spans) - 1))


def _cubic_near(vctrl, freq, centre, count):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.shape != freq.shape or vctrl.size < count:
        raise MeasureError(f"need {count} points or more, got {vctrl.size}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise MeasureError("a tuning point is not finite")
    if np.unique(vctrl).size != vctrl.size:
        raise MeasureError("tuning points repeat a control voltage")
    if centre < vctrl.min() - 1e-9 or centre > vctrl.max() + 1e-9:
        raise MeasureError(f"{centre} V lies outside the swept {vctrl.min()} to {vctrl.max()} V")
    nearest = np.argsort(np.abs(vctrl - centre), kind="stable")[:count]
    return np.polynomial.Polynomial.fit(vctrl[nearest] - centre, freq[nearest], 3)


def value_at(vctrl, freq, point):
    """Frequency at point from a cubic through the four nearest samples."""
    return float(_cubic_near(vctrl, freq, point, 4)(0.0))


def local_slope(vctrl, freq, point):
    """Slope at point from a least-squares cubic through the five nearest samples."""
    return float(_cubic_near(vctrl, freq, point, 5).deriv()(0.0))


def secant_slope(vctrl, freq, low, high):
    """Slope of the chord from low to high."""
    if high <= low:
        raise MeasureError("the secant needs high above low")
    return (value_at(vctrl, freq, high) - value_at(vctrl, freq, low)) / (high - low)


def tap_pair(point):
    """Taps that the calibration counts at for a lock point."""
    return TAP_PAIRS[1] if point > TAP_SPLIT else TAP_PAIRS[0]


def local_secant_ratios(vctrl, freq, points):
    """Local slope at each lock point over the secant between the taps chosen for it."""
    ratios = []
    for point in points:
        secant = secant_slope(vctrl, freq, *tap_pair(point))
        if secant == 0:
            raise MeasureError(f"zero secant for the lock point {point} V")
        ratios.append(local_slope(vctrl, freq, point) / secant)
    return ratios


def rising(name, values):
    """Fail unless values rise at every step."""
    if np.any(np.diff(np.asarray(values, dtype=float)) <= 0):
        raise MeasureError(f"{name} does not rise at every control step")


def admittance_rc(freq_hz, current_real, current_imag, volts=1.0):
    """Parallel capacitance and resistance from the current drawn at an AC voltage."""
    if freq_hz <= 0 or volts == 0:
        raise MeasureError("AC point needs a positive frequency and a nonzero voltage")
    conductance = current_real / volts
    susceptance = current_imag / volts
    if not (math.isfinite(conductance) and math.isfinite(susceptance)):
        raise MeasureError("AC current is not finite")
    if conductance <= 0 or susceptance <= 0:
        raise MeasureError(f"vctrl admittance {conductance} + j{susceptance} S is not a lossy capacitance")
    return susceptance / (2 * math.pi * freq_hz), 1.0 / conductance


def drive_amplitude(time_s, fin):
    """Input amplitude a side that the drive deck applies at time_s."""
    cycles = np.maximum(np.asarray(time_s, dtype=float) * fin - DRIVE_HOLD, 0.0)
    return DRIVE_START * np.exp(-DRIVE_RATE * cycles)


def least_swing(time_s, outputs, fin, vdd):
    """Input amplitude at the first output period that is not two input periods.

    The falling amplitude reaches DRIVE_FLOOR at the end of the run, so a divider that still
    divides there is given the floor, the most that the run can tell.
    """
    stop = (DRIVE_HOLD + math.log(DRIVE_START / DRIVE_FLOOR) / DRIVE_RATE) / fin
    failed = stop
    for name, value in outputs.items():
        edges = crossings(time_s, value, vdd / 2)
        edges = edges[edges > DRIVE_HOLD / (2 * fin)]
        if edges.size < DRIVE_HOLD // 4:
            raise MeasureError(f"{name} has {edges.size} edges at {fin / 1e9:.3f} GHz, so it does not divide "
                               f"at {DRIVE_START} V")
        periods = np.diff(edges) * fin / 2
        wrong = np.nonzero(np.abs(periods - 1) > DIVIDE_TOLERANCE)[0]
        if wrong.size and edges[wrong[0]] < DRIVE_HOLD / fin:
            raise MeasureError(f"{name} misses an edge at {fin / 1e9:.3f} GHz while the drive is {DRIVE_START} V")
        if wrong.size:
            failed = min(failed, edges[wrong[0]])
        elif edges[-1] < stop - 4 / fin:
            failed = min(failed, edges[-1])
    return float(drive_amplitude(failed, fin))


def drive_margins(points, frequencies, least):
    """Margin in dB of each (frequency, swing) point over the least dividing swing at its frequency."""
    order = np.argsort(frequencies)
    grid = np.asarray(frequencies, dtype=float)[order]
    need = np.asarray(least, dtype=float)[order]
    margins = []
    for freq, swing in points:
        if not grid[0] - 1e3 <= freq <= grid[-1] + 1e3:
            raise MeasureError(f"{freq / 1e9:.4f} GHz lies outside the drive sweep")
        if swing <= 0:
            raise MeasureError(f"swing {swing} V at {freq / 1e9:.4f} GHz is not positive")
        margins.append(20 * math.log10(swing / float(np.interp(freq, grid, need))))
    return margins


def tank_peak(freq_hz, resistance):
    """Peak of the tank's real impedance and its frequency, failing where the peak is a sweep end."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    resistance = np.asarray(resistance, dtype=float)
    if freq_hz.ndim != 1 or freq_hz.shape != resistance.shape or freq_hz.size < 3:
        raise MeasureError("tank_peak needs two equal arrays of three points or more")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(resistance))):
        raise MeasureError("a tank impedance point is not finite")
    if np.any(np.diff(freq_hz) <= 0):
        raise MeasureError("the tank sweep frequency does not rise")
    peak = int(np.argmax(resistance))
    if peak in (0, freq_hz.size - 1):
        raise MeasureError(f"the tank peaks at the sweep end, {freq_hz[peak] / 1e9:.3f} GHz")
    if np.any(resistance[peak - 1:peak + 2] <= 0):
        raise MeasureError(f"the tank's real impedance peaks at {resistance[peak]} ohm")

    # Fit the peak's three points as a parabola in conductance, which a parallel tank follows
    # closely, so that a coarse sweep still reads the peak.
    span = freq_hz[peak - 1:peak + 2] - freq_hz[peak]
    curve = np.polynomial.Polynomial.fit(span, 1.0 / resistance[peak - 1:peak + 2], 2).convert()
    bend, slope = curve.coef[2], curve.coef[1]
    if bend <= 0:
        raise MeasureError("the tank's conductance does not bend up about its peak")
    offset = -slope / (2 * bend)
    return float(1.0 / curve(offset)), float(freq_hz[peak] + offset)


def worst_margin(margins):
    """Smallest of the margins keyed by (code, vctrl), with its code and vctrl."""
    if not margins:
        raise MeasureError("no start-up margins to judge")
    for key, value in margins.items():
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"start-up margin {value} at {key} is not a positive number")
    key = min(margins, key=margins.get)
    return margins[key], key[0], key[1]


def coil_factor(temp_c):
    """Coil series resistance at temp_c over its value at COIL_TNOM."""
    factor = 1 + COIL_TC * (temp_c - COIL_TNOM)
    if not math.isfinite(factor) or factor <= 0:
        raise MeasureError(f"no coil resistance at {temp_c} C")
    return factor


def finite(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not finite: {value}")
    return value


# Deck

def env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def band_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(4)]


CHECK_HALF = "check_half_step.txt"
CHECK_PROBE = "check_probe.txt"
CHECK_DIVQ = "check_divq.txt"


def point_name(code, vctrl):
    return f"point_c{code:02d}_v{round(vctrl * 1000):04d}.txt"


def circuit(vdd, load=None):
    """Bias cell and VCO, loaded by the drawn divq and its buffers, or by their admittance (cap, res)."""
    lines = [
        "* supplies and bias cell",
        f"vsupply vdd 0 {vdd}",
        f"vload vdd_load 0 {vdd}",
        "xbias vdd_load ibias ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd_load 0 bias",
        "",
        "* receiving diode of the pump",
        "xm_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74",
    ]
    if load is not None:
        lines += [
            "* receiving diodes of the divider and the buffers",
            *[f"xm_{name} ibias_{name} ibias_{name} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 "
              "ad=0.58 as=1.16 pd=4.58 ps=9.16" for name in ("div", "ck", "ck90", "fb", "dmy")],
        ]
    lines += [
        "",
        "vctl vctrl 0 dc 0.85 ac 0",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "vband2 band2 0 0",
        f"vband3 band3 0 {vdd}",
        "",
        "* oscillator and its load",
        "xvco outp outn vctrl band0 band1 band2 band3 ibias vbias_var vdd 0 vco",
        "xcoil outp outn vdd 0 coil",
    ]
    if load is None:
        lines += [
            *tank_load.divider_lines(supply="vdd_load"),
            "* wire estimate, 80 um of met3 from the tank to the divider",
            f"cw_outp outp 0 {tank_load.WIRE}",
            f"cw_outn outn 0 {tank_load.WIRE}",
        ]
    else:
        lines += tank_load.load_lines(*load, supply="vdd_load")
    lines += [
        "",
        "* start-up kick",
        "* Start the tank near the ss corner's full swing with 1.1 pC, so that a dozen cycles",
        "* settle the amplitude at every corner and the window can stay short.",
        "ikick outn outp pulse(0 22m 20p 10p 10p 40p 1)",
        ".options method=trap",
    ]
    return lines


def points():
    coarse = [(code, vctrl) for code in range(CODES) if code != MIDDLE_CODE for vctrl in COARSE_VCTRL]
    fine = [(MIDDLE_CODE, vctrl) for vctrl in FINE_VCTRL]
    return fine + coarse


def control():
    step = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)
    stop = (SETTLE_CYCLES + WINDOW_CYCLES + 3) / F_SLOWEST
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "",
        "* vctrl admittance at 1 MHz",
        "alter vctl ac = 1",
        "ac lin 1 1e6 1e6",
        "let ictrl_re = real(-i(vctl))",
        "let ictrl_im = imag(-i(vctl))",
        "echo \"ac_real = $&ictrl_re\"",
        "echo \"ac_imag = $&ictrl_im\"",
        "alter vctl ac = 0",
        "destroy all",
        "",
        "* tuning points",
        "save v(outp) v(outn) i(vsupply)",
    ], step, stop


def point_lines(code, vctrl, step, stop, name, vdd):
    return [
        *[f"alter vband{bit} dc = {level}" for bit, level in enumerate(band_levels(code, vdd))],
        f"alter vctl dc = {vctrl}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "let vd = v(outp) - v(outn)",
        f"wrdata {name} vd i(vsupply)",
        "destroy all",
    ]


def deck(header, netlist, vdd, load):
    lines = [
        "* VCO bench",
        f".include {header}",
        f".include {netlist}",
        "",
    ]
    lines += circuit(vdd, load)
    body, step, stop = control()
    lines += body
    for code, vctrl in points():
        lines += point_lines(code, vctrl, step, stop, point_name(code, vctrl), vdd)
    lines += ["* the check point again at half the step, and with more load"]
    lines += point_lines(MIDDLE_CODE, CHECK_VCTRL, step / 2, stop, CHECK_HALF, vdd)
    lines += [f"alter cload_p = {load[0] + tank_load.LOAD_PROBE:.5e}", f"alter cload_n = {load[0] + tank_load.LOAD_PROBE:.5e}"]
    lines += point_lines(MIDDLE_CODE, CHECK_VCTRL, step, stop, CHECK_PROBE, vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def divider_check_deck(header, netlist, vdd):
    """The check point with the drawn divq and its buffers in place of their admittance."""
    step = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)
    stop = (SETTLE_CYCLES + WINDOW_CYCLES + 3) / F_SLOWEST
    lines = [
        "* VCO on the drawn divider",
        f".include {header}",
        f".include {netlist}",
        "",
        *circuit(vdd),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        *point_lines(MIDDLE_CODE, CHECK_VCTRL, step, stop, CHECK_DIVQ, vdd),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def drive_deck(header, netlist, vdd, frequencies):
    """Quadrature divider and its four buffers, driven at a falling amplitude at each frequency."""
    lines = [
        "* Divider drive bench",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies and bias currents",
        f"vdd_div vdd_div 0 {vdd}",
        f"vdd_load vdd_load 0 {vdd}",
        *[f"i_{name} vdd_div ibias_{name} 50u" for name in ("div", "ck", "ck90", "fb", "dmy")],
        "",
        "* Drive each clock input as the tank node does, about vdd, with the tank's swing a side",
        ".param fin=2.4e9",
        f"b_clkp clkp 0 v = {vdd} + {DRIVE_START}*exp(-{DRIVE_RATE}*max(time*fin - {DRIVE_HOLD}, 0))"
        "*sin(2*pi*fin*time)",
        f"b_clkn clkn 0 v = {vdd} - {DRIVE_START}*exp(-{DRIVE_RATE}*max(time*fin - {DRIVE_HOLD}, 0))"
        "*sin(2*pi*fin*time)",
        "",
        "* divider and buffers as in pll_top",
        "xdivq clkp clkn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd_div 0 divq",
        "xbuffb ip in fbclk ibias_fb vdd_load 0 cml2cmos",
        "xbufdmy qp qn dmy ibias_dmy vdd_load 0 cml2cmos",
        "c_ck ck 0 100f",
        "c_ck90 ck90 0 100f",
        "c_fbclk fbclk 0 45f",
        *[f"c_wire_{name} {name} 0 3f" for name in ("ip", "in", "qp", "qn")],
        "",
        "* Kick the divider once, because a noiseless symmetric ring stays metastable",
        "i_kick ip 0 pulse(0 10u 0 20p 20p 100p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    cycles = DRIVE_HOLD + math.log(DRIVE_START / DRIVE_FLOOR) / DRIVE_RATE + 2
    for index, freq in enumerate(frequencies):
        step = 1.0 / (freq * DRIVE_STEPS)
        lines += [
            f"alterparam fin = {freq:.6e}",
            "reset",
            f"tran {step:.4e} {cycles / freq:.4e} 0 {step:.4e}",
            f"wrdata drive_{index}.txt v(ck) v(ck90)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def startup_name(code, vctrl, hot):
    prefix = "tank_hot" if hot else "tank"
    return f"{prefix}_c{code:02d}_v{round(vctrl * 1000):04d}.txt"


def startup_points():
    return [(code, vctrl) for code in range(CODES) for vctrl in STARTUP_VCTRL]


def startup_deck(header, netlist, vdd, temp_c):
    """Pair gm and tank loss at every code and both control ends, with divq and its buffers as in pll_top."""
    low, high, count = STARTUP_SWEEP
    pair = "@m.xvco.xm_pair_p.msky130_fd_pr__nfet_01v8_lvt[gm]"
    lines = [
        "* VCO start-up margin bench",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supply and bias cell",
        f"vsupply vdd 0 {vdd}",
        "xbias vdd ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
        "xm_cp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=80 l=2 nf=5 ad=13.92 as=13.92 pd=97.74 ps=97.74",
        "",
        "* tail switch, closed only for the tank loss",
        "vtail_off tail_off 0 0",
        "xm_tail_off ibias_vco tail_off 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16",
        "",
        f"vctl vctrl 0 {VCTRL_LOW}",
        *[f"vband{bit} band{bit} 0 0" for bit in range(4)],
        "",
        "* oscillator",
        "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
        "xcoil outp outn vdd 0 coil",
        "",
        "* quadrature divider and its buffers as in pll_top",
        *tank_load.divider_lines(),
        "* wire estimate, 80 um of met3 from the tank to the divider",
        f"cw_outp outp 0 {tank_load.WIRE}",
        f"cw_outn outn 0 {tank_load.WIRE}",
        "",
        "* differential probe",
        "itank outn outp dc 0 ac 0",
        "",
        "* Every point needs an operating point with gmin stepping, which KLU solves about a quarter faster.",
        ".options klu",
        "",
        "* Start the bank nodes at mid-supply. From zero the operating point falls back to source",
        "* stepping once a large bank bit is set, which costs seconds a point at ff.",
        *[".nodeset " + " ".join(f"v(xvco.{node}{bit})={vdd / 2:.3f}" for node in ("bank_p", "bank_n", "drive"))
          for bit in range(4)],
        "",
        "* Each tank file carries the pair's gm and the coil's half resistance as columns, because",
        "* echoed figures can be split by the solver's notes in the log.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "let coil_value = @r.xcoil.r_half_a[resistance]",
        "set coil_cold = \"$&coil_value\"",
        f"let coil_value = coil_value * {coil_factor(temp_c):.6f}",
        "set coil_hot = \"$&coil_value\"",
        "destroy all",
    ]
    current = None
    for code, vctrl in startup_points():
        # Read gm once a code, because the band and control nodes reach the pair only through capacitors.
        if code != current:
            lines += [
                "",
                f"* code {code}",
                *[f"alter vband{bit} dc = {level}" for bit, level in enumerate(band_levels(code, vdd))],
                f"alter vctl dc = {vctrl}",
                "op",
                f"let gm_value = {pair}",
                "set gm_pair = \"$&gm_value\"",
                "destroy all",
            ]
            current = code
        lines += [
            f"alter vctl dc = {vctrl}",
            f"alter vtail_off dc = {vdd}",
            "alter itank ac = 1",
        ]
        for hot in (False, True):
            coil = "$coil_hot" if hot else "$coil_cold"
            lines += [
                f"alter @r.xcoil.r_half_a[resistance] = {coil}",
                f"alter @r.xcoil.r_half_b[resistance] = {coil}",
                f"ac lin {count} {low:.4e} {high:.4e}",
                "let tank_re = real(v(outp) - v(outn))",
                "let gm = tank_re * 0 + $gm_pair",
                "let coil = tank_re * 0 + @r.xcoil.r_half_b[resistance]",
                f"wrdata {startup_name(code, vctrl, hot)} tank_re gm coil",
                "destroy all",
            ]
        lines += [
            "alter @r.xcoil.r_half_a[resistance] = $coil_cold",
            "alter @r.xcoil.r_half_b[resistance] = $coil_cold",
            "alter itank ac = 0",
            "alter vtail_off dc = 0",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def constant_column(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.ptp(values) > 1e-9 * abs(values[0]):
        raise MeasureError(f"the {name} column is not one finite value")
    return float(values[0])


def read_tank(path):
    """Peak tank resistance, its frequency, the pair's gm and the coil's half resistance from a tank file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path.name}: {error}") from error
    if data.shape != (STARTUP_SWEEP[2], 4):
        raise MeasureError(f"{path.name}: expected {STARTUP_SWEEP[2]} rows of four columns, found {data.shape}")
    rp, fp = tank_peak(data[:, 0], data[:, 1])
    return rp, fp, constant_column("gm", data[:, 2]), constant_column("coil", data[:, 3])


def startup_margins(header, netlist, vdd, temp_c, workdir):
    """Start-up margin gm*Rp/2 at every start-up point, with the product coil and with the hot coil."""
    for old in workdir.glob("tank*_c*_v*.txt"):
        old.unlink()
    print(f"vco: start-up margin at {len(startup_points())} points, coil scaled by {coil_factor(temp_c):.4f} "
          f"for {temp_c:g} C", file=sys.stderr, flush=True)
    run_ngspice(workdir, "startup_bench", startup_deck(header, netlist, vdd, temp_c))
    margins = {}
    margins_hot = {}
    for code, vctrl in startup_points():
        rp, fp, gm, coil = read_tank(workdir / startup_name(code, vctrl, False))
        rp_hot, _, gm_hot, coil_hot = read_tank(workdir / startup_name(code, vctrl, True))
        if gm <= 0 or gm_hot != gm:
            raise MeasureError(f"pair gm {gm} S at code {code}, {vctrl} V is not one positive value")
        if abs(coil_hot / coil - coil_factor(temp_c)) > 1e-4:
            raise MeasureError(f"the hot coil is {coil_hot} ohm against {coil} ohm, not scaled to {temp_c} C")
        margins[(code, vctrl)] = gm * rp / 2
        margins_hot[(code, vctrl)] = gm * rp_hot / 2
        print(f"vco: code {code:2d} at {vctrl:.2f} V, start-up margin {gm * rp / 2:.3f} "
              f"(gm {gm * 1e3:.2f} mS, Rp {rp:.1f} ohm at {fp / 1e9:.3f} GHz), "
              f"{gm * rp_hot / 2:.3f} with the coil at {coil_hot:.3f} ohm a half",
              file=sys.stderr, flush=True)
    return margins, margins_hot


def run_ngspice(workdir, name, text):
    """Run one deck in workdir and return its log, failing on an error line or a bad exit."""
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if any(mark in line.lower() for mark in FAILURES) and "pdibl2" not in line.lower()
           and not line.lower().startswith("warning") and "out of range for" not in line]
    if result.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name} (exit {result.returncode}): {bad[:5]}")
    return text


def read_point(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path.name}: {error}") from error
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise MeasureError(f"{path.name}: expected three columns of data, found shape {data.shape}")
    return data[:, 0], data[:, 1], data[:, 2]


def figure(text, name):
    match = re.search(rf"^{name} = (\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"ngspice printed no {name}")
    try:
        return finite(name, float(match.group(1)))
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {match.group(1)}") from error


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    workdir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    workdir.mkdir(parents=True, exist_ok=True)
    if not tank_load.holds_divq(netlist):
        raise MeasureError("the netlist holds no divq, so the VCO's load and the divider drive cannot be run")
    print(f"vco: {len(points())} tuning points on the drawn divq's admittance, vdd {vdd} V", file=sys.stderr,
          flush=True)
    for old in (list(workdir.glob("point_c*_v*.txt")) + list(workdir.glob("drive_*.txt"))
                + list(workdir.glob("tank_load_*.txt"))
                + [workdir / name for name in (CHECK_HALF, CHECK_PROBE, CHECK_DIVQ)]):
        old.unlink(missing_ok=True)
    started = time.time()

    # Measure the drawn divq's load on the tank at each drive amplitude
    paths = {}
    for amplitude in tank_load.LOAD_AMPLITUDES:
        name = tank_load.load_name(amplitude)
        run_ngspice(workdir, name, tank_load.deck([f".include {header}", f".include {netlist}"], vdd, amplitude))
        paths[amplitude] = workdir / f"{name}.txt"
    runs = tank_load.load_table(paths)
    load = runs["base"]
    for amplitude, cap, res in zip(runs["amplitudes"], runs["caps"], runs["resistances"]):
        print(f"vco: the drawn divq and its buffers load each tank node with {cap * 1e15:.2f} fF and "
              f"{res / 1e3:.1f} kOhm at {tank_load.LOAD_FREQUENCY / 1e9:.1f} GHz, {amplitude} V a side",
              file=sys.stderr, flush=True)

    # Run the VCO deck, and the check point on the drawn divq
    text = run_ngspice(workdir, "vco_bench", deck(header, netlist, vdd, load))
    run_ngspice(workdir, "divq_check", divider_check_deck(header, netlist, vdd))
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    print(f"vco: ngspice done in {time.time() - started:.0f} s, {cpu:.0f} s CPU", file=sys.stderr, flush=True)

    # Step check
    step = 1.0 / (F_NOMINAL * STEPS_PER_CYCLE)

    def read_frequency(path):
        t, vd, _ = read_point(path)
        return frequency_by_count(t, vd, SETTLE_CYCLES, WINDOW_CYCLES)

    def read_swing(path):
        t, vd, _ = read_point(path)
        return swing_a_side(t, vd, SETTLE_CYCLES, WINDOW_CYCLES)

    at_step = read_frequency(workdir / point_name(MIDDLE_CODE, CHECK_VCTRL))
    at_half = read_frequency(workdir / CHECK_HALF)
    shift, coefficient = step_check(at_step, at_half, step)
    correction = (float(step_corrected(at_step, step, coefficient)) / at_step - 1) * 1e6
    print(f"vco: half the step moves code {MIDDLE_CODE} at {CHECK_VCTRL} V by {shift:.0f} ppm, so every point "
          + (f"is corrected by {correction:.0f} ppm there, in the step squared" if coefficient else "stands"),
          file=sys.stderr, flush=True)
    sensitivity = tank_load.sensitivity(at_step, read_frequency(workdir / CHECK_PROBE))
    print(f"vco: {tank_load.LOAD_PROBE * 1e15:.0f} fF more a side moves that point by "
          f"{sensitivity * tank_load.LOAD_PROBE * 1e6:.0f} ppm", file=sys.stderr, flush=True)

    def at_swing(freq, swing):
        return tank_load.swing_corrected(freq, swing, runs["amplitudes"], runs["caps"], load[0], sensitivity,
                                         at_step)

    check_swing = read_swing(workdir / point_name(MIDDLE_CODE, CHECK_VCTRL))
    on_divider = read_frequency(workdir / CHECK_DIVQ)
    load_error = (at_swing(at_step, check_swing) / on_divider - 1) * 1e6
    print(f"vco: the admittance at the point's swing of {check_swing * 1e3:.0f} mV reads {load_error:.0f} ppm "
          f"from the drawn divq, and {(at_step / on_divider - 1) * 1e6:.0f} ppm at {tank_load.LOAD_AMPLITUDE} V",
          file=sys.stderr, flush=True)

    # Tuning curves
    curves = {code: {} for code in range(CODES)}
    swings = {code: {} for code in range(CODES)}
    power = None
    for code, vctrl in points():
        t, vd, isup = read_point(workdir / point_name(code, vctrl))
        freq = frequency_by_count(t, vd, SETTLE_CYCLES, WINDOW_CYCLES)
        swings[code][vctrl] = swing_a_side(t, vd, SETTLE_CYCLES, WINDOW_CYCLES)
        curves[code][vctrl] = at_swing(float(step_corrected(freq, step, coefficient)), swings[code][vctrl])
        if code == MIDDLE_CODE and abs(vctrl - 0.85) < 1e-6:
            edges = crossings(t, vd)
            start, stop = edges[SETTLE_CYCLES], edges[SETTLE_CYCLES + WINDOW_CYCLES]
            power = -window_mean(t, isup, start, stop) * vdd
    spans = []
    in_range = []
    for code in range(CODES):
        values = [curves[code][v] for v in sorted(curves[code]) if VCTRL_LOW - 1e-6 <= v <= VCTRL_HIGH + 1e-6]
        rising(f"code {code}", values)
        spans.append((min(values), max(values)))
        in_range += values
        print(f"vco: code {code:2d} spans {min(values) / 1e9:.4f} to {max(values) / 1e9:.4f} GHz",
              file=sys.stderr, flush=True)

    # Middle code slopes
    middle = curves[MIDDLE_CODE]
    vctrl = np.array(sorted(middle))
    freq = np.array([middle[v] for v in vctrl])
    kvco = {v: local_slope(vctrl, freq, v) / 1e6 for v in (0.40, 0.85, 1.30)}
    ratios = local_secant_ratios(vctrl, freq, LOCK_POINTS)
    for point, ratio in zip(LOCK_POINTS, ratios):
        print(f"vco: lock point {point:.2f} V, local over secant {ratio:.4f}", file=sys.stderr, flush=True)

    # Divider drive over the tuning range
    tuned = [(curves[code][v], swings[code][v], code, v) for code in range(CODES) for v in curves[code]
             if VCTRL_LOW - 1e-6 <= v <= VCTRL_HIGH + 1e-6]
    low = min(point[0] for point in tuned)
    high = max(point[0] for point in tuned)
    frequencies = list(np.linspace(low, high, DRIVE_FREQUENCIES))
    started = time.time()
    run_ngspice(workdir, "drive_bench", drive_deck(header, netlist, vdd, frequencies))
    least = []
    for index, freq in enumerate(frequencies):
        t, ck, ck90 = read_point(workdir / f"drive_{index}.txt")
        least.append(least_swing(t, {"ck": ck, "ck90": ck90}, freq, vdd))
        print(f"vco: divider divides down to {least[-1] * 1e3:.1f} mV a side at {freq / 1e9:.4f} GHz",
              file=sys.stderr, flush=True)
    margins = drive_margins([(point[0], point[1]) for point in tuned], frequencies, least)
    worst = int(np.argmin(margins))
    freq, swing, code, v = tuned[worst]
    print(f"vco: worst drive margin {margins[worst]:.2f} dB at code {code}, {v:.2f} V, {freq / 1e9:.4f} GHz, "
          f"swing {swing * 1e3:.1f} mV a side", file=sys.stderr, flush=True)
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    print(f"vco: drive runs done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)

    # Start-up margin at every code
    startup, startup_hot_coil = startup_margins(header, netlist, vdd, float(env("SIGNOFF_TEMP")), workdir)
    startup_min, startup_code, startup_vctrl = worst_margin(startup)
    startup_hot, hot_code, hot_vctrl = worst_margin(startup_hot_coil)
    print(f"vco: worst start-up margin {startup_min:.3f} at code {startup_code}, {startup_vctrl:.2f} V, "
          f"with the hot coil {startup_hot:.3f} at code {hot_code}, {hot_vctrl:.2f} V", file=sys.stderr, flush=True)
    usage = os.times()
    print(f"vco: start-up runs took {usage.children_user + usage.children_system - cpu:.1f} s CPU",
          file=sys.stderr, flush=True)
    cpu = usage.children_user + usage.children_system

    # vctrl node
    cap, res = admittance_rc(1e6, figure(text, "ac_real"), figure(text, "ac_imag"))

    results = [
        ("f_min_ghz", min(in_range) / 1e9),
        ("f_max_ghz", max(in_range) / 1e9),
        ("overlap_min_pct", overlap_min(spans)),
        ("kvco_0p40_mhz_per_v", kvco[0.40]),
        ("kvco_0p85_mhz_per_v", kvco[0.85]),
        ("kvco_1p30_mhz_per_v", kvco[1.30]),
        ("local_secant_min", min(ratios)),
        ("local_secant_max", max(ratios)),
        ("vctrl_cap_pf", cap * 1e12),
        ("vctrl_res_ohm", res),
        ("startup_margin_min", startup_min),
        ("startup_margin_code", startup_code),
        ("startup_margin_vctrl_v", startup_vctrl),
        ("startup_margin_hot_coil", startup_hot),
        ("swing_min_mv", min(point[1] for point in tuned) * 1e3),
        ("drive_least_mv", max(least) * 1e3),
        ("drive_margin_db", min(margins)),
        ("power_mw", finite("power", power) * 1e3),
        ("load_cap_ff", load[0] * 1e15),
        ("load_res_kohm", load[1] / 1e3),
        ("load_check_ppm", load_error),
        ("step_repeat_ppm", shift),
        ("step_correction_ppm", correction),
    ]
    for name, value in results:
        finite(name, value)
    for name, value in results:
        print(f"{name} = {value:.6g}")
    print(f"vco: bench CPU {cpu:.0f} s", file=sys.stderr, flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
