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

# Run length in reference cycles
FIRST_REF = 5e-9
SETTLE_CYCLES = 96
ANALYSE_CYCLES = 64
MAX_STEP = "0.5n"
RESAMPLE = 1e-12

# wire estimate on vctrl in pll_top
WIRE_CAP = 10e-15

# Search for the lock offset with vctrl held at the lock point: cycles to settle, then groups of
# cycles at the offset and a step either side of it, the first cycles of each group left out
SEARCH_SETTLE = 24
SEARCH_GROUP = 8
SEARCH_SKIP = 2
SEARCH_STEP = 100e-12
SEARCH_ROUNDS = 3

# Closed run settled: the mean phase error of the analysed cycles within 1% of a period of the
# cycles before (a loop that slips or rings moves further), and the spur within this of theirs
LOCK_TOLERANCE = 100e-12
SPUR_SETTLE_DB = 0.5

# Edge shape into the feedback driver, about the TSPC cell's modulus output
FB_RAMP = 50e-12

# copy of the MMD's output buffer, shared with the settling run
FB_BUFFER = settle.FB_BUFFER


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


def fb_source(vdd, delays):
    """Feedback drive with one rising edge a cycle, starting at each of delays (s)."""
    period = 1.0 / F_REF
    points = [(0.0, 0.0)]
    # one edge more than the cycles, for the reference edge at the end of the run
    for cycle, delay in enumerate(list(delays) + [delays[-1]]):
        rise = delay + cycle * period
        points += [(rise, 0.0), (rise + FB_RAMP, vdd), (rise + period / 2, vdd), (rise + period / 2 + FB_RAMP, 0.0)]
    text = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"vfb fb_drive 0 pwl({text})"


def held_deck(header, netlist, vdd, vlock, vctrl_cap, delays, name):
    """Search deck: vctrl held at the lock point, the pump's net current read in the source."""
    period = 1.0 / F_REF
    stop = FIRST_REF + (len(delays) + 0.5) * period
    initial = ["* vctrl held at the lock point", f"vhold vctrl 0 {vlock:.5f}"]
    signals = "v(refclk) v(fb) i(vhold)"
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
        fb_source(vdd, delays),
        *FB_BUFFER,
        "",
        *controls(vdd),
        *initial,
        "* The settling run's XSPICE devices set trtol to 1 there, and here it gives edge steps of a few",
        "* picoseconds, which the edge times and pulse widths need.",
        ".options method=trap trtol=1",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {signals}",
        f"tran 10p {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {name}.txt {signals}",
        ".endc",
        ".end",
    ]) + "\n"


def closed_deck(header, netlist, vdd, params, band, vctrl_cap, offset, skew, modulator, cycles, name):
    """The loop's settling deck at N = 12, started at the offset, its feedback through the MMD's buffer."""
    tuning = (np.array(params["vco_vctrl"]), np.array(params[f"vco_band_{band}"]))
    for key in ("div2", "ckbuf", "mmd"):
        if f"delay_{key}" not in params:
            raise measure.MeasureError(f"the committed fit has no delay_{key}")
    delay = sum(params[f"delay_{key}"][0] for key in ("div2", "ckbuf", "mmd"))
    # the deck places the first edge into the driver REFBUF_GUESS less the initial error after the
    # reference source, at the middle of its ramp; skew is the detector's lag behind the sources
    initial = settle.REFBUF_GUESS - settle.RAMP / 2 - skew - offset
    text = settle.deck(header, netlist, vdd, tuning, vctrl_cap, delay, "\n".join(controls(vdd)), modulator,
                       initial_error=initial)
    if text.count("adrive [fb_late] [fb_drive] drive\n") != 1 or text.count("set wr_singlescale\n") != 1:
        raise measure.MeasureError("the settling deck no longer has the lines that the spur run replaces")
    stop = FIRST_REF + (cycles + 0.5) / F_REF
    return text.replace("set wr_singlescale\n", "\n".join([
        "set wr_singlescale",
        "save v(refclk) v(fb) v(vctrl)",
        f"tran 10p {stop:.6e} 0 {MAX_STEP}",
        f"wrdata {name}.txt v(refclk) v(fb) v(vctrl)",
    ]) + "\n")


def run(workdir, name, text, names=("refclk", "fb", "vctrl")):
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
    columns = measure.read_columns(workdir / f"{name}.txt", list(names))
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


