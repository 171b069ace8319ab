#!/usr/bin/env python3
"""Loop and noise budget"""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
F_REF = 100.0e6
T_REF = 1.0 / F_REF
COUNT_WINDOW_S = 1024 * T_REF
SEARCH_WINDOW_S = 128 * T_REF
TAPS = (0.55, 0.70, 0.85, 1.00, 1.15)
TAP_SPAN_V = TAPS[3] - TAPS[0]
SELECTION_WINDOW = (0.56, 1.15)
JITTER_BAND = (10.0e3, 50.0e6)
BANDWIDTH_TARGET = 2.0e6
NOISE_SWEEPS = ("tank", "cp", "var")


class BudgetError(Exception):
    pass


# Oscillator formulas

def leeson(offset, f0, q, power_w, noise_factor=1.0, flicker_corner=0.0, kvco=0.0, r_ohm=0.0, temp_k=300.0):
    """Modified Leeson equation in dBc/Hz, with the control-line term 2kTR Kvco^2 / fm^2"""
    offset = np.asarray(offset, dtype=float)
    tank = 2.0 * noise_factor * BOLTZMANN * temp_k / power_w
    tank = tank * (1.0 + (f0 / (2.0 * q * offset)) ** 2) * (1.0 + flicker_corner / offset)
    control = 2.0 * BOLTZMANN * temp_k * r_ohm * kvco**2 / offset**2
    return 10.0 * np.log10(tank + control)


def figure_of_merit(phase_noise_dbc, offset, f0, power_w):
    """Oscillator figure of merit in dB"""
    return phase_noise_dbc - 20.0 * math.log10(f0 / offset) + 10.0 * math.log10(power_w / 1.0e-3)


def hajimiri_lee(offset, isf_rms, noise_a2_per_hz, qmax):
    """Single-sideband phase noise in dBc/Hz from the impulse sensitivity"""
    offset = np.asarray(offset, dtype=float)
    ratio = isf_rms**2 * np.asarray(noise_a2_per_hz) / (2.0 * qmax**2 * (2.0 * math.pi * offset) ** 2)
    return 10.0 * np.log10(ratio)


# Loop

class Loop:
    """Type-II pump loop referred to CK, with vctrl's own capacitance in C2"""

    def __init__(self, icp, rz, c1, c2, kvco_tank, n, feedback_delay=0.0):
        self.icp = icp
        self.rz = rz
        self.c1 = c1
        self.c2 = c2
        self.kv = 2.0 * math.pi * kvco_tank / 2.0
        self.n = n
        self.delay = T_REF / 2.0 + feedback_delay

    def impedance(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        branch = self.rz + 1.0 / (s * self.c1)
        return branch / (1.0 + s * self.c2 * branch)

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (self.icp / (2.0 * math.pi)) * self.impedance(f) * self.kv / (s * self.n) * np.exp(-s * self.delay)

    def crossover(self):
        low, high = 1.0e3, 1.0e9
        if abs(self.open_loop(low)) < 1.0 or abs(self.open_loop(high)) > 1.0:
            raise BudgetError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1.0:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin(self):
        return 180.0 + math.degrees(np.angle(self.open_loop(self.crossover())))

    def closed_loop(self):
        """Closed-loop -3 dB bandwidth in Hz and the peaking in dB of the reference-to-output response"""
        grid = np.logspace(3, 9, 6001)
        gain = self.reference_shaping(grid)
        top = int(np.argmax(gain))
        if gain[top] < 0.5:
            raise BudgetError("the closed-loop response stays 3 dB down from 1 kHz")
        below = np.nonzero(gain[top:] < 0.5)[0]
        if below.size == 0:
            raise BudgetError("the closed-loop response does not fall by 3 dB below 1 GHz")
        low, high = grid[top + below[0] - 1], grid[top + below[0]]
        for _ in range(100):
            middle = math.sqrt(low * high)
            if self.reference_shaping(middle) >= 0.5:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high), 10.0 * math.log10(float(gain[top]))

    def vco_shaping(self, f):
        return np.abs(1.0 / (1.0 + self.open_loop(f))) ** 2

    def pump_shaping(self, f):
        """CK phase in rad per A of pump noise, squared"""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return np.abs(self.impedance(f) * self.kv / s / (1.0 + self.open_loop(f))) ** 2

    def resistor_shaping(self, f):
        """CK phase in rad per V of Rz noise, squared"""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        to_vctrl = (1.0 / (s * self.c2)) / (self.rz + 1.0 / (s * self.c1) + 1.0 / (s * self.c2))
        return np.abs(to_vctrl * self.kv / s / (1.0 + self.open_loop(f))) ** 2

    def reference_shaping(self, f):
        loop = self.open_loop(f)
        return np.abs(loop / (1.0 + loop)) ** 2


