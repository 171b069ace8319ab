"""VCO tank load"""
import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, crossings, fundamental_admittance

# Drive of the load runs, a side. The tuning decks carry the load at the middle amplitude, and
# each point is then moved to the load at its own swing.
LOAD_FREQUENCY = 2.4e9
LOAD_AMPLITUDES = (0.2, 0.4, 0.6)
LOAD_AMPLITUDE = 0.4
LOAD_SETTLE_CYCLES = 8
LOAD_CYCLES = 24
LOAD_STEPS = 50

# Extra capacitance a side for the tank's sensitivity run
LOAD_PROBE = 5e-15

# pll_top's estimate for the tank wires
WIRE = "8f"


def holds_divq(netlist):
    return re.search(r"^\s*\.subckt\s+divq\s", Path(netlist).read_text(errors="replace"),
                     re.IGNORECASE | re.MULTILINE) is not None


def divider_lines(suffix="", supply="vdd", clock=("outp", "outn"), fbclk_load=True):
    """The drawn divq with the fbclk buffer on I and the dummy on Q, as pll_top places them.

    Without fbclk_load, the deck itself loads fbclk (with the MMD, say).
    """
    s = suffix
    plus, minus = (f"{node}{s}" for node in clock)
    return [
        f"xdivq{s} {plus} {minus} ck{s} ck90{s} ip{s} in{s} qp{s} qn{s} ibias{s}_div ibias{s}_ck ibias{s}_ck90"
        f" {supply} 0 divq",
        f"xbuffb{s} ip{s} in{s} fbclk{s} ibias{s}_fb {supply} 0 cml2cmos",
        f"xbufdmy{s} qp{s} qn{s} dmy{s} ibias{s}_dmy {supply} 0 cml2cmos",
        f"cck{s} ck{s} 0 100f",
        f"cck90{s} ck90{s} 0 100f",
        *[f"cw_{node}{s} {node}{s} 0 3f" for node in ("ip", "in", "qp", "qn")],
    ] + ([
        "* the MMD and counter clock inputs and their wire",
        f"cfbclk{s} fbclk{s} 0 45f",
    ] if fbclk_load else [])


def load_name(amplitude):
    return f"tank_load_{round(amplitude * 1000):03d}mv"


def deck(includes, vdd, amplitude=LOAD_AMPLITUDE):
    """Drawn divq and its buffers, driven on both clock inputs as the tank drives them."""
    step = 1.0 / (LOAD_FREQUENCY * LOAD_STEPS)
    return "\n".join([
        "* VCO tank load", *includes, "",
        f"vsupply vdd 0 {vdd}",
        "xbias vdd ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
        "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
        "rload_vco ibias_vco 0 10k",
        "rload_cp ibias_cp 0 10k",
        "",
        "* tank swing about the coil's centre tap",
        f"vclkp clkp 0 sin({vdd} {amplitude} {LOAD_FREQUENCY:.6e})",
        f"vclkn clkn 0 sin({vdd} {-amplitude} {LOAD_FREQUENCY:.6e})",
        *divider_lines(clock=("clkp", "clkn")),
        "",
        "* Kick the divider once, because a noiseless symmetric ring stays metastable",
        "ikick ip 0 pulse(0 10u 0 20p 20p 100p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {step:.4e} {LOAD_CYCLES / LOAD_FREQUENCY:.4e} 0 {step:.4e}",
        f"wrdata {load_name(amplitude)}.txt i(vclkp) i(vclkn)",
        ".endc",
        ".end",
        "",
    ])


