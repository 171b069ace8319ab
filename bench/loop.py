#!/usr/bin/env python3
"""Closed-loop bench"""
import argparse
import functools
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
N_INT = 12
TRIM = 16
LOGIC_POWER = ROOT / "flow" / "logic_power.txt"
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
OP_STEPPING = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping")

# the drawn divider with its CK and CK90 buffers, and the fbclk and dummy buffers beside it, as in
# pll_top, so that the fits see the same divq (extracted where the configuration holds its layout)
QUADRATURE = (
    "xdivq outp outn ck ck90 ip in qp qn ibias_div ibias_ck ibias_ck90 vdd 0 divq",
    "xbuffb ip in fbclk ibias_fb vdd 0 cml2cmos",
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

# Fit set
SEARCH_VCTRL = [0.80, 0.90]
# At tt the CK frequency still moves by about 70 ppm between 20 and 50 ns after the tank's kick,
# so the whole-path point that sets the ten-cycle preset is read from 50 to 70 ns.
FIT_NS = 70
FIT_WINDOW_NS = 20
FIT_EDGES = 24

# The model starts in lock and steps after this long
MODEL_STEP = 1e-6
MODEL_TABLE = 16

# Ten transistor cycles
TEN_CYCLES = 10
# reference cycles before the ten, while the tank finishes its start
PREROLL = 2
NUDGE = 50e-12

# whole loop run until settled: checked every WHOLE_CHECK cycles from WHOLE_FIRST, on the settling run's criterion
WHOLE_FIRST = 220
WHOLE_CHECK = 16
WHOLE_MOST = 800

# CK is read from 0.5 to 9.5 ns after each edge, clear of the pump pulse and the next edge
READ_FROM = 0.5e-9
READ_TO = 9.5e-9

# feedback divider and counter on fbclk, with pll_top's wire estimates
FEEDBACK = (
    "xmmd fbclk p0 p1 p2 fb vdd 0 mmd",
    "xcalcnt fbclk cal_en cal_clr calq0 calq1 calq2 calq3 vdd 0 calcnt",
    "cw_outp outp 0 8f",
    "cw_outn outn 0 8f",
    "cw_vctrl vctrl 0 10f",
    "cw_fbclk fbclk 0 12f",
    "cw_fb fb 0 8f",
    "cw_ip ip 0 3f",
    "cw_in in 0 3f",
    "cw_qp qp 0 3f",
    "cw_qn qn 0 3f",
    "* estimate for the detector's fb input and the logic's clock pins",
    "cfb fb 0 25f",
)


def env(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        sys.exit(f"loop.py: {name} is not set")
    return value


def solution(text):
    """Node voltages of the operating point that ngspice prints before a transient."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if "Initial Transient Solution" in line)
    except StopIteration:
        raise measure.MeasureError("the log has no initial transient solution") from None
    values = {}
    for line in lines[start + 1:]:
        fields = line.split()
        if values and not fields:
            break
        if len(fields) != 2 or fields[0] in ("Node", "----") or "#branch" in fields[0]:
            continue
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            break
    if not values:
        raise measure.MeasureError("the initial transient solution is empty")
    return values


def solver_header(workdir, header):
    """Copy of the corner header that selects the KLU solver, for the settling run."""
    # KLU gives the settling run the same figures as ngspice's default Sparse solver with about a
    # quarter less CPU. Keep it off the transistor oscillator and the whole IP, where it stopped on a
    # time step too small (a varactor node, the detector's up output) and moved a band's frequency by
    # 240 ppm.
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "header_klu.spice"
    path.write_text(Path(header).read_text() + "\n.options klu\n")
    return str(path)


def top_names():
    """Ports, inner nets and instance names of pll_top."""
    cards = []
    for line in (ROOT / "cells" / "pll_top.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == "+" and cards:
            cards[-1] += fields[1:]
        else:
            cards.append(fields)
    ports, nets, instances = set(), set(), set()
    for fields in cards:
        kind = fields[0].lower()
        if kind == ".subckt":
            ports.update(fields[2:])
        elif kind.startswith("x"):
            instances.add(fields[0])
            nets.update(fields[1:-1])
        elif kind[0] in "cr":
            nets.update(fields[1:3])
    supplies = {"vdd", "vss"}
    return ports - supplies, nets - ports - supplies, instances


def stepped(text):
    return any(mark in text for mark in OP_STEPPING)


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
        self.hints = {}
        self.workdir.mkdir(parents=True, exist_ok=True)

    def includes(self):
        lines = [
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'mmd.spice'}",
        ]

        lines += self.divq_include()
        lines.append(f".include {ROOT / 'cells' / 'pll_top.spice'}")
        return "\n".join(lines)

    @functools.cached_property
    def holds_divq(self):
        return bool(re.search(r"^\s*\.subckt\s+divq\s", Path(self.netlist).read_text(errors="replace"),
                              re.IGNORECASE | re.MULTILINE))

    def divq_include(self):
        """The quadrature divider's schematic, unless the sign-off netlist already holds divq."""
        return [] if self.holds_divq else [f".include {ROOT / 'cells' / 'divq.spice'}"]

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
        if isinstance(delay, (list, tuple)):
            return self.reference_edges(delay, norton)
        shape = f"{delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e}"
        if norton:
            return [f"iref 0 ref_in pulse(0 {self.vdd / 50:.6e} {shape})", "rref ref_in 0 50"]
        return [f"vref source 0 pulse(0 {self.vdd} {shape})", "rref source ref_in 50"]

    # reference pulses of half a period from a list of rising edge times
    def reference_edges(self, rises, norton):
        period = 1.0 / F_REF
        high = self.vdd / 50 if norton else self.vdd
        points = ["0 0"]
        for rise in rises:
            fall = rise + period / 2
            points += [f"{rise:.6e} 0", f"{rise + 100e-12:.6e} {high:.6e}", f"{fall:.6e} {high:.6e}",
                       f"{fall + 100e-12:.6e} 0"]
        shape = "pwl(" + " ".join(points) + ")"
        if norton:
            return [f"iref 0 ref_in {shape}", "rref ref_in 0 50"]
        return [f"vref source 0 {shape}", "rref source ref_in 50"]

    # tank kick, on the IP's own tank or on one placed at the deck's top level
    def kick(self, nodes, top_level=False):
        levels = {"outp": self.vdd + KICK_V, "outn": self.vdd - KICK_V, "fb": 0.0}
        return " ".join(f"v({name if name == 'fb' or top_level else self.node(name)})={levels[name]:.4f}"
                        for name in nodes)

    # MMD's dynamic nodes low at the start, where the deck holds the transistor MMD
    def mmd_start(self):
        if self.stage != "full":
            return ""
        return blocks.mmd_start().replace("v(xmmd.", "v(xdut.xmmd.")

    def node(self, name):
        return f"xdut.{name}" if self.stage == "full" else name

    # operating point guesses from an earlier run, left out where .ic already holds the node
    def hint_file(self, name, held):
        if not self.hints or self.stage != "full":
            return ""
        path = self.workdir / f"{name}_hints.spice"
        path.write_text("".join(f".nodeset v({node})={value:.6g}\n" for node, value in sorted(self.hints.items())
                                if node not in held))
        return f".include {path.name}"

    # another deck's nodes renamed to the whole IP's, kept where pll_top has the same net or instance
    def add_hints(self, values):
        ports, nets, instances = top_names()
        for node, value in values.items():
            if node in ports:
                name = node
            elif node in nets or node.split(".")[0] in instances:
                name = f"xdut.{node}"
            else:
                continue
            self.hints.setdefault(name, value)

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
                *self.divq_include(),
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
            "xlpf vctrl force vdd 0 lpf",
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
        before = settle.cpu_seconds()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=self.workdir,
                                    stdout=handle, stderr=subprocess.STDOUT)
        self.cpu = settle.cpu_seconds()
        spent = self.cpu - before
        print(f"loop: {name} took {spent:.1f} CPU seconds", flush=True)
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
                *self.divq_include(),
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
            f".ic {self.kick([name for name in nodes if name != 'fb'], top_level=True)}",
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

    def held(self, nodes):
        start = self.mmd_start() + " " + self.kick(nodes) + " v(vctrl)=0"
        return set(re.findall(r"v\(([^)]+)\)=", start))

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
            self.mmd_start(),
            self.hint_file("start", self.held(nodes)),
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "stop when v(fb) > {half}",
            f"tran {step:.3e} 25n 0 {step:.3e}",
            "wrdata start.txt v(fb)",
            ".endc",
            ".end",
        ])

        # stop at the first edge, unless the divider starts high
        for stop in (f"{self.vdd / 2:.3f}", f"{self.vdd * 2:.3f}"):
            text = self.run("start", deck.replace("{half}", stop))
            self.start_stepped = stepped(text)
            if self.stage == "full":
                self.hints = solution(text)
            columns = measure.read_columns(self.workdir / "start.txt", ["fb"])
            edges = measure.crossings(columns["time"], columns["fb"], self.vdd / 2)
            if edges.size:
                return float(edges[0])
        raise measure.MeasureError("the feedback divider gave no edge in 25 ns")

    def closed_loop(self, band, vlock, first_fb, stop_ns, nodes, norton=False, phase_ns=1.0, name="loop"):
        step = 1.0 / (2 * N_INT * F_REF * VCO_STEPS)
        if isinstance(phase_ns, (list, tuple)):
            delay = [first_fb + index / F_REF + shift * 1e-9 for index, shift in enumerate(phase_ns)]
        else:
            delay = first_fb + phase_ns * 1e-9
        deck = self.loop_deck("* closed loop", band, vlock, delay, nodes, norton, name, [
            "save v(refclk) v(fb) v(ck) v(ck90) v(vctrl) i(vsupply)",
            f"tran {step:.3e} {stop_ns}n 0 {step:.3e}",
            "wrdata loop.txt v(refclk) v(fb) v(ck) v(ck90) v(vctrl) i(vsupply)",
        ])
        text = self.run(name, deck.replace("wrdata loop.txt", f"wrdata {name}.txt"))
        self.loop_stepped = stepped(text)
        columns = measure.read_columns(self.workdir / f"{name}.txt", ["refclk", "fb", "ck", "ck90", "vctrl", "isupply"])
        # a failed operating point drops the preset without an error
        if abs(columns["vctrl"][0] - vlock) > 0.01:
            raise measure.MeasureError(f"vctrl starts at {columns['vctrl'][0]:.3f} V, not at the preset {vlock:.3f} V")
        return columns


    # whole IP from its preset with the reference at delay, and the given control lines
    def loop_deck(self, title, band, vlock, delay, nodes, norton, name, control):
        return "\n".join([
            title,
            self.includes(),
            self.top(),
            self.controls(band, TRIM, N_INT - 8),
            *self.reference(delay, norton),
            f".ic v(vctrl)={vlock} {self.kick(nodes)}",
            self.mmd_start(),
            self.hint_file(name, self.held(nodes)),
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            *control,
            ".endc",
            ".end",
        ])

    # closed loop run on until the phase error has settled, through ngspice's pipe
    def closed_loop_settled(self, band, vlock, first_fb, nodes, norton=False, name="loop"):
        step = 1.0 / (2 * N_INT * F_REF * VCO_STEPS)
        delay = first_fb + 1e-9
        deck = self.loop_deck("* closed loop until settled", band, vlock, delay, nodes, norton, name, [])
        (self.workdir / f"{name}.sp").write_text(deck)
        signals = "v(refclk) v(fb) v(ck) v(ck90) v(vctrl) i(vsupply)"
        keys = ["refclk", "fb", "ck", "ck90", "vctrl", "isupply"]
        pipe = settle.Pipe(self.workdir, f"{name}.sp", self.workdir / f"{name}.log")
        try:
            pipe.send(f"save {signals}")
            pipe.send(f"stop when time > {delay + WHOLE_FIRST / F_REF:.6e}")
            text = pipe.send(f"tran {step:.3e} {delay + (WHOLE_MOST + 2) / F_REF:.6e} 0 {step:.3e}")
            # the same operating point failure as in run(), so whole() tries the next kick
            if any(mark in text for mark in OP_FAILURES):
                raise OperatingPointError(f"ngspice found no operating point for {name}")
            cycles = WHOLE_FIRST
            while True:
                pipe.send(f"wrdata {name}.txt {signals}")
                columns = measure.read_columns(self.workdir / f"{name}.txt", keys)
                if abs(columns["vctrl"][0] - vlock) > 0.01:
                    raise measure.MeasureError(f"vctrl starts at {columns['vctrl'][0]:.3f} V, not at the preset {vlock:.3f} V")
                ref = measure.crossings(columns["time"], columns["refclk"], self.vdd / 2)
                fb = measure.crossings(columns["time"], columns["fb"], self.vdd / 2)
                edges, errors = settle.cycle_errors(ref, fb, columns["time"][-1])
                ck = measure.crossings(columns["time"], columns["ck"], self.vdd / 2)
                ck = ck[ck >= edges[-11]] if edges.size >= 11 else ck
                rate = measure.frequency_error_ppm(ck, N_INT * F_REF) if ck.size > 2 else float("inf")
                done = (not np.any(np.isnan(errors))
                        and measure.settled(errors, rate, phase_limit=None, window=settle.AVERAGE,
                                            drift_limit=settle.DRIFT))
                last = errors[-1] * 1e12 if errors.size else float("nan")
                print(f"loop: cycle {cycles}, error {last:.2f} ps, {rate:.2f} ppm" + (", settled" if done else ""),
                      flush=True)
                if done:
                    break
                if cycles >= WHOLE_MOST:
                    raise measure.MeasureError(f"not settled after {cycles} reference cycles: error {last:.2f} ps")
                cycles += WHOLE_CHECK
                pipe.send("delete all")
                pipe.send(f"stop when time > {delay + cycles / F_REF:.6e}")
                pipe.send("resume")
        finally:
            pipe.close()
            self.cpu = settle.cpu_seconds()
        self.settled_cycles = cycles
        self.static_offset_s = float(np.mean(errors[-settle.AVERAGE:]))
        return columns

    # CK frequency of one band at one vctrl with the whole feedback path as its load
    def fit_point(self, band, vctrl):
        for index, nodes in enumerate(KICKS[:2]):
            try:
                return self.fit_point_once(band, vctrl, nodes)
            except OperatingPointError:
                if index == 1:
                    raise
                print(f"loop: no operating point at band {band}, {vctrl} V; kicking outp alone", flush=True)

    def fit_point_once(self, band, vctrl, nodes):
        step = 1.0 / (2 * N_INT * F_REF * VCO_STEPS)
        name = f"fit_b{band}_v{int(round(vctrl * 10000))}"
        lines = [
            f"* whole feedback path, band {band}, vctrl {vctrl:.4f}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'cells' / 'mmd.spice'}",
            f"vsupply vdd 0 {self.vdd}",
            "xbias bias_en ibias_vco ibias_div ibias_ck ibias_ck90 ibias_fb ibias_dmy ibias_cp",
            "+ vtap0 vtap1 vtap2 vtap3 vtap4 vbias_var vdd 0 bias",
            "xvco outp outn vctrl band0 band1 band2 band3 ibias_vco vbias_var vdd 0 vco",
            "xcoil outp outn vdd 0 coil",
            "rcp ibias_cp 0 10k",
            *self.divq_include(),
            *QUADRATURE,
            *FEEDBACK,
            f"cck ck 0 {CK_LOAD}",
            f"cck90 ck90 0 {CK_LOAD}",
            self.controls(band, TRIM, N_INT - 8),
            f"vtune vctrl 0 {vctrl:.5f}",
            f".ic {self.kick(nodes, top_level=True)}",
            "* Start the MMD's dynamic nodes low, because at ff the operating point fails on them.",
            blocks.mmd_start(),
            ".options method=trap",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            f"tran {step:.3e} {FIT_NS}n {FIT_NS - FIT_WINDOW_NS}n {step:.3e}",
            f"wrdata {name}.txt v(ck)",
            ".endc",
            ".end",
        ]
        text = self.run(name, "\n".join(lines))
        self.fit_solution = solution(text)
        columns = measure.read_columns(self.workdir / f"{name}.txt", ["ck"])
        edges = measure.crossings(columns["time"], columns["ck"], self.vdd / 2)
        # take the last edges only, because at ss the tank is still starting early in the window
        if edges.size < FIT_EDGES:
            raise measure.MeasureError(f"{name}: only {edges.size} CK edges in the last {FIT_WINDOW_NS} ns")
        return {"f_ck_hz": measure.frequency(edges[-FIT_EDGES:])}

    # fit set: band nearest 1.2 GHz at 0.85 V, its tuning and delays, and the pump and filter for the model
    def fit_set(self):
        context = blocks.Context(self.header, self.netlist, self.workdir / "blocks", self.vdd, self.corner,
                                 os.environ.get("SIGNOFF_TEMP", "27"))
        target = 2 * N_INT * F_REF
        at_middle = {}

        # one band a deck, so that the band search runs one ngspice at a time
        def measure_band(code):
            row = blocks.measure_vco(context, [code], SEARCH_VCTRL)["f_vco_hz"][0]
            at_middle[code] = float(np.mean(row))
            print(f"loop: band {code} gives {at_middle[code] / 1e9:.5f} GHz at 0.85 V", flush=True)

        for code in (7, 8):
            measure_band(code)
        spacing = at_middle[7] - at_middle[8]
        if spacing <= 0:
            raise measure.MeasureError("band 8 is not slower than band 7")

        # step by the measured band spacing until the nearest band is measured
        for _ in range(16):
            band = min(at_middle, key=lambda code: abs(at_middle[code] - target))
            guess = int(min(15, max(0, round(band + (at_middle[band] - target) / spacing))))
            if guess in at_middle:
                break
            measure_band(guess)
        band = min(at_middle, key=lambda code: abs(at_middle[code] - target))

        vco = blocks.measure_vco(context, [band], blocks.VCTRL_POINTS)
        vctrl = np.array(vco["vctrl_v"])
        f_vco = np.array(vco["f_vco_hz"][0])
        vlock = measure.solve_curve(vctrl, f_vco, target)
        delays = blocks.measure_delays(context, band, vlock)
        pump = blocks.measure_pump(context)

        # Check the fitted curve against the whole feedback path at the lock voltage. The point runs
        # at the tuning decks' step, so the same correction brings it to zero step. The ten transistor
        # cycles run at that step too, so their preset comes from the uncorrected readings.
        check = self.fit_point(band, vlock)
        _, _, coefficient = context.step_check()
        f_whole = float(measure.step_corrected(2 * check["f_ck_hz"], blocks.TUNING_STEP, coefficient))
        vlock_whole = shifted_lock(vctrl, f_vco, vlock, f_whole, target)
        f_step = np.array(vco["f_vco_step_hz"][0])
        vlock_preset = shifted_lock(vctrl, f_step, vlock, 2 * check["f_ck_hz"], target)
        print(f"loop: band {band} locks at {vlock:.4f} V on its fitted curve, and at {vlock_whole:.4f} V "
              f"with the whole feedback path ({(vlock_whole - vlock) * 1e3:.1f} mV); the transistor cycles "
              f"start from {vlock_preset:.4f} V", flush=True)
        print("loop: block runs of the fit set took " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in
                                                              context.cpu.items()) + " CPU seconds", flush=True)
        if not vctrl[0] <= vlock_preset <= vctrl[-1]:
            raise measure.MeasureError(f"the lock point {vlock_preset:.3f} V of band {band} is outside the control range")
        return {
            "band": band,
            "vco": vco,
            "vctrl_v": vctrl,
            "f_vco_hz": f_vco,
            "vlock": vlock,
            "vlock_whole": vlock_whole,
            "vlock_preset": vlock_preset,
            "delay": delays,
            "pump": pump,
            "filter": self.filter_values(),
        }

    # fit set: Rz, C1 and C2 of the filter from its admittance at three frequencies
    def filter_values(self):
        frequencies = (1e6, 1e7, 1e8)
        deck = "\n".join([
            "* filter admittance",
            f".include {self.header}",
            f".include {self.netlist}",
            f"vsupply vdd 0 {self.vdd}",
            "xlpf vctrl force vdd 0 lpf",
            "vforce force 0 0",
            "vtune vctrl 0 dc 0.85 ac 1",
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "ac dec 1 1e4 1e8",
            "wrdata filter.txt real(i(vtune)) imag(i(vtune))",
            ".endc",
            ".end",
        ])
        self.run("filter", deck)
        data = np.loadtxt(self.workdir / "filter.txt", ndmin=2)
        if data.shape[0] != 5:
            raise measure.MeasureError(f"filter sweep gave {data.shape[0]} points, 5 expected")
        admittance = {round(row[0]): -(row[1] + 1j * row[2]) for row in data}
        return measure.filter_rc(frequencies, [admittance[round(f)] for f in frequencies])

    # ten reference cycles of the whole IP in lock after a pre-roll, then a lead and a lag
    def ten_cycles(self, band, vlock, ref_lag):
        for index, nodes in enumerate(KICKS):
            try:
                first_fb = self.first_feedback(band, vlock, nodes, NORTON[index])
                break
            except OperatingPointError as error:
                if index == len(KICKS) - 1:
                    raise
                print(f"loop: {error}; starting again with .ic on {KICKS[index + 1]}", flush=True)
        norton = NORTON[index]
        period = 1.0 / F_REF
        aligned = -ref_lag
        last = PREROLL + TEN_CYCLES
        print(f"loop: first feedback edge at {first_fb * 1e9:.3f} ns; {PREROLL} cycles of pre-roll, ten cycles "
              f"in lock, then the reference {NUDGE * 1e12:.0f} ps early and {NUDGE * 1e12:.0f} ps late", flush=True)

        # one run: pre-roll, the ten measured cycles, a lead edge and a lag edge
        shifts = [0.0] * (last + 1) + [-NUDGE, NUDGE]
        stop = first_fb + (last + 2) * period + NUDGE + READ_TO + 0.2e-9
        columns = self.closed_loop(band, vlock, first_fb, stop * 1e9, nodes, norton,
                                   [(aligned + shift) * 1e9 for shift in shifts], "tencycle")
        way = {False: "directly", True: "only by gmin or source stepping"}
        print(f"loop: the start run found its operating point {way[self.start_stepped]}, "
              f"the ten-cycle run {way[self.loop_stepped]}", flush=True)
        ref = measure.crossings(columns["time"], columns["refclk"], self.vdd / 2)
        fb = measure.crossings(columns["time"], columns["fb"], self.vdd / 2)
        if ref.size != len(shifts):
            raise measure.MeasureError(f"the ten-cycle run has {ref.size} reference edges, {len(shifts)} expected")
        ck = measure.crossings(columns["time"], columns["ck"], self.vdd / 2)
        by_cycle = [measure.frequency_error_ppm(ck[(ck >= start) & (ck <= stop)], N_INT * F_REF)
                    for start, stop in zip(ref[:-1], ref[1:])]
        print("loop: CK error by reference cycle, ppm: " + " ".join(f"{ppm:.0f}" for ppm in by_cycle), flush=True)
        values = {f"tencycle_{name}": value for name, value in figures(columns, self.vdd, TEN_CYCLES, PREROLL).items()}
        values["tencycle_op_stepped"] = int(self.start_stepped) + int(self.loop_stepped)
        values["tencycle_count_err"] = measure.count_error(ref, fb, ref[PREROLL] - period / 2, ref[last] + period / 2)
        values["tencycle_start_err_ps"] = values.pop("tencycle_init_err_ps")
        values["tencycle_first_err_ps"] = float(measure.phase_errors(ref[PREROLL:PREROLL + 3], fb)[0]) * 1e12

        # take each nudge's change of CK frequency against the cycle before it
        def after(edge):
            return measure.frequency_error_ppm(ck[(ck >= edge + READ_FROM) & (ck <= edge + READ_TO)], N_INT * F_REF)

        for name, index in (("lead", last + 1), ("lag", last + 2)):
            change = after(ref[index]) - after(ref[index - 1])
            values[f"tencycle_{name}_dppm"] = change
            # a late feedback edge must speed CK up
            right = change > 0 if name == "lead" else change < 0
            values[f"tencycle_{name}_sign_ok"] = int(right)
        return values


