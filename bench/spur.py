#!/usr/bin/env python3
"""Reference spur bench"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = loop.F_REF
F_VCO = 2 * loop.N_INT * F_REF
TRIM = loop.TRIM
HARMONICS = 5

# Feedback less reference edge at the detector inputs in lock: lock_err_ps of bench loop's settling
# run in the CI run of commit fbce949, led by the feedback edge at every corner in the settle log of
# a later signoff sim of bench loop with the same figures.
LOCK_OFFSET = {"tt": -4.254e-12, "ss": -13.27e-12, "ff": -4.569e-12}

# Run length in reference cycles
FIRST_REF = 5e-9
TRIAL_CYCLES = 4
SETTLE_CYCLES = 96
ANALYSE_CYCLES = 64
MAX_STEP = "0.5n"
RESAMPLE = 1e-12

# wire estimate on vctrl in pll_top
WIRE_CAP = 10e-15

# Checks
OFFSET_TOLERANCE = 0.5e-12
VCTRL_TOLERANCE = 0.05

# Edge shape into the feedback driver, about the TSPC cell's modulus output
FB_RAMP = 50e-12


def env(name):
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"spur.py: {name} is not set")
    return value


def read_params(corner):
    """Committed model parameters of one corner, name to list of numbers."""
    path = ROOT / "model" / "params" / f"{corner}.txt"
    if not path.exists():
        raise measure.MeasureError(f"{path.relative_to(ROOT)} is missing, so Kvco and the lock point are unknown")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "corner":
            continue
        try:
            count = int(fields[1])
            values = [float(field) for field in fields[2:]]
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{path.name} line {number} is not 'name count values'") from None
        if len(values) != count:
            raise measure.MeasureError(f"{path.name} line {number}: {len(values)} values, {count} declared")
        params[fields[0]] = values
    return params


def lock_point(params):
    """Band, vctrl and Kvco (Hz/V at the VCO) where the loop locks, from the committed fit."""
    for name in ("vco_vctrl", "vctrl_cap"):
        if name not in params:
            raise measure.MeasureError(f"the committed fit has no {name}")
    vctrl = np.array(params["vco_vctrl"])
    bands = sorted(int(name.split("_")[-1]) for name in params if name.startswith("vco_band_"))
    if not bands:
        raise measure.MeasureError("the committed fit has no tuning curves")

    # pick the band as the loop's fit set does, nearest the target at 0.85 V
    def at_middle(band):
        return measure.pchip(vctrl, params[f"vco_band_{band}"], [0.85])[0]

    band = min(bands, key=lambda code: abs(at_middle(code) - F_VCO))
    if f"vco_slope_{band}" not in params:
        raise measure.MeasureError(f"the committed fit has no vco_slope_{band}")
    vlock = measure.solve_curve(vctrl, params[f"vco_band_{band}"], F_VCO)
    kvco = measure.pchip(vctrl, params[f"vco_slope_{band}"], [vlock])[0]
    return band, vlock, kvco, params["vctrl_cap"][0]


def filter_network(params, vctrl_cap):
    """Total capacitance on vctrl (F) and the impedance of vctrl to ground at each harmonic (ohm)."""
    for name in ("rz", "c1", "c2"):
        if name not in params:
            raise measure.MeasureError(f"the committed fit has no {name}")
    rz, c1 = params["rz"][0], params["c1"][0]
    c2 = params["c2"][0] + vctrl_cap + WIRE_CAP
    omega = 2 * np.pi * F_REF * np.arange(1, HARMONICS + 1)
    impedance = 1 / (1j * omega * c2 + 1 / (rz + 1 / (1j * omega * c1)))
    return c1 + c2, np.abs(impedance)


def controls(vdd):
    levels = {f"trim{index}": bit for index, bit in enumerate(loop.bits(TRIM, 5))}
    levels.update({f"tap{index}": bit for index, bit in enumerate(loop.bits(2, 3))})
    levels.update(force=0, win=0, bias_en=1)
    return [f"v{name} {name} 0 {vdd * bit}" for name, bit in levels.items()]


def deck(header, netlist, vdd, vlock, vctrl_cap, fb_delay, cycles, name):
    period = 1.0 / F_REF
    stop = FIRST_REF + (cycles + 0.5) * period
    return "\n".join([
        f"* reference spur, {name}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* transistor blocks, as in the loop's settling run",
        f"vsupply vdd 0 {vdd}",
        "xbias bias_en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
        "xrefbuf ref_in refclk vdd 0 refbuf",
        "xpfd refclk fb win up upb dn dnb late vdd 0 pfd",
        "xcp up upb dn dnb vctrl trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp",
        "xlpf vctrl force vdd 0 lpf",
        "",
        "* varactors of the committed fit",
        f"cvaractor vctrl 0 {vctrl_cap:.4e}",
        "",
        "* unused bias outputs into their blocks' input resistance",
        *[f"r{block} ibias_{block} 0 10k" for block in ("vco", "div", "ck", "ck90", "fb", "dmy")],
        "",
        "* wire estimates as in pll_top",
        "cw_vctrl vctrl 0 10f",
        "cw_fb fb 0 8f",
        "cw_refclk refclk 0 8f",
        "",
        "* reference through 50 ohm",
        f"vref source 0 pulse(0 {vdd} {FIRST_REF:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref source ref_in 50",
        "",
        "* feedback edge through a copy of the MMD's output buffer, two kit inverters",
        f"vfb fb_drive 0 pulse(0 {vdd} {fb_delay:.6e} {FB_RAMP:.0e} {FB_RAMP:.0e} "
        f"{period / 2 - FB_RAMP:.6e} {period:.6e})",
        "xfbn1 fb_bar fb_drive 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "xfbp1 fb_bar fb_drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xfbn2 fb fb_bar 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16",
        "xfbp2 fb fb_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16",
        "",
        *controls(vdd),
        f".ic v(vctrl)={vlock:.5f}",
        "* The settling run's XSPICE devices set trtol to 1 there, and here it gives edge steps of a few",
        "* picoseconds, which the edge times and pulse widths need.",
        ".options method=trap trtol=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save v(refclk) v(fb) v(vctrl)",
        f"tran 10p {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {name}.txt v(refclk) v(fb) v(vctrl)",
        ".endc",
        ".end",
    ]) + "\n"


def run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    before = settle.cpu_seconds()
    try:
        with open(workdir / f"{name}.log", "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, stdout=handle,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise measure.MeasureError(f"ngspice could not run {name}: {error}") from None
    spent = settle.cpu_seconds() - before
    print(f"spur: {name} took {spent:.1f} CPU seconds", flush=True)
    log = (workdir / f"{name}.log").read_text(errors="replace")
    # the varactor model's cosh overflow is retried by ngspice and is not a failure
    bad = [line for line in log.splitlines()
           if any(mark in line for mark in loop.FAILURES) and "out of range for" not in line]
    if result.returncode != 0 or bad or any(mark in log for mark in loop.OP_FAILURES):
        raise measure.MeasureError(f"ngspice failed on {name} (exit {result.returncode}): {bad[:5]}")
    columns = measure.read_columns(workdir / f"{name}.txt", ["refclk", "fb", "vctrl"])
    return columns, spent


def edge_offsets(columns, vdd, cycles):
    """Reference edges at the detector and the feedback lag behind each of them."""
    ref = measure.crossings(columns["time"], columns["refclk"], vdd / 2)
    fb = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    if ref.size != cycles + 1:
        raise measure.MeasureError(f"{ref.size} reference edges, {cycles + 1} expected")
    _, errors = settle.cycle_errors(ref, fb, np.inf)
    if np.any(np.isnan(errors)):
        raise measure.MeasureError("a reference edge has no feedback edge within half a period")
    return ref, errors


def harmonics(time, value, start, stop):
    """Drift (V/s) and amplitudes (V) of harmonics 1 to HARMONICS of F_REF over [start, stop]."""
    grid = np.arange(start, stop, RESAMPLE)
    if grid.size < 1000:
        raise measure.MeasureError("the analysis window is too short")
    samples = np.interp(grid, time, value)
    slope, intercept = np.polyfit(grid - start, samples, 1)
    ripple = samples - (slope * (grid - start) + intercept)
    amplitudes = []
    for k in range(1, HARMONICS + 1):
        coefficient = 2 * np.mean(ripple * np.exp(-2j * np.pi * k * F_REF * (grid - start)))
        amplitudes.append(abs(coefficient))
    return slope, np.array(amplitudes), float(np.mean(samples))


def spur_dbc(kvco, amplitudes):
    """Sideband of each harmonic at the VCO output (dBc), narrowband FM."""
    k = np.arange(1, amplitudes.size + 1)
    beta = kvco * amplitudes / (k * F_REF)
    return 20 * np.log10(beta / 2)


def main():
    parser = argparse.ArgumentParser(description="reference spur from the control-voltage ripple in lock")
    parser.add_argument("--offset-ps", type=float, help="feedback less reference edge in place of the loop's figure")
    args = parser.parse_args()

    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    period = 1.0 / F_REF
    try:
        if args.offset_ps is not None:
            offset = args.offset_ps * 1e-12
        elif corner in LOCK_OFFSET:
            offset = LOCK_OFFSET[corner]
        else:
            raise measure.MeasureError(f"no lock offset from bench loop for corner {corner}")
        params = read_params(corner)
        band, vlock, kvco, vctrl_cap = lock_point(params)
        capacitance, impedance = filter_network(params, vctrl_cap)
        print(f"spur: corner {corner}, band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e6:.2f} MHz/V "
              f"from model/params/{corner}.txt, feedback {offset * 1e12:+.2f} ps from the reference", flush=True)
        header = loop.solver_header(workdir, header)

        # measure both paths' delays, then place the feedback edge at the lock offset
        guess = FIRST_REF + offset
        trial = deck(header, netlist, vdd, vlock, vctrl_cap, guess, TRIAL_CYCLES, "trial")
        columns, trial_cpu = run(workdir, "trial", trial)
        _, errors = edge_offsets(columns, vdd, TRIAL_CYCLES)
        fb_delay = guess + offset - float(np.mean(errors[1:]))
        print(f"spur: trial run put the feedback {np.mean(errors[1:]) * 1e12:+.2f} ps from the reference, "
              f"moving its source by {(fb_delay - guess) * 1e12:+.2f} ps", flush=True)

        cycles = SETTLE_CYCLES + ANALYSE_CYCLES
        print(f"spur: {SETTLE_CYCLES} cycles to settle, {ANALYSE_CYCLES} analysed", flush=True)
        columns, cpu = run(workdir, "spur", deck(header, netlist, vdd, vlock, vctrl_cap, fb_delay, cycles, "spur"))
        ref, errors = edge_offsets(columns, vdd, cycles)
        achieved = float(np.mean(errors[-ANALYSE_CYCLES:]))
        if abs(achieved - offset) > OFFSET_TOLERANCE:
            raise measure.MeasureError(f"the feedback edge lies {achieved * 1e12:+.2f} ps from the reference, "
                                       f"{offset * 1e12:+.2f} ps wanted")

        # analyse the last cycles, and the same count before them for the settling check
        time, vctrl = columns["time"], columns["vctrl"]
        windows = {}
        for name, first in (("last", cycles - ANALYSE_CYCLES), ("before", cycles - 2 * ANALYSE_CYCLES)):
            windows[name] = harmonics(time, vctrl, ref[first], ref[first] + ANALYSE_CYCLES * period)
        slope, amplitudes, mean = windows["last"]
        if abs(mean - vlock) > VCTRL_TOLERANCE:
            raise measure.MeasureError(f"vctrl averaged {mean:.4f} V, {abs(mean - vlock) * 1e3:.0f} mV from the "
                                       "lock point, so the ripple is not the one in lock")
        spurs = spur_dbc(kvco, amplitudes)
        earlier = spur_dbc(kvco, windows["before"][1])
        worst = int(np.argmax(spurs))
        for k in range(HARMONICS):
            print(f"spur: harmonic {k + 1}, ripple {amplitudes[k] * 1e6:.1f} uV, {spurs[k]:.1f} dBc "
                  f"({earlier[k]:.1f} dBc over the {ANALYSE_CYCLES} cycles before)", flush=True)
        # The fixed edges leave a net charge each cycle, which the loop would cancel by moving its
        # edge. As a pulse train it would alone give this ripple and spur.
        net_charge = slope * capacitance * period
        net_ripple = 2 * abs(net_charge) / period * impedance
        net_spurs = spur_dbc(kvco, np.maximum(net_ripple, 1e-12))
        print(f"spur: net charge {net_charge * 1e15:+.2f} fC a cycle; alone it would give "
              + ", ".join(f"{ripple * 1e6:.1f} uV" for ripple in net_ripple) + " at harmonics 1 to "
              f"{HARMONICS}, {net_spurs[worst]:.1f} dBc at harmonic {worst + 1}", flush=True)
        values = {
            "ref_spur_dbc": spurs[worst],
            "spur_harmonic": worst + 1,
            "ripple_uv": amplitudes[worst] * 1e6,
            "kvco_mhz_per_v": kvco / 1e6,
            "drift_mv_per_us": slope * 1e-3,
            "net_charge_fc": net_charge * 1e15,
            "net_charge_spur_dbc": net_spurs[worst],
            "spur_change_db": spurs[worst] - earlier[worst],
            "offset_ps": achieved * 1e12,
            "vctrl_v": mean,
            "band": band,
            "cpu_min": (trial_cpu + cpu) / 60,
        }
        for name, value in values.items():
            measure.finite(name, value)
    except measure.MeasureError as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    print("spur: the figure is an estimate from the control-voltage ripple, not a phase-noise analysis, "
          "and is given at the VCO output (2.4 GHz), so at CK (1.2 GHz) the spur is 6 dB lower", flush=True)
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