def rms_jitter(frequency, phase_psd, f_carrier):
    """rms jitter in s from a one-sided phase noise density in rad^2/Hz"""
    variance = np.trapezoid(phase_psd, frequency)
    return math.sqrt(variance) / (2.0 * math.pi * f_carrier)


def mash_jitter(loop, step_s, frequency):
    """CK jitter from MASH 1-1 quantization of feedback edges in steps of step_s"""
    timing = 2.0 * step_s**2 / 12.0 / F_REF * (2.0 * np.sin(math.pi * frequency / F_REF)) ** 2
    variance = np.trapezoid(timing * loop.reference_shaping(frequency), frequency)
    return math.sqrt(variance)


# Trim as the logic sets it

def trim_gain():
    source = ROOT / "rtl" / "trim_calc.sv"
    try:
        text = source.read_text()
    except OSError:
        raise BudgetError("rtl/trim_calc.sv is missing, so the trim rule is unknown") from None
    match = re.search(r"parameter\s+int\s+unsigned\s+TRIM_GAIN\s*=\s*(\d+)", text)
    if not match:
        raise BudgetError("rtl/trim_calc.sv gives no TRIM_GAIN")
    return int(match.group(1))


def chosen_trim(difference, n, gain):
    if difference <= 0:
        raise BudgetError("the Kvco count difference is not positive")
    return min(31, max(0, int(math.floor(gain * n / difference + 0.5)) - 16))


# Parameters of one corner

class Corner:
    def __init__(self, path):
        self.params = fit.read_params(path)
        self.name = self.params["corner"]
        needed = ("vco_vctrl", "cp_icp_up", "cp_icp_dn", "cp_vctrl", "rz", "c1", "c2", "vctrl_cap")
        missing = [key for key in needed if key not in self.params]
        if missing:
            raise BudgetError(f"{path} lacks {', '.join(missing)}")
        self.vctrl = self.params["vco_vctrl"]
        self.bands = sorted(int(key.split("_")[-1]) for key in self.params if key.startswith("vco_band_"))
        if not self.bands:
            raise BudgetError(f"{path} has no tuning fit")
        self.rz = float(self.params["rz"][0])
        self.c1 = float(self.params["c1"][0])
        self.c2 = float(self.params["c2"][0]) + float(self.params["vctrl_cap"][0])
        self.delay = sum(float(self.params[key][0]) for key in ("delay_div2", "delay_ckbuf", "delay_mmd")
                         if key in self.params)
        self.temp = float(self.params["temp"][0]) if "temp" in self.params else float("nan")
        self.taps = tuple(self.params["vtap"]) if "vtap" in self.params else TAPS
        if len(self.taps) != len(TAPS):
            raise BudgetError(f"{path} gives {len(self.taps)} tap voltages, {len(TAPS)} expected")

    def tank(self, band, v):
        return fit.hermite(self.vctrl, self.params[f"vco_band_{band}"], self.params[f"vco_slope_{band}"], v)

    def pump(self, trim, v):
        up = self.params["cp_icp_up"][trim] * np.interp(v, self.params["cp_vctrl"], self.params["cp_up_shape"])
        down = self.params["cp_icp_dn"][trim] * np.interp(v, self.params["cp_vctrl"], self.params["cp_dn_shape"])
        return 0.5 * (up + down)

    def upper_taps(self, band, n):
        """Tap pair as the logic picks it, from the 128-cycle search count at the middle tap"""
        count = math.floor(self.tank(band, self.taps[2])[0] / 2.0 * SEARCH_WINDOW_S)
        return n * 128.0 > count

    def count_difference(self, band, n):
        """Kvco count over 1024 reference cycles at the taps that straddle the lock point"""
        low, high = (self.taps[1], self.taps[4]) if self.upper_taps(band, n) else (self.taps[0], self.taps[3])
        counts = [math.floor(self.tank(band, v)[0] / 2.0 * COUNT_WINDOW_S) for v in (low, high)]
        return counts[1] - counts[0]

    def lock_point(self, band, target_tank):
        low, high = 0.0, 1.8
        for _ in range(100):
            middle = 0.5 * (low + high)
            if self.tank(band, middle)[0] < target_tank:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