def cycle_charge(time, current, centre):
    """Charge (C) that the current carries over one reference period centred on an edge."""
    period = 1.0 / F_REF
    first, last = centre - period / 2, centre + period / 2
    inside = (time > first) & (time < last)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("a search cycle holds too few time points")
    points = np.concatenate(([first], time[inside], [last]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def search_round(workdir, header, netlist, vdd, vlock, vctrl_cap, base, skew, number):
    """Net charge a cycle at the base offset and a step either side, with vctrl held at the lock point."""
    wanted = [base - SEARCH_STEP, base, base + SEARCH_STEP]
    delays = [FIRST_REF + base + skew] * SEARCH_SETTLE
    for offset in wanted:
        delays += [FIRST_REF + offset + skew] * SEARCH_GROUP
    name = f"search{number}"
    text = held_deck(header, netlist, vdd, vlock, vctrl_cap, delays, name)
    columns, cpu = run(workdir, name, text, ("refclk", "fb", "current"))
    ref, errors = edge_offsets(columns, vdd, len(delays))
    points = []
    for group, offset in enumerate(wanted):
        cycles = range(SEARCH_SETTLE + group * SEARCH_GROUP + SEARCH_SKIP, SEARCH_SETTLE + (group + 1) * SEARCH_GROUP)
        charge = np.mean([cycle_charge(columns["time"], columns["current"], ref[cycle]) for cycle in cycles])
        achieved = float(np.mean(errors[list(cycles)]))
        points.append((achieved, float(charge), offset + skew - achieved))
    return points, cpu


def find_lock_offset(workdir, header, netlist, vdd, vlock, vctrl_cap):
    """Feedback less reference edge at which the pump's net charge a cycle is zero, as a loop locks."""
    base, skew, cpu = 0.0, 0.0, 0.0
    for number in range(1, SEARCH_ROUNDS + 1):
        points, spent = search_round(workdir, header, netlist, vdd, vlock, vctrl_cap, base, skew, number)
        cpu += spent
        for achieved, charge, _ in points:
            print(f"spur: search {number}, feedback {achieved * 1e12:+.2f} ps, net charge {charge * 1e15:+.3f} fC "
                  "a cycle", flush=True)
        skew = float(np.mean([point[2] for point in points]))
        (o_low, q_low, _), (o_mid, q_mid, _), (o_high, q_high, _) = points
        low_slope, high_slope = (q_mid - q_low) / (o_mid - o_low), (q_high - q_mid) / (o_high - o_mid)
        slope = low_slope if q_mid > 0 else high_slope
        if slope <= 0:
            raise measure.MeasureError(f"the net charge falls as the feedback edge lags ({slope * 1e6:.1f} uA), "
                                       "so no lock offset exists")
        zero = o_mid - q_mid / slope
        print(f"spur: search {number}, charge slope {low_slope * 1e6:.1f} and {high_slope * 1e6:.1f} uA, "
              f"zero net charge at {zero * 1e12:+.2f} ps", flush=True)
        if abs(zero - o_mid) <= SEARCH_STEP:
            return zero, skew, number, slope, cpu
        base = zero
    raise measure.MeasureError(f"no offset of zero net charge within {SEARCH_STEP * 1e12:.0f} ps of the "
                               f"search point after {SEARCH_ROUNDS} rounds")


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
    argparse.ArgumentParser(description="reference spur from the control-voltage ripple in lock").parse_args()

    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    period = 1.0 / F_REF
    try:
        params = read_params(corner)
        band, vlock, kvco, vctrl_cap = lock_point(params)
        capacitance, impedance = filter_network(params, vctrl_cap)
        print(f"spur: corner {corner}, band {band}, vctrl {vlock:.4f} V, Kvco {kvco / 1e6:.2f} MHz/V "
              f"from model/params/{corner}.txt", flush=True)
        header = loop.solver_header(workdir, header)

        # find the offset of zero net charge with vctrl held at the lock point
        offset, skew, rounds, charge_slope, search_cpu = find_lock_offset(workdir, header, netlist, vdd, vlock, vctrl_cap)

        # close the loop around the fitted oscillator, started at that offset
        cycles = SETTLE_CYCLES + ANALYSE_CYCLES
        print(f"spur: closed loop from {offset * 1e12:+.2f} ps, {SETTLE_CYCLES} cycles to settle, "
              f"{ANALYSE_CYCLES} analysed", flush=True)
        modulator, _ = settle.build_modulator(workdir, 4)
        text = closed_deck(header, netlist, vdd, params, band, vctrl_cap, offset, skew, modulator, cycles,
                           "spur")
        columns, cpu = run(workdir, "spur", text)
        ref, errors = edge_offsets(columns, vdd, cycles)
        achieved = float(np.mean(errors[-ANALYSE_CYCLES:]))
        moved = achieved - float(np.mean(errors[-2 * ANALYSE_CYCLES:-ANALYSE_CYCLES]))
        print(f"spur: closed loop locked at {achieved * 1e12:+.2f} ps, {moved * 1e12:+.2f} ps from the "
              f"{ANALYSE_CYCLES} cycles before", flush=True)
        if abs(moved) > LOCK_TOLERANCE:
            raise measure.MeasureError(f"the phase error moved {moved * 1e12:+.2f} ps between the last two "
                                       f"windows of {ANALYSE_CYCLES} cycles, so the loop has not settled")

        # analyse the last cycles, and the same count before them for the settling check
        time, vctrl = columns["time"], columns["vctrl"]
        windows = {}
        for window, first in (("last", cycles - ANALYSE_CYCLES), ("before", cycles - 2 * ANALYSE_CYCLES)):
            windows[window] = harmonics(time, vctrl, ref[first], ref[first] + ANALYSE_CYCLES * period)
        slope, amplitudes, mean = windows["last"]
        net_charge = slope * capacitance * period
        spurs = spur_dbc(kvco, amplitudes)
        earlier = spur_dbc(kvco, windows["before"][1])
        worst = int(np.argmax(spurs))
        if abs(spurs[worst] - earlier[worst]) > SPUR_SETTLE_DB:
            raise measure.MeasureError(f"the spur moved {spurs[worst] - earlier[worst]:+.2f} dB between the last two "
                                       f"windows of {ANALYSE_CYCLES} cycles, so the ripple has not settled")
        for k in range(HARMONICS):
            print(f"spur: harmonic {k + 1}, ripple {amplitudes[k] * 1e6:.1f} uV, {spurs[k]:.1f} dBc "
                  f"({earlier[k]:.1f} dBc over the {ANALYSE_CYCLES} cycles before)", flush=True)
        # The drift that is left shows a net charge each cycle, which as a pulse train would alone give
        # this ripple and spur.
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
            "search_rounds": rounds,
            "charge_slope_ua": charge_slope * 1e6,
            "lock_move_ps": moved * 1e12,
            "vctrl_v": mean,
            "band": band,
            "cpu_min": (search_cpu + cpu) / 60,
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
