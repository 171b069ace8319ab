#!/usr/bin/env python3
"""Closed-loop bench"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
N_INT = 12
TRIM = 16
LOGIC_MW = 2.0
CK_LOAD = "100f"
VCO_STEPS = 50
# a few mA of coil current imbalance starts the tank, like a 0.1 pC kick
KICK_V = 0.003
# tank nodes to kick, tried in turn where the operating point fails; the last also holds the
# divider output low and feeds the reference as a current into 50 ohm, because at ff the divider,
# detector and pump found no operating point behind the series 50 ohm source
KICKS = (("outp", "outn"), ("outp",), ("outp", "fb"))
NORTON = (False, False, True)
OP_FAILURES = ("operating point could not be simulated", "Transient op failed")

# divide-by-two and its four buffers, as in pll_top
QUADRATURE = (
    "xdiv2 outp outn ip in qp qn ibias_div vdd 0 div2_cml",
    "xbufck ip in ck ibias_ck vdd 0 cml2cmos",
    "xbuffb ip in fbclk ibias_fb vdd 0 cml2cmos",
    "xbufck90 qp qn ck90 ibias_ck90 vdd 0 cml2cmos",
    "xbufdmy qp qn dmy ibias_dmy vdd 0 cml2cmos",
)


class OperatingPointError(measure.MeasureError):
    pass
FAILURES = ("Error", "error:", "aborted", "Timestep too small", "fatal")

# Band and tuning search
TUNE_NS = 30
TUNE_WINDOW_NS = 10
PRESET_LOW = 0.75
PRESET_HIGH = 0.95


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        sys.exit(f"loop.py: {name} is not set")
    return value


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


class Bench:
    def __init__(self, workdir, header, netlist, vdd, corner, stage="full"):
        self.stage = stage
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.corner = corner
        self.cpu = 0.0
        self.workdir.mkdir(parents=True, exist_ok=True)

    def includes(self):
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'mmd.spice'}",
            f".include {ROOT / 'cells' / 'pll_top.spice'}",
        ])

    def controls(self, band, trim, p, force=0, tap=2):
        levels = {}
        for index, bit in enumerate(bits(band, 4)):
            levels[f"band{index}"] = bit
        for index, bit in enumerate(bits(trim, 5)):
            levels[f"trim{index}"] = bit
        for index, bit in enumerate(bits(tap, 3)):
            levels[f"tap{index}"] = bit
        for index, bit in enumerate(bits(p, 3)):
            levels[f"p{index}"] = bit
        levels.update(force=force, win=0, bias_en=1, cal_en=0, cal_clr=1)
        lines = [f"v{name} {name} 0 {self.vdd * bit}" for name, bit in levels.items()]
        return "\n".join(lines)

    def reference(self, delay, norton):
        period = 1.0 / F_REF
        shape = f"{delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e}"
        if norton:
            return [f"iref 0 ref_in pulse(0 {self.vdd / 50:.6e} {shape})", "rref ref_in 0 50"]
        return [f"vref source 0 pulse(0 {self.vdd} {shape})", "rref source ref_in 50"]

    def kick(self, nodes):
        levels = {"outp": self.vdd + KICK_V, "outn": self.vdd - KICK_V, "fb": 0.0}
        return " ".join(f"v({'fb' if name == 'fb' else self.node(name)})={levels[name]:.4f}" for name in nodes)

    def node(self, name):
        return f"xdut.{name}" if self.stage == "full" else name

    def top(self):
        if self.stage == "full":
            return self.full_top()
        lines = self.core() + [
            "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
            "xcoil outp outn vdd 0 coil",
            f"cck ck 0 {CK_LOAD}",
            f"cck90 ck90 0 {CK_LOAD}",
            "* behavioural dividers, bench only",
            # one threshold, because a band between them gives unknown states that count as edges
            f".model edge adc_bridge(in_low={self.vdd / 2} in_high={self.vdd / 2} rise_delay=10p fall_delay=10p)",
            f".model drive dac_bridge(out_low=0 out_high={self.vdd} t_rise=40p t_fall=40p)",
        ]
        if self.stage == "vco":
            # the tank swings about vdd, so its difference is sliced at mid-supply
            lines += [
                f"btank tank 0 v = {self.vdd / 2} + 4*(v(outp)-v(outn))",
                "rtank tank 0 1meg",
                "aslice [tank] [tank_d] edge",
                f".model half d_fdiv(div_factor=2 high_cycles=1 rise_delay=10p fall_delay=10p)",
                f".model feedback d_fdiv(div_factor={2 * N_INT} high_cycles={N_INT} rise_delay=10p fall_delay=10p)",
                "ahalf tank_d ck_d half",
                "afeedback tank_d fb_d feedback",
                "adrive [ck_d fb_d] [ck fb] drive",
                "rck90 ck90 0 1meg",
            ]
        else:
            lines += [
                *QUADRATURE,
                "cfbclk fbclk 0 20f",
                "aslice [fbclk] [fbclk_d] edge",
                f".model feedback d_fdiv(div_factor={N_INT} high_cycles={N_INT // 2} rise_delay=10p fall_delay=10p)",
                "afeedback fbclk_d fb_d feedback",
                "adrive [fb_d] [fb] drive",
            ]
        return "\n".join(lines)

    def core(self):
        return [
            f"vsupply vdd 0 {self.vdd}",
            "xbias bias_en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
            "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
            "xrefbuf ref_in refclk vdd 0 refbuf",
            "xpfd refclk fb win up upb dn dnb late vdd 0 pfd",
            "xcp up upb dn dnb vctrl trim0 trim1 trim2 trim3 trim4 force tap0 tap1 tap2 ibias_cp",
            "+ vtap0 vtap1 vtap2 vtap3 vtap4 vdd 0 cp",
            "xlpf vctrl 0 lpf",
        ]

    def full_top(self, vctrl_node="vctrl"):
        ports = ["ref_in", "ck", "ck90", "refclk", "fb", "fbclk", "late", vctrl_node,
                 "band0", "band1", "band2", "band3", "trim0", "trim1", "trim2", "trim3", "trim4",
                 "force", "tap0", "tap1", "tap2", "p0", "p1", "p2", "win", "bias_en",
                 "cal_en", "cal_clr", "calq0", "calq1", "calq2", "calq3", "vdd", "0"]
        return "\n".join([
            f"vsupply vdd 0 {self.vdd}",
            "xdut " + " ".join(ports) + " pll_top",
            f"cck ck 0 {CK_LOAD}",
            f"cck90 ck90 0 {CK_LOAD}",
        ])

    def run(self, name, deck):
        path = self.workdir / f"{name}.sp"
        path.write_text(deck)
        log = self.workdir / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        usage = os.times()
        self.cpu = usage.children_user + usage.children_system
        text = log.read_text(errors="replace")
        # the varactor model's cosh overflows on a rejected Newton step, which ngspice retries
        bad = [line for line in text.splitlines()
               if any(mark in line for mark in FAILURES) and "out of range for" not in line]
        if any(mark in text for mark in OP_FAILURES):
            raise OperatingPointError(f"ngspice found no operating point for {name}")
        if result.returncode != 0 or bad:
            raise measure.MeasureError(f"ngspice failed on {name} (exit {result.returncode}): {bad[:5]}")
        return text

    # open-loop CK frequency at a forced vctrl, oscillator and its loads only
    def ck_frequency(self, band, vctrl):
        for index, nodes in enumerate(KICKS):
            try:
                return self.ck_frequency_once(band, vctrl, nodes)
            except OperatingPointError:
                if index == len(KICKS) - 1:
                    raise
                print(f"loop: no operating point at band {band}, {vctrl} V; trying {KICKS[index + 1]}", flush=True)

    def ck_frequency_once(self, band, vctrl, nodes):
        step = 1.0 / (2 * N_INT * F_REF * VCO_STEPS)
        lines = [
            f"* tune band {band} vctrl {vctrl}",
            f".include {self.header}",
            f".include {self.netlist}",
            f"vsupply vdd 0 {self.vdd}",
            "xbias bias_en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
            "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
            "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
            "xcoil outp outn vdd 0 coil",
            "rcp ibias_cp 0 10k",
        ]
        if self.stage != "vco":
            lines += [
                *QUADRATURE,
                f"cck ck 0 {CK_LOAD}",
                f"cck90 ck90 0 {CK_LOAD}",
                "cfbclk fbclk 0 20f",
            ]
        else:
            lines += ["rdiv ibias_div 0 10k", "rck ibias_ck 0 10k", "rfb ibias_fb 0 10k",
                      "rck90 ibias_ck90 0 10k", "rdmy ibias_dmy 0 10k"]
        lines += [
            self.controls(band, TRIM, N_INT - 8),
            f"vtune vctrl 0 {vctrl}",
            f".ic {self.kick([name for name in nodes if name != 'fb'])}",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"tran {step:.3e} {TUNE_NS}n {TUNE_NS - TUNE_WINDOW_NS}n {step:.3e}",
            "wrdata tune.txt v(outp)-v(outn)",
            ".endc",
            ".end",
        ]
        self.run(f"tune_b{band}_v{int(vctrl * 1000)}", "\n".join(lines))
        columns = measure.read_columns(self.workdir / "tune.txt", ["tank"])
        edges = measure.crossings(columns["time"], columns["tank"], 0.0)
        return measure.frequency(edges) / 2

    def tune(self):
        target = N_INT * F_REF
        measured = {code: self.ck_frequency(code, 0.85) for code in (7, 8)}
        spacing = measured[7] - measured[8]
        if spacing == 0:
            raise measure.MeasureError("bands 7 and 8 give the same frequency")
        print(f"loop: band 7 gives {measured[7] / 1e9:.4f} GHz, band 8 gives {measured[8] / 1e9:.4f} GHz at 0.85 V",
              flush=True)

        # step towards the target by the measured band spacing until it is bracketed
        band = min(measured, key=lambda code: abs(measured[code] - target))
        for _ in range(16):
            guess = int(round(band + (measured[band] - target) / spacing))
            guess = min(15, max(0, guess))
            if guess in measured:
                break
            measured[guess] = self.ck_frequency(guess, 0.85)
            print(f"loop: band {guess} gives {measured[guess] / 1e9:.4f} GHz", flush=True)
            band = min(measured, key=lambda code: abs(measured[code] - target))
        band = min(measured, key=lambda code: abs(measured[code] - target))
        f_low = self.ck_frequency(band, PRESET_LOW)
        f_high = self.ck_frequency(band, PRESET_HIGH)
        kvco = (f_high - f_low) / (PRESET_HIGH - PRESET_LOW)
        if kvco == 0:
            raise measure.MeasureError("CK frequency does not move with vctrl")
        vlock = PRESET_LOW + (target - f_low) / kvco
        print(f"loop: band {band}, CK gain {kvco / 1e6:.1f} MHz/V, preset vctrl {vlock:.3f} V", flush=True)
        if not 0.4 <= vlock <= 1.3:
            raise measure.MeasureError(f"the lock point {vlock:.3f} V of band {band} is outside 0.4 to 1.3 V")
        return band, vlock

    # first feedback edge with the reference held low
    def first_feedback(self, band, vlock, nodes, norton=False):
        step = 1.0 / (2 * N_INT * F_REF * VCO_STEPS)
        deck = "\n".join([
            "* loop start",
            self.includes(),
            self.top(),
            self.controls(band, TRIM, N_INT - 8),
            *(self.reference(1e-6, True) if norton else ["vref ref_in 0 0"]),
            f".ic v(vctrl)={vlock} {self.kick(nodes)}",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"tran {step:.3e} 25n 0 {step:.3e}",
            "wrdata start.txt v(fb)",
            ".endc",
            ".end",
        ])
        self.run("start", deck)
        columns = measure.read_columns(self.workdir / "start.txt", ["fb"])
        edges = measure.crossings(columns["time"], columns["fb"], self.vdd / 2)
        if edges.size == 0:
            raise measure.MeasureError("the feedback divider gave no edge in 25 ns")
        return float(edges[0])

    def closed_loop(self, band, vlock, first_fb, stop_ns, nodes, norton=False, phase_ns=1.0):
        step = 1.0 / (2 * N_INT * F_REF * VCO_STEPS)
        delay = first_fb + phase_ns * 1e-9
        deck = "\n".join([
            "* closed loop",
            self.includes(),
            self.top(),
            self.controls(band, TRIM, N_INT - 8),
            *self.reference(delay, norton),
            f".ic v(vctrl)={vlock} {self.kick(nodes)}",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "save v(refclk) v(fb) v(ck) v(ck90) v(vctrl) i(vsupply)",
            f"tran {step:.3e} {stop_ns}n 0 {step:.3e}",
            "wrdata loop.txt v(refclk) v(fb) v(ck) v(ck90) v(vctrl) i(vsupply)",
            ".endc",
            ".end",
        ])
        self.run("loop", deck)
        columns = measure.read_columns(self.workdir / "loop.txt", ["refclk", "fb", "ck", "ck90", "vctrl", "isupply"])
        # a failed operating point drops the preset without an error
        if abs(columns["vctrl"][0] - vlock) > 0.01:
            raise measure.MeasureError(f"vctrl starts at {columns['vctrl'][0]:.3f} V, not at the preset {vlock:.3f} V")
        return columns


    # detector, pump, filter, bias and receiver on transistors around a fitted oscillator
    def behavioural_loop(self, f0, kvco, vmid, stop_ns, phase_ns=1.0, cvar="0.3p"):
        period = 1.0 / F_REF
        ratio = 2 * N_INT
        first_ref = 5e-9
        # the receiver delays the reference by about 0.18 ns at tt
        start_phase = ratio - f0 * (first_ref + 0.18e-9 - phase_ns * 1e-9)
        deck = "\n".join([
            "* closed loop, fitted oscillator and dividers",
            f".include {self.header}",
            f".include {self.netlist}",
            ".subckt osc_div vctrl fb ck vdd vss",
            f"bphase vss phase i = {f0:.6e} + {kvco:.6e}*(v(vctrl)-{vmid:.4f})",
            "cphase phase vss 1",
            f"cvar vctrl vss {cvar}",
            f"bfb fb vss v = {self.vdd}/2*(1+tanh(40*sin(2*pi*v(phase)/{ratio})))",
            f"bck ck vss v = {self.vdd}/2*(1+tanh(40*sin(pi*v(phase))))",
            ".ends osc_div",
            *self.core(),
            "xosc vctrl fb ck vdd 0 osc_div",
            self.controls(0, TRIM, N_INT - 8),
            f"vref source 0 pulse(0 {self.vdd} {first_ref:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
            "rref source ref_in 50",
            f".ic v(vctrl)={vmid} v(xosc.phase)={start_phase:.6f}",
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "save v(refclk) v(fb) v(ck) v(vctrl) i(vsupply)",
            f"tran 5p {stop_ns}n 0 20p",
            "wrdata behavioural.txt v(refclk) v(fb) v(ck) v(ck) v(vctrl) i(vsupply)",
            ".endc",
            ".end",
        ])
        self.run("behavioural", deck)
        return measure.read_columns(self.workdir / "behavioural.txt",
                                    ["refclk", "fb", "ck", "ck90", "vctrl", "isupply"])


def figures(columns, vdd, cycles=10):
    ref = measure.crossings(columns["time"], columns["refclk"], vdd / 2)
    fb = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    if ref.size < cycles + 1:
        raise measure.MeasureError(f"only {ref.size} reference edges")
    start, stop = ref[-cycles - 1], ref[-1]
    lock_err = measure.lock_error(ref, fb, cycles)
    ck = measure.crossings(columns["time"], columns["ck"], vdd / 2)
    ck = ck[(ck >= start) & (ck <= stop)]
    freq_err = measure.frequency_error_ppm(ck, N_INT * F_REF)
    # supply current is negative into the IP from ngspice's source convention
    power = measure.average_power(columns["time"], -columns["isupply"], vdd, start, stop)
    first = measure.phase_errors(ref[:3], fb)
    return {
        "lock_err_ps": lock_err * 1e12,
        "freq_err_ppm": abs(freq_err),
        "power_analog_mw": power * 1e3,
        "power_mw": power * 1e3 + LOGIC_MW,
        "init_err_ps": float(first[0]) * 1e12 if first.size else float("nan"),
    }


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--stop-ns", type=float, default=2200.0)
    parser.add_argument("--stage", choices=("full", "vco", "div2"), default="full",
                        help="which blocks are transistors: full, or the oscillator alone (vco), "
                             "or the oscillator with the quadrature divider and buffers (div2)")
    parser.add_argument("--behavioural", action="store_true",
                        help="fitted oscillator and dividers around the transistor detector, pump and filter")
    parser.add_argument("--f0", type=float, default=2.4e9, help="oscillator frequency at --vmid (Hz)")
    parser.add_argument("--kvco", type=float, default=40e6, help="oscillator gain (Hz/V)")
    parser.add_argument("--vmid", type=float, default=0.85)
    args = parser.parse_args()

    vdd = float(env("SIGNOFF_VDD"))
    bench = Bench(env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), vdd,
                  env("SIGNOFF_CORNER", "tt"), args.stage)
    if args.behavioural:
        try:
            columns = bench.behavioural_loop(args.f0, args.kvco, args.vmid, args.stop_ns)
            values = figures(columns, vdd)
        except measure.MeasureError as error:
            print(f"loop: {error}", file=sys.stderr)
            return 1
        for name in ("lock_err_ps", "freq_err_ppm", "init_err_ps"):
            print(f"behavioural_{name} = {measure.finite(name, values[name]):.4g}")
        print(f"cpu_min = {bench.cpu / 60:.2f}")
        return 0

    try:
        print(f"loop: corner {bench.corner}, searching the band", flush=True)
        band, vlock = bench.tune()
        for index, nodes in enumerate(KICKS):
            try:
                first_fb = bench.first_feedback(band, vlock, nodes, NORTON[index])
                print(f"loop: first feedback edge at {first_fb * 1e9:.3f} ns, "
                      f"closing the loop for {args.stop_ns:.0f} ns", flush=True)
                columns = bench.closed_loop(band, vlock, first_fb, args.stop_ns, nodes, NORTON[index])
                break
            except OperatingPointError as error:
                if index == len(KICKS) - 1:
                    raise
                print(f"loop: {error}; starting again with .ic on {KICKS[index + 1]}", flush=True)
        values = figures(columns, vdd)
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"vctrl_final_v = {float(np.mean(columns['vctrl'][-200:])):.4f}")
    for name, value in values.items():
        measure.finite(name, value)
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {bench.cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