def secant_kvco(difference):
    """Tank Kvco in Hz/V that the logic reads from a count difference of CK edges"""
    return 2.0 * difference / (TAP_SPAN_V * COUNT_WINDOW_S)


def bandwidth_rows(corner, gain):
    rows = []
    for band in corner.bands:
        for lock_v in SELECTION_WINDOW:
            f_tank, kvco = corner.tank(band, lock_v)
            n = f_tank / 2.0 / F_REF
            difference = corner.count_difference(band, n)
            trim = chosen_trim(difference, n, gain)
            icp = corner.pump(trim, lock_v)
            loop = Loop(icp, corner.rz, corner.c1, corner.c2, kvco, n, corner.delay)
            closed_bw, peaking = loop.closed_loop()
            rows.append({"band": band, "vctrl": lock_v, "n": n, "kvco": kvco, "secant": secant_kvco(difference),
                         "difference": difference, "trim": trim, "icp": icp, "bw": loop.crossover(),
                         "pm": loop.phase_margin(), "closed_bw": closed_bw, "peaking": peaking})
    return rows


def temperature_rows(trimmed, running, gain):
    """Trim at one temperature extreme, run at the other, for each band and selection point"""
    rows = []
    for band in sorted(set(trimmed.bands) & set(running.bands)):
        for lock_v in SELECTION_WINDOW:
            f_tank, _ = trimmed.tank(band, lock_v)
            n = f_tank / 2.0 / F_REF
            trim = chosen_trim(trimmed.count_difference(band, n), n, gain)
            run_v = running.lock_point(band, f_tank)
            _, kvco = running.tank(band, run_v)
            loop = Loop(running.pump(trim, run_v), running.rz, running.c1, running.c2, kvco, n, running.delay)
            rows.append({"band": band, "vctrl": lock_v, "run_vctrl": run_v, "trim": trim, "kvco": kvco,
                         "bw": loop.crossover(), "pm": loop.phase_margin()})
    return rows


def print_temperature(label, rows):
    print(f"budget: {label}")
    print("band  trim_vctrl_V  run_vctrl_V  trim  Kvco_MHz/V  bw_MHz  pm_deg")
    for row in rows:
        print(f"{row['band']:4d}  {row['vctrl']:12.2f}  {row['run_vctrl']:11.3f}  {row['trim']:4d}  "
              f"{row['kvco'] / 1e6:10.2f}  {row['bw'] / 1e6:6.3f}  {row['pm']:6.2f}")


def summary(rows):
    """Lowest and highest bandwidth and the lowest margin of a set of rows"""
    if not rows:
        raise BudgetError("no bandwidth rows")
    return min(row["bw"] for row in rows), max(row["bw"] for row in rows), min(row["pm"] for row in rows)


def interpolated(frequency, table_f, table_density):
    """Straight lines in log-log between the simulated points"""
    return np.exp(np.interp(np.log(frequency), np.log(table_f), np.log(table_density)))


def jitter_grid(corner, points=2000):
    """Log grid over the jitter band that holds every simulated point of every noise sweep inside it"""
    grid = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), points)
    for name in NOISE_SWEEPS:
        table = corner.params.get(f"noise_{name}_f")
        if table is None:
            raise BudgetError(f"the noise section lacks noise_{name}_f")
        grid = np.concatenate([grid, table[(table > JITTER_BAND[0]) & (table < JITTER_BAND[1])]])
    return np.unique(grid)


def pump_noise(params, trim):
    """Pump output noise in A^2/Hz at a trim, linear in trim between the measured ones"""
    trims = np.asarray(params["noise_cp_trims"], dtype=float)
    if not trims[0] <= trim <= trims[-1]:
        raise BudgetError(f"trim {trim} is outside the pump noise trims {trims[0]:g} to {trims[-1]:g}")
    missing = [f"noise_cp_a2_trim{code:g}" for code in trims if f"noise_cp_a2_trim{code:g}" not in params]
    if missing:
        raise BudgetError(f"the noise section lacks {', '.join(missing)}")
    sweeps = np.array([params[f"noise_cp_a2_trim{code:g}"] for code in trims], dtype=float)
    upper = min(int(np.searchsorted(trims, trim, side="right")), trims.size - 1)
    lower = upper - 1
    share = (trim - trims[lower]) / (trims[upper] - trims[lower])
    return (1.0 - share) * sweeps[lower] + share * sweeps[upper]