def shifted_lock(vctrl, freq, point, measured, target):
    """Lock voltage of a tuning curve moved by the offset of a point measured at point."""
    offset = measured - measure.pchip(vctrl, freq, [point])[0]
    return measure.solve_curve(vctrl, np.asarray(freq, dtype=float) + offset, target)


def logic_power_mw():
    """The logic's power from the stock flow's report, as make flow keeps it"""
    found = re.findall(r"^power_mw = (\S+)\s*$", LOGIC_POWER.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{LOGIC_POWER.name} holds {len(found)} power_mw lines, one expected")
    return float(found[0])


def figures(columns, vdd, cycles=10, first=None):
    ref = measure.crossings(columns["time"], columns["refclk"], vdd / 2)
    fb = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    if first is None:
        first = ref.size - cycles - 1
    if first < 0 or ref.size < first + cycles + 1:
        raise measure.MeasureError(f"only {ref.size} reference edges")
    opening = measure.phase_errors(ref[:3], fb)
    ref = ref[first:first + cycles + 1]
    start, stop = ref[0], ref[-1]
    lock_err = measure.lock_error(ref, fb, cycles)
    ck = measure.crossings(columns["time"], columns["ck"], vdd / 2)
    ck = ck[(ck >= start) & (ck <= stop)]
    freq_err = measure.frequency_error_ppm(ck, N_INT * F_REF)
    # supply current is negative into the IP from ngspice's source convention
    power = measure.average_power(columns["time"], -columns["isupply"], vdd, start, stop)
    return {
        "lock_err_ps": lock_err * 1e12,
        "freq_err_ppm": abs(freq_err),
        "power_analog_mw": power * 1e3,
        "power_mw": power * 1e3 + logic_power_mw(),
        "init_err_ps": float(opening[0]) * 1e12 if opening.size else float("nan"),
    }


def whole(bench, stop_ns):
    try:
        print(f"loop: corner {bench.corner}, searching the band", flush=True)
        band, vlock = bench.tune()
        for index, nodes in enumerate(KICKS):
            try:
                first_fb = bench.first_feedback(band, vlock, nodes, NORTON[index])
                if stop_ns:
                    print(f"loop: first feedback edge at {first_fb * 1e9:.3f} ns, "
                          f"closing the loop for {stop_ns:.0f} ns", flush=True)
                    columns = bench.closed_loop(band, vlock, first_fb, stop_ns, nodes, NORTON[index])
                else:
                    print(f"loop: first feedback edge at {first_fb * 1e9:.3f} ns, closing the loop until the "
                          f"means of two {settle.AVERAGE}-cycle windows agree within {settle.DRIFT * 1e12:.0f} ps, "
                          f"{WHOLE_MOST} cycles at most", flush=True)
                    columns = bench.closed_loop_settled(band, vlock, first_fb, nodes, NORTON[index])
                break
            except OperatingPointError as error:
                if index == len(KICKS) - 1:
                    raise
                print(f"loop: {error}; starting again with .ic on {KICKS[index + 1]}", flush=True)
        values = figures(columns, bench.vdd)
    except measure.MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    print(f"band = {band}")
    if not stop_ns:
        print(f"settle_cycles = {bench.settled_cycles}")
        print(f"static_offset_ps = {bench.static_offset_s * 1e12:.4g}")
    print(f"vctrl_preset_v = {vlock:.4f}")
    print(f"vctrl_final_v = {float(np.mean(columns['vctrl'][-200:])):.4f}")
    for name, value in values.items():
        measure.finite(name, value)
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {bench.cpu / 60:.2f}")
    return 0


def feedback_delay(fit):
    # the fbclk buffer is a copy of the CK buffer
    return fit["delay"]["div2_s"] + fit["delay"]["ckbuf_s"] + fit["delay"]["mmd_s"]


def plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"cannot write {type(value).__name__} to JSON")


