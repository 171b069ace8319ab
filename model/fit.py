#!/usr/bin/env python3
"""Loop model fit from the block bench summary"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

BANDS = 16
TRIMS = 32
MODEL_POINTS = 16
# The model's reader takes up to 32 values a line, enough for a whole 5-a-decade sweep to 1 GHz
SWEEP_POINTS = 32
VCTRL_REFERENCE = 0.85
# The modulator moves the feedback edge by up to one fbclk period (833 ps) either way
MODULATOR_REACH_S = 0.833e-9


class FitError(Exception):
    pass


def number_list(value, name, length=None, minimum=2, limit=MODEL_POINTS):
    if not isinstance(value, list) or len(value) < minimum:
        raise FitError(f"{name} must be a list of at least {minimum} numbers")
    try:
        array = np.array([float(item) for item in value])
    except (TypeError, ValueError):
        raise FitError(f"{name} holds something that is not a number") from None
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name} holds a value that is not finite")
    if length is not None and len(array) != length:
        raise FitError(f"{name} has {len(array)} values where {length} are needed")
    if length is None and len(array) > limit:
        raise FitError(f"{name} has more than the model's {limit} points")
    return array


def number(section, key, name, positive=True):
    if key not in section:
        raise FitError(f"{name} is missing")
    try:
        value = float(section[key])
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0.0):
        raise FitError(f"{name} must be a positive number")
    return value


def rising(array, name):
    if np.any(np.diff(array) <= 0.0):
        raise FitError(f"{name} must rise strictly")


def monotone_slopes(x, y):
    """Fritsch-Carlson slopes for a monotone piecewise-cubic interpolation"""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    h = np.diff(x)
    secant = np.diff(y) / h
    slope = np.zeros_like(y)

    # Interior points by the weighted harmonic mean
    for k in range(1, len(x) - 1):
        if secant[k - 1] * secant[k] <= 0.0:
            slope[k] = 0.0
        else:
            w1 = 2.0 * h[k] + h[k - 1]
            w2 = h[k] + 2.0 * h[k - 1]
            slope[k] = (w1 + w2) / (w1 / secant[k - 1] + w2 / secant[k])

    # End points by the three-point formula, kept monotone
    for end, near in ((0, 0), (len(x) - 1, len(h) - 1)):
        if len(x) == 2:
            slope[end] = secant[0]
            continue
        far = near + 1 if end == 0 else near - 1
        h0, h1 = h[near], h[far]
        estimate = ((2.0 * h0 + h1) * secant[near] - h0 * secant[far]) / (h0 + h1)
        if estimate * secant[near] <= 0.0:
            estimate = 0.0
        elif secant[near] * secant[far] <= 0.0 and abs(estimate) > abs(3.0 * secant[near]):
            estimate = 3.0 * secant[near]
        slope[end] = estimate
    return slope


def hermite(x, y, slope, point):
    """Evaluate the piecewise cubic, straight beyond the end points"""
    x = np.asarray(x, dtype=float)
    if point <= x[0]:
        return y[0] + slope[0] * (point - x[0]), slope[0]
    if point >= x[-1]:
        return y[-1] + slope[-1] * (point - x[-1]), slope[-1]
    k = int(np.searchsorted(x, point) - 1)
    h = x[k + 1] - x[k]
    t = (point - x[k]) / h
    h00 = 2 * t**3 - 3 * t**2 + 1
    h10 = t**3 - 2 * t**2 + t
    h01 = -2 * t**3 + 3 * t**2
    h11 = t**3 - t**2
    value = h00 * y[k] + h10 * h * slope[k] + h01 * y[k + 1] + h11 * h * slope[k + 1]
    d00 = (6 * t**2 - 6 * t) / h
    d10 = 3 * t**2 - 4 * t + 1
    d01 = (-6 * t**2 + 6 * t) / h
    d11 = 3 * t**2 - 2 * t
    derivative = d00 * y[k] + d10 * slope[k] + d01 * y[k + 1] + d11 * slope[k + 1]
    return value, derivative


def fit_vco(vco):
    lines = []
    vctrl = number_list(vco.get("vctrl_v"), "vco.vctrl_v", minimum=3)
    rising(vctrl, "vco.vctrl_v")
    if np.max(np.diff(vctrl)) > 0.15 + 1e-9:
        raise FitError("vco.vctrl_v must have its points 0.15 V apart or closer")
    rows = vco.get("f_vco_hz")
    if not isinstance(rows, list) or not rows:
        raise FitError("vco.f_vco_hz must be a list of rows, one a band")
    bands = vco.get("bands", list(range(len(rows))))
    if not isinstance(bands, list) or len(bands) != len(rows):
        raise FitError("vco.bands must name one band for each row of vco.f_vco_hz")
    if any(not isinstance(b, int) or b < 0 or b >= BANDS for b in bands) or len(set(bands)) != len(bands):
        raise FitError("vco.bands must hold distinct codes from 0 to 15")

    lines.append(("vco_vctrl", vctrl))
    for band, row in sorted(zip(bands, rows)):
        frequency = number_list(row, f"vco.f_vco_hz band {band}", length=len(vctrl))
        rising(frequency, f"vco.f_vco_hz band {band}")
        lines.append((f"vco_band_{band}", frequency))
        lines.append((f"vco_slope_{band}", monotone_slopes(vctrl, frequency)))

    lines.append(("vctrl_cap", [number(vco, "vctrl_cap_f", "vco.vctrl_cap_f")]))
    lines.append(("vctrl_res", [number(vco, "vctrl_res_ohm", "vco.vctrl_res_ohm")]))
    if "power_w" in vco:
        lines.append(("vco_power", [number(vco, "power_w", "vco.power_w")]))
    return lines


def fit_cp(cp):
    lines = []
    trim = number_list(cp.get("trim"), "cp.trim")
    rising(trim, "cp.trim")
    up = number_list(cp.get("icp_up_a"), "cp.icp_up_a", length=len(trim))
    down = number_list(cp.get("icp_dn_a"), "cp.icp_dn_a", length=len(trim))
    if np.any(up <= 0) or np.any(down <= 0):
        raise FitError("cp pump currents must be positive")

    # Unit current from a straight line through the trim points
    codes = np.arange(TRIMS, dtype=float)
    mean = 0.5 * (up + down)
    unit, _ = np.polyfit(16.0 + trim, mean, 1)
    lines.append(("cp_unit", [unit]))
    lines.append(("cp_icp_up", np.interp(codes, trim, up, left=np.nan, right=np.nan)))
    lines.append(("cp_icp_dn", np.interp(codes, trim, down, left=np.nan, right=np.nan)))
    for name, values in lines[-2:]:
        if np.any(np.isnan(values)):
            raise FitError("cp.trim must span codes 0 to 31")

    # Current against vctrl, relative to its value at 0.85 V
    vctrl = number_list(cp.get("vctrl_v"), "cp.vctrl_v")
    rising(vctrl, "cp.vctrl_v")
    up_v = number_list(cp.get("up_a"), "cp.up_a", length=len(vctrl))
    down_v = number_list(cp.get("dn_a"), "cp.dn_a", length=len(vctrl))
    if not vctrl[0] <= VCTRL_REFERENCE <= vctrl[-1]:
        raise FitError("cp.vctrl_v must include 0.85 V")
    if np.any(up_v <= 0) or np.any(down_v <= 0):
        raise FitError("cp currents against vctrl must be positive")
    lines.append(("cp_vctrl", vctrl))
    lines.append(("cp_up_shape", up_v / np.interp(VCTRL_REFERENCE, vctrl, up_v)))
    lines.append(("cp_dn_shape", down_v / np.interp(VCTRL_REFERENCE, vctrl, down_v)))
    lines.append(("cp_leak", [number(cp, "leak_a", "cp.leak_a", positive=False)]))
    return lines


def fit_pfd(pfd, cp):
    phase = number_list(pfd.get("phase_s"), "pfd.phase_s", minimum=3)
    rising(phase, "pfd.phase_s")
    charge = number_list(pfd.get("charge_c"), "pfd.charge_c", length=len(phase))
    if not phase[0] < 0.0 < phase[-1]:
        raise FitError("pfd.phase_s must straddle zero")
    if phase[0] > -MODULATOR_REACH_S or phase[-1] < MODULATOR_REACH_S:
        raise FitError(f"pfd.phase_s must reach {MODULATOR_REACH_S * 1e9:.3f} ns either way, the modulator's range")
    if np.any(np.diff(charge) <= 0.0):
        raise FitError("pfd.charge_c must rise with phase (reference early is positive)")

    # Keep only what an ideal detector with the trim-16 pump would not give
    if cp is None:
        raise FitError("pfd needs the cp section for its pump current")
    trim = np.array(cp["trim"], dtype=float)
    current = 0.5 * (np.interp(16, trim, cp["icp_up_a"]) + np.interp(16, trim, cp["icp_dn_a"]))
    excess = charge - current * phase
    lines = [("pfd_phase", phase), ("pfd_excess", excess), ("pfd_current", [current])]
    lines.append(("pfd_reset", [float(pfd.get("reset_s", 2.05e-10))]))
    window = number_list(pfd.get("window_s", [5e-10, 1.25e-9]), "pfd.window_s", length=2)
    lines.append(("pfd_window", window))
    return lines


def fit_filter(filt):
    lines = [
        ("rz", [number(filt, "rz_ohm", "filter.rz_ohm")]),
        ("c1", [number(filt, "c1_f", "filter.c1_f")]),
        ("c2", [number(filt, "c2_f", "filter.c2_f")]),
    ]
    if "leak_s" in filt:
        lines.append(("filter_leak", [number(filt, "leak_s", "filter.leak_s", positive=False)]))
    return lines


def fit_force(force):
    return [("force_tau", [number(force, "tau_s", "force.tau_s")])]


def fit_delay(delay):
    return [(f"delay_{key[:-2]}", [number(delay, key, f"delay.{key}")])
            for key in ("refbuf_s", "div2_s", "ckbuf_s", "mmd_s")]


def fit_noise(noise):
    lines = [
        ("noise_f_osc", [number(noise, "f_osc_hz", "noise.f_osc_hz")]),
        ("noise_isf", [number(noise, "isf_rms", "noise.isf_rms")]),
        ("noise_qmax", [number(noise, "qmax_c", "noise.qmax_c")]),
        ("noise_cp_on", [number(noise, "cp_on_s", "noise.cp_on_s")]),
        ("noise_rz", [number(noise, "rz_ohm", "noise.rz_ohm")]),
        ("noise_temp", [number(noise, "temp_k", "noise.temp_k")]),
        ("noise_var_kvco", [number(noise, "var_kvco_hz_per_v", "noise.var_kvco_hz_per_v", positive=False)]),
    ]
    for key, unit, name in (("tank_in2", "a2_per_hz", "tank"), ("cp_in2", "a2_per_hz", "cp"),
                            ("var_vn2", "v2_per_hz", "var")):
        spectrum = noise.get(key)
        if not isinstance(spectrum, dict):
            raise FitError(f"noise.{key} is missing")
        frequency = number_list(spectrum.get("f_hz"), f"noise.{key}.f_hz", limit=SWEEP_POINTS)
        rising(frequency, f"noise.{key}.f_hz")
        density = number_list(spectrum.get(unit), f"noise.{key}.{unit}", length=len(frequency))
        if np.any(frequency <= 0) or np.any(density <= 0):
            raise FitError(f"noise.{key} must be positive")
        lines.append((f"noise_{name}_f", frequency))
        if name != "cp":
            lines.append((f"noise_{name}_{unit[:2]}", density))

    # pump noise at the ends and the middle of the trim, on the trim-16 sweep's frequencies
    trims = noise.get("cp_in2_trims")
    if not isinstance(trims, dict):
        raise FitError("noise.cp_in2_trims is missing")
    codes = number_list(trims.get("trim"), "noise.cp_in2_trims.trim", minimum=2)
    rising(codes, "noise.cp_in2_trims.trim")
    if codes[0] != 0 or codes[-1] != 31:
        raise FitError("noise.cp_in2_trims must span trims 0 to 31")
    sweeps = trims.get("a2_per_hz")
    if not isinstance(sweeps, list) or len(sweeps) != len(codes):
        raise FitError("noise.cp_in2_trims.a2_per_hz needs one sweep a trim")
    lines.append(("noise_cp_trims", codes))
    for code, sweep in zip(codes, sweeps):
        density = number_list(sweep, f"noise.cp_in2_trims.a2_per_hz[{code:g}]",
                              length=len(noise["cp_in2"]["f_hz"]), limit=SWEEP_POINTS)
        if np.any(density <= 0):
            raise FitError("noise.cp_in2_trims must be positive")
        lines.append((f"noise_cp_a2_trim{code:g}", density))
    return lines


def fit_bias(bias):
    taps = number_list(bias.get("vtap_v"), "bias.vtap_v", length=5)
    rising(taps, "bias.vtap_v")
    return [("vtap", taps)]


def fit(blocks):
    """Turn a parsed blocks.json into (name, values) pairs"""
    if not isinstance(blocks, dict):
        raise FitError("blocks.json must hold an object")
    if not isinstance(blocks.get("corner"), str) or not blocks["corner"]:
        raise FitError("corner is missing")

    lines = [("temp", [float(blocks.get("temp", 27.0))]), ("vdd", [float(blocks.get("vdd", 1.8))])]
    sections = {
        "vco": lambda s: fit_vco(s),
        "cp": lambda s: fit_cp(s),
        "pfd": lambda s: fit_pfd(s, blocks.get("cp")),
        "filter": fit_filter,
        "force": fit_force,
        "delay": fit_delay,
        "noise": fit_noise,
        "bias": fit_bias,
    }
    for name, function in sections.items():
        if name in blocks:
            if not isinstance(blocks[name], dict):
                raise FitError(f"{name} must be an object")
            lines.extend(function(blocks[name]))
    return blocks["corner"], lines


def load_blocks(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise FitError(f"{path} is not valid JSON: {error}") from None


def render(corner, lines, command):
    text = [f"# generated by {command}, do not edit", f"corner 1 {corner}"]
    for name, values in lines:
        values = list(values)
        text.append(f"{name} {len(values)} " + " ".join(f"{float(v):.10g}" for v in values))
    return "\n".join(text) + "\n"


def read_params(path):
    """Read a parameter file back into a dict of float arrays"""
    params = {}
    try:
        handle = open(path)
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for line_number, line in enumerate(handle, 1):
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split()
            try:
                count = int(fields[1])
            except (IndexError, ValueError):
                raise FitError(f"{path}:{line_number}: no value count") from None
            if len(fields) != count + 2:
                raise FitError(f"{path}:{line_number}: {fields[0]} should have {count} values")
            if fields[0] == "corner":
                params["corner"] = fields[2]
                continue
            try:
                params[fields[0]] = np.array([float(v) for v in fields[2:]])
            except ValueError:
                raise FitError(f"{path}:{line_number}: {fields[0]} holds a value that is not a number") from None
    if "corner" not in params:
        raise FitError(f"{path} names no corner")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the loop model to a block bench summary")
    parser.add_argument("blocks", help="blocks.json written by the block bench")
    parser.add_argument("out", help="parameter file to write")
    args = parser.parse_args(argv)
    command = "python3 model/fit.py " + " ".join([args.blocks, args.out])
    try:
        print(f"fit: reading {args.blocks}", flush=True)
        corner, lines = fit(load_blocks(args.blocks))
        bands = sorted(int(name.split("_")[-1]) for name, _ in lines if name.startswith("vco_band_"))
        print(f"fit: corner {corner}, bands {bands if bands else 'none'}", flush=True)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(render(corner, lines, command))
    except FitError as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 1
    print(f"fit: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