def noise_spectra(corner, loop, frequency, trim):
    """One-sided CK phase noise of each source in rad^2/Hz, and the tank's own phase noise in dBc/Hz"""
    params = corner.params
    needed = ("noise_f_osc", "noise_isf", "noise_qmax", "noise_tank_f", "noise_tank_a2",
              "noise_cp_f", "noise_cp_trims", "noise_cp_on", "noise_rz", "noise_temp",
              "noise_var_f", "noise_var_v2", "noise_var_kvco")
    missing = [key for key in needed if key not in params]
    if missing:
        raise BudgetError(f"the noise section lacks {', '.join(missing)}")

    tank_dbc = hajimiri_lee(frequency, float(params["noise_isf"][0]),
                            interpolated(frequency, params["noise_tank_f"], params["noise_tank_a2"]),
                            float(params["noise_qmax"][0]))
    vco_ck = 2.0 * 10.0 ** (tank_dbc / 10.0) / 4.0
    duty = float(params["noise_cp_on"][0]) / T_REF
    pump = interpolated(frequency, params["noise_cp_f"], pump_noise(params, trim))
    resistor = 4.0 * BOLTZMANN * float(params["noise_temp"][0]) * float(params["noise_rz"][0])

    # The string moves both varactors of a group alike, so its noise is frequency noise at the tank
    string = interpolated(frequency, params["noise_var_f"], params["noise_var_v2"])
    string_ck = float(params["noise_var_kvco"][0]) ** 2 * string / np.asarray(frequency) ** 2 / 4.0
    return {
        "vco": vco_ck * loop.vco_shaping(frequency),
        "varactor_bias": string_ck * loop.vco_shaping(frequency),
        "pump": pump * duty * loop.pump_shaping(frequency),
        "filter_resistor": resistor * loop.resistor_shaping(frequency),
    }, tank_dbc


def noise_sources(corner, loop, frequency, trim):
    spectra, tank_dbc = noise_spectra(corner, loop, frequency, trim)
    f_ck = float(corner.params["noise_f_osc"][0]) / 2.0
    return {name: rms_jitter(frequency, psd, f_ck) for name, psd in spectra.items()}, tank_dbc


def mash_spectrum(loop, step_s, frequency):
    """One-sided CK phase noise in rad^2/Hz from MASH 1-1 quantization of feedback edges"""
    timing = 2.0 * step_s**2 / 12.0 / F_REF * (2.0 * np.sin(math.pi * frequency / F_REF)) ** 2
    return timing * loop.reference_shaping(frequency) * (2.0 * math.pi * 1.2e9) ** 2