def admittance(path, amplitude=LOAD_AMPLITUDE):
    """Shunt capacitance and resistance of one clock input, the mean of the two, from a load run."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 100:
        raise MeasureError(f"{path}: expected three columns of data, found shape {data.shape}")
    time = data[:, 0]
    late = time >= LOAD_SETTLE_CYCLES / LOAD_FREQUENCY
    # ngspice gives a source's current flowing into its positive node, out of the load
    sides = [fundamental_admittance(time[late], -data[late, column], sign * amplitude, LOAD_FREQUENCY)
             for column, sign in ((1, 1), (2, -1))]
    for side in sides:
        if not (side.real > 0 and side.imag > 0):
            raise MeasureError(f"the divider input {side.real:.3e} + j{side.imag:.3e} S is not a lossy capacitance")
    mean = sum(sides) / 2
    return mean.imag / (2 * math.pi * LOAD_FREQUENCY), 1.0 / mean.real


def load_table(paths):
    """Capacitance and resistance at each load run's amplitude, from {amplitude: path}, rising."""
    amplitudes = sorted(paths)
    if LOAD_AMPLITUDE not in amplitudes or len(amplitudes) < 2:
        raise MeasureError(f"the load runs must include {LOAD_AMPLITUDE} V and one more amplitude")
    values = [admittance(paths[amplitude], amplitude) for amplitude in amplitudes]
    return {"amplitudes": amplitudes, "caps": [value[0] for value in values],
            "resistances": [value[1] for value in values], "base": values[amplitudes.index(LOAD_AMPLITUDE)]}


def swing_a_side(time_s, vd, settle_cycles, window_cycles):
    """Amplitude of each tank node from the differential peak to peak over the counted window."""
    edges = crossings(time_s, vd)
    if edges.size < settle_cycles + window_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings for the swing window")
    inside = (time_s >= edges[settle_cycles]) & (time_s <= edges[settle_cycles + window_cycles])
    return float(np.max(vd[inside]) - np.min(vd[inside])) / 4


def cap_at(amplitudes, caps, swing):
    """Load capacitance at a tank swing, straight between the load runs and beyond the outer two."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    caps = np.asarray(caps, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != caps.shape or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("the load table needs two rising amplitudes or more, one capacitance each")
    if not (math.isfinite(swing) and 0.5 * amplitudes[0] <= swing <= 1.5 * amplitudes[-1]):
        raise MeasureError(f"a swing of {swing:.3f} V is too far outside the load runs' "
                           f"{amplitudes[0]:.2f} to {amplitudes[-1]:.2f} V")
    index = int(np.clip(np.searchsorted(amplitudes, swing) - 1, 0, amplitudes.size - 2))
    low, high = amplitudes[index], amplitudes[index + 1]
    return float(caps[index] + (caps[index + 1] - caps[index]) * (swing - low) / (high - low))


def sensitivity(freq, freq_probe, probe=LOAD_PROBE):
    """Relative frequency change per farad of load a side, from a point and its run with probe added."""
    if not (freq > 0 and freq_probe > 0 and probe > 0):
        raise MeasureError("the sensitivity needs two positive readings and a positive probe")
    value = (freq_probe / freq - 1) / probe
    if not value < 0:
        raise MeasureError(f"added load capacitance moved the tank by {value * probe * 1e6:+.0f} ppm, not down")
    return value


def swing_corrected(freq, swing, amplitudes, caps, base_cap, sensitivity_check, freq_check):
    """Frequency read on the base load, moved to the load at the point's own swing.

    The sensitivity goes as the frequency squared, because the tank's capacitance goes as its inverse.
    """
    if not (freq > 0 and freq_check > 0):
        raise MeasureError("a frequency to correct is not positive")
    shift = sensitivity_check * (freq / freq_check) ** 2 * (cap_at(amplitudes, caps, swing) - base_cap)
    if abs(shift) > 0.01:
        raise MeasureError(f"the swing moves the load by {shift * 100:.2f}% of frequency, too far to correct")
    return freq * (1 + shift)


def load_lines(cap, res, suffix="", supply="vdd"):
    """Shunt capacitance and resistance on each tank node in place of the drawn divq and its buffers."""
    if not (cap > 0 and res > 0):
        raise MeasureError(f"the tank load {cap} F, {res} ohm is not positive")
    s = suffix
    return [
        "* the drawn divq and its buffers as their measured admittance",
        f"cload_p{s} outp{s} 0 {cap:.5e}",
        f"cload_n{s} outn{s} 0 {cap:.5e}",
        f"rload_p{s} outp{s} {supply} {res:.5e}",
        f"rload_n{s} outn{s} {supply} {res:.5e}",
        "* wire estimate, 80 um of met3 from the tank to the divider",
        f"cw_outp{s} outp{s} 0 {WIRE}",
        f"cw_outn{s} outn{s} 0 {WIRE}",
    ]