def blocks_json(bench, fit, ref_lag):
    # thin the pump sweep to the model's table length
    pump = dict(fit["pump"])
    while len(pump["vctrl_v"]) > MODEL_TABLE:
        for key in ("vctrl_v", "up_a", "dn_a"):
            pump[key] = pump[key][::2]
    return {
        "corner": bench.corner,
        "vdd": bench.vdd,
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "vco": fit["vco"],
        "cp": pump,
        "filter": fit["filter"],
        "delay": {"refbuf_s": ref_lag, **fit["delay"]},
    }


def model_step(bench, fit, ref_lag, after):
    """The same fraction step in the model, fitted from this run's own fit set."""
    model = ROOT / "model"
    for script in ("fit.py", "sim.py"):
        if not (model / script).exists():
            raise measure.MeasureError(f"model/{script} is missing, so the comparison cannot run")

    # the detector's charge and the force path, which the model reads although the step does not use them
    temp = os.environ.get("SIGNOFF_TEMP", "27")
    context = blocks.Context(bench.header, bench.netlist, bench.workdir / "blocks", bench.vdd, bench.corner, temp)
    pfd = detector_table(bench, temp, fit)
    force = blocks.measure_force(context, fit["vco"]["vctrl_cap_f"])
    contents = blocks_json(bench, fit, ref_lag)
    contents.update(pfd=pfd, force=force)
    blocks_file = bench.workdir / "blocks.json"
    blocks_file.write_text(json.dumps(contents, indent=1, default=plain))
    params = bench.workdir / "model_params.txt"
    out = bench.workdir / "model"
    commands = [
        [sys.executable, str(model / "fit.py"), str(blocks_file), str(params)],
        [sys.executable, str(model / "sim.py"), "--params", str(params), "--case", "step_from_lock",
         "--band", str(fit["band"]), "--trim", str(TRIM), "--vctrl0", f"{fit['vlock']:.5f}",
         "--n0", str(N_INT), "--n1", f"{settle.N_STEP:.7f}", "--step-us", f"{MODEL_STEP * 1e6:.3f}",
         "--after-us", f"{after * 1e6:.3f}", "--out", str(out)],
    ]
    for command in commands:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
        (bench.workdir / f"{Path(command[1]).stem}.log").write_text(result.stdout + result.stderr)
        # The comparison uses the 64-cycle average of the model's record, so a model run whose own
        # lock criterion has not passed by the end still counts, and the bench says so.
        if result.returncode != 0 and result.stderr.strip() == "sim: no value for settle_us":
            print("loop: the model's own lock criterion did not pass in the run; its record is still compared",
                  flush=True)
        elif result.returncode != 0:
            raise measure.MeasureError(f"{Path(command[1]).name} failed: {result.stderr.strip()[-300:]}")
    table = np.genfromtxt(out / "step_from_lock.csv", delimiter=",", names=True)
    if table.size < 2 or "t_s" not in table.dtype.names or "phase_err_s" not in table.dtype.names:
        raise measure.MeasureError("the model's step_from_lock.csv lacks t_s or phase_err_s")
    return table["t_s"], table["phase_err_s"], step_time(result.stdout)