def nominal_loop(corner, gain):
    """Loop at the nominal lock point, band nearest 2.4 GHz at 0.85 V, after trim"""
    band = min(corner.bands, key=lambda b: abs(corner.tank(b, 0.85)[0] - 2.4e9))
    lock_v = corner.lock_point(band, 2.4e9)
    _, kvco = corner.tank(band, lock_v)
    trim = chosen_trim(corner.count_difference(band, 12.0), 12.0, gain)
    loop = Loop(corner.pump(trim, lock_v), corner.rz, corner.c1, corner.c2, kvco, 12.0, corner.delay)
    return band, lock_v, trim, loop


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bandwidth, phase margin and jitter estimate")
    parser.add_argument("params", help="parameter file from model/fit.py")
    parser.add_argument("--cold", help="parameter file at the cold extreme, same process and supply as --hot")
    parser.add_argument("--hot", help="parameter file at the hot extreme")
    args = parser.parse_args(argv)
    try:
        print(f"budget: reading {args.params}", flush=True)
        corner = Corner(args.params)
        gain = trim_gain()
        print(f"budget: corner {corner.name}, bands {corner.bands}, trim gain {gain}", flush=True)

        # Bandwidth and margin over every band after trim
        rows = bandwidth_rows(corner, gain)
        print("budget: secant Kvco from the count difference (one count is "
              f"{secant_kvco(1) / 1e6:.3f} MHz/V), local Kvco of the fit at the lock point")
        print("budget: bw is the open-loop unity-gain crossover, bw3 the closed-loop -3 dB bandwidth")
        print("band  vctrl_V  N        count  secant_MHz/V  local_MHz/V  ratio  trim  Icp_uA  bw_MHz  pm_deg  "
              "bw3_MHz  peak_dB")
        for row in rows:
            print(f"{row['band']:4d}  {row['vctrl']:.2f}     {row['n']:.4f}  {row['difference']:5d}  "
                  f"{row['secant'] / 1e6:12.2f}  {row['kvco'] / 1e6:11.2f}  {row['kvco'] / row['secant']:5.3f}  "
                  f"{row['trim']:4d}  {row['icp'] * 1e6:6.1f}  {row['bw'] / 1e6:6.3f}  {row['pm']:6.2f}  "
                  f"{row['closed_bw'] / 1e6:7.3f}  {row['peaking']:7.2f}")
        bw_low, bw_high, pm_min = summary(rows)
        worst = min(rows, key=lambda row: row["bw"])
        print(f"budget: lowest bandwidth at band {worst['band']}, {worst['vctrl']:.2f} V, "
              f"local Kvco {worst['kvco'] / worst['secant']:.3f} of the secant", flush=True)

        # Jitter at the nominal lock point, band nearest 2.4 GHz at 0.85 V
        frequency = jitter_grid(corner)
        band, lock_v, trim, loop = nominal_loop(corner, gain)
        closed_bw, peaking = loop.closed_loop()
        print(f"budget: jitter at band {band}, vctrl {lock_v:.3f} V, trim {trim}, "
              f"bw {loop.crossover() / 1e6:.3f} MHz, closed-loop bw {closed_bw / 1e6:.3f} MHz, "
              f"peaking {peaking:.2f} dB", flush=True)
        print(f"budget: varactor bias string {float(corner.params['noise_var_kvco'][0]) / 1e6:.2f} MHz/V at the tank, "
              f"{frequency.size} integration points with every simulated point inside the band")
        jitter, tank_dbc = noise_sources(corner, loop, frequency, trim)
        total = math.sqrt(sum(value**2 for value in jitter.values()))
        quantization = mash_jitter(loop, 1.0 / 1.2e9, frequency)
        tank_at_1mhz = float(np.interp(6.0, np.log10(frequency), tank_dbc))
        fom = figure_of_merit(tank_at_1mhz, 1.0e6, float(corner.params["noise_f_osc"][0]),
                              float(corner.params.get("vco_power", [float("nan")])[0]))

        print("budget: figures from the model, estimated from simulated sensitivities and device noise")
        print(f"bw_low_mhz = {bw_low / 1e6:.4f}")
        print(f"bw_high_mhz = {bw_high / 1e6:.4f}")
        print(f"pm_min_deg = {pm_min:.3f}")
        print(f"closed_bw_low_mhz = {min(row['closed_bw'] for row in rows) / 1e6:.4f}")
        print(f"closed_bw_high_mhz = {max(row['closed_bw'] for row in rows) / 1e6:.4f}")
        print(f"peaking_max_db = {max(row['peaking'] for row in rows):.3f}")
        print(f"vco_phase_noise_1mhz_dbc = {tank_at_1mhz:.2f}")
        print(f"vco_fom_db = {fom:.2f}")
        for name, value in jitter.items():
            print(f"jitter_{name}_ps = {value * 1e12:.4f}")
        print(f"jitter_int_ps = {total * 1e12:.4f}")
        print(f"jitter_quantization_ps = {quantization * 1e12:.3f}")
        print(f"jitter_frac_ps = {math.sqrt(total**2 + quantization**2) * 1e12:.3f}")

        # Trim at one temperature extreme and run at the other
        if args.cold and args.hot:
            cold, hot = Corner(args.cold), Corner(args.hot)
            if not cold.temp < hot.temp:
                raise BudgetError(f"--cold is at {cold.temp} C and --hot at {hot.temp} C")
            for name, trimmed, running in (("cold_trim_hot_run", cold, hot), ("hot_trim_cold_run", hot, cold)):
                extreme = temperature_rows(trimmed, running, gain)
                print_temperature(f"trimmed at {trimmed.temp:g} C, run at {running.temp:g} C", extreme)
                low, high, margin = summary(extreme)
                print(f"bw_{name}_low_mhz = {low / 1e6:.4f}")
                print(f"bw_{name}_high_mhz = {high / 1e6:.4f}")
                print(f"pm_{name}_min_deg = {margin:.3f}")
        else:
            print("budget: trim at one temperature extreme and run at the other was not run, "
                  "because it needs the parameters of both extremes (--cold and --hot)")
    except (BudgetError, fit.FitError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