def detector_table(bench, temp, fit):
    """Detector charge over the modulator's phase range from the lock voltage, as bench model reads it."""
    context = blocks.Context(bench.header, bench.netlist, bench.workdir / "detector", bench.vdd, bench.corner, temp)
    return blocks.measure_detector(context, vctrl=fit["vlock"], vctrl_cap=fit["vco"]["vctrl_cap_f"])["pfd"]


def step_time(text):
    """Time of the model's N step (s) from its log line."""
    found = re.findall(r"pll_model: N stepped from \S+ to \S+ at ([0-9.eE+-]+) us", text)
    if len(found) != 1:
        raise measure.MeasureError(f"the model log has {len(found)} N step lines, 1 expected")
    return float(found[0]) * 1e-6


def ci(bench):
    failures = []
    values = {}
    cpu = {}
    started = settle.cpu_seconds()

    def book(part):
        nonlocal started
        now = settle.cpu_seconds()
        cpu[part] = (now - started) / 60
        started = now
        print(f"loop: {part} took {cpu[part]:.2f} CPU minutes", flush=True)

    # fit set
    try:
        print(f"loop: corner {bench.corner}, fit set", flush=True)
        fit = bench.fit_set()
        kvco = measure.pchip(fit["vctrl_v"], fit["f_vco_hz"], [fit["vlock"] + 0.01])[0] \
            - measure.pchip(fit["vctrl_v"], fit["f_vco_hz"], [fit["vlock"] - 0.01])[0]
        values.update(band=fit["band"], vctrl_lock_v=fit["vlock"], kvco_lock_mhz_v=kvco / 0.02 / 1e6,
                      divider_delay_ps=feedback_delay(fit) * 1e12,
                      fit_whole_mv=(fit["vlock_whole"] - fit["vlock"]) * 1e3,
                      vco_load_cap_ff=fit["vco"]["load_cap_f"] * 1e15,
                      vco_step_shift_ppm=fit["vco"]["step_shift_ppm"],
                      vco_step_correction_ppm=fit["vco"]["step_correction_ppm"])
    except measure.MeasureError as error:
        print(f"loop: fit set: {error}", file=sys.stderr)
        return 1
    book("fit")

    # settling run and the fraction step in one deck
    ref_lag = None
    try:
        tuning = (fit["vctrl_v"], fit["f_vco_hz"])
        delay = feedback_delay(fit)
        header = solver_header(bench.workdir, bench.header)
        settled, stepped = settle.run(bench.workdir, header, bench.netlist, bench.vdd, tuning,
                                      fit["vco"]["vctrl_cap_f"], delay,
                                      bench.controls(fit["band"], TRIM, N_INT - 8),
                                      lambda line: print(f"loop: {line}", flush=True))
        errors = settled["errors"]
        values.update(settle_lock_err_ps=float(np.max(np.abs(errors[-10:]))) * 1e12,
                      settle_freq_err_ppm=abs(settled["rate_ppm"]), settle_cycles=settled["cycles"],
                      static_offset_ps=settled["offset_s"] * 1e12,
                      settle_init_err_ps=float(errors[0]) * 1e12)
        edges = settled["edges"]
        ref_lag = float(np.median(edges - settle.FIRST_REF - np.round((edges - settle.FIRST_REF) * F_REF) / F_REF))
        values["refbuf_lag_ps"] = ref_lag * 1e12
        transistor = stepped["response"]
        if transistor is None:
            failures.append(f"fraction step: {stepped['error']}")
        else:
            step_edge = stepped["step_edge"]
            values.update(step_peak_raw_ps=transistor["peak_raw_s"] * 1e12,
                          step_peak_avg_ps=transistor["peak_avg_s"] * 1e12, step_settle_us=transistor["settle_s"] * 1e6)
    except (measure.MeasureError, subprocess.CalledProcessError) as error:
        failures.append(f"settling run: {error}")
        transistor = settled = None
    book("settle")

    # split the deck's CPU at the fraction step
    if settled is not None:
        cpu["step"] = max(0.0, cpu["settle"] - settled["cpu_s"] / 60)
        cpu["settle"] -= cpu["step"]
        print(f"loop: {cpu['settle']:.2f} CPU minutes to settle, {cpu['step']:.2f} after the step", flush=True)

    # the same step in the model
    if transistor is not None:
        try:
            # run the model 2 us longer, so that a slower settling still ends inside its record
            after = stepped["ref"][-1] - step_edge + 2e-6
            times, model_errors, model_step_time = model_step(bench, fit, ref_lag, after)

            # judge the model on the transistor record's length, or on its whole record if it is still moving
            same = times <= model_step_time + (stepped["ref"][-1] - step_edge)
            try:
                model = measure.step_response(times[same], model_errors[same], model_step_time, settle.AVERAGE)
            except measure.MeasureError:
                model = measure.step_response(times, model_errors, model_step_time, settle.AVERAGE)
            values.update(model_peak_raw_ps=model["peak_raw_s"] * 1e12, model_peak_avg_ps=model["peak_avg_s"] * 1e12,
                          model_settle_us=model["settle_s"] * 1e6,
                          cmp_peak_pct=measure.percent_of(model["peak_avg_s"], transistor["peak_avg_s"]),
                          cmp_settle_pct=measure.percent_of(model["settle_s"], transistor["settle_s"]))
        except measure.MeasureError as error:
            failures.append(f"comparison: {error}")
            model = None

        # final 64-cycle mean error of both runs beside the agreement rows
        values["step_final_mean_ps"] = transistor["final_s"] * 1e12
        if model is not None:
            values.update(model_final_mean_ps=model["final_s"] * 1e12,
                          cmp_final_mean_ps=(model["final_s"] - transistor["final_s"]) * 1e12)
    book("model")

    # ten transistor cycles
    if ref_lag is not None:
        try:
            # Guess the operating point from the settling run and the fit point, the settling run first,
            # because the fit point holds the pump's bias input on a resistor.
            bench.hints = {}
            bench.add_hints(solution((bench.workdir / "settle.log").read_text(errors="replace")))
            bench.add_hints(bench.fit_solution)
            values.update(bench.ten_cycles(fit["band"], fit["vlock_preset"], ref_lag))
        except measure.MeasureError as error:
            failures.append(f"ten cycles: {error}")
    else:
        failures.append("ten cycles: not run, because the settling run gave no receiver delay to align the reference")
    book("tencycle")

    # lock rows from the settling run, power from the whole IP
    print("loop: lock_err_ps and freq_err_ppm are the settling run's (fitted oscillator and dividers around the "
          "transistor detector, pump, filter, bias and receiver)", flush=True)
    print("loop: tencycle_* figures are the ten cycles of the whole IP on transistors, and power_mw is their "
          f"supply power plus {logic_power_mw():.2f} mW for the logic from the stock flow "
          f"({LOGIC_POWER.name})", flush=True)
    print("loop: step_final_mean_ps and model_final_mean_ps are the 64-cycle mean phase error at the end of the "
          "fraction step's record, less the mean before the step, on transistors and in the model, and "
          "cmp_final_mean_ps is the model's less the transistors'", flush=True)
    if "settle_lock_err_ps" in values:
        values["lock_err_ps"] = values["settle_lock_err_ps"]
        values["freq_err_ppm"] = values["settle_freq_err_ppm"]
    if "tencycle_power_mw" in values:
        values["power_analog_mw"] = values.pop("tencycle_power_analog_mw")
        values["power_mw"] = values.pop("tencycle_power_mw")

    for name, value in values.items():
        measure.finite(name, value)
        print(f"{name} = {value:.4g}")
    for part, minutes in cpu.items():
        print(f"cpu_{part}_min = {minutes:.2f}")
    print(f"cpu_min = {sum(cpu.values()):.2f}")
    for failure in failures:
        print(f"loop: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="closed loop: fit set, settling run and ten transistor cycles")
    parser.add_argument("--whole", action="store_true", help="run the whole transistor loop instead")
    parser.add_argument("--stop-ns", type=float, default=0.0,
                        help="length of the whole loop run; 0 runs it until the phase error has settled")
    parser.add_argument("--stage", choices=("full", "vco", "div2"), default="full",
                        help="with --whole, which blocks are transistors: full, or the oscillator alone (vco), "
                             "or the oscillator with the quadrature divider and buffers (div2)")
    args = parser.parse_args()

    vdd = float(env("SIGNOFF_VDD"))
    bench = Bench(env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), vdd,
                  env("SIGNOFF_CORNER", "tt"), args.stage)
    if args.whole:
        return whole(bench, args.stop_ns)
    return ci(bench)


if __name__ == "__main__":
    sys.exit(main())
