#!/usr/bin/env python3
"""Mismatch shares of the quadrature divider"""
import argparse
import itertools
import os
import re
import resource
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "shares"
MODELS = WORK / "models"
RECORD = ROOT / "doc" / "runs" / "divq-shares.rst"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODEL_FILES = ("models_fet.spice", "models_resistors.spice", "models_capacitors.spice")
WRAPPERS = KIT / "rescap" / "sky130_fd_pr__model__res.model.spice"
PARALLEL = 3
RUN_MINUTES = 10
FIGURES = ("iq_err_deg", "iq_mean_deg", "iq_split_deg")
LINEAR = ("iq_mean_deg", "iq_split_deg")
ALL_ON, ALL_OFF = "all on", "all off"

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
LOAD_RES = "sky130_fd_pr__res_high_po_2p85"
BIAS_RES = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"
KINDS = {NFET: "fet", LVT: "fet", PFET: "fet", LOAD_RES: "resistor", BIAS_RES: "resistor", MIM: "capacitor"}
RAILS = {NFET: "vss", LVT: "vss", PFET: "vdd"}

# Buffers ({b}, with the latch outputs {i} that feed it) and sides ({s}, with the other side {o})
BUFFERS = (("ck", "i"), ("ck90", "q"))
SIDES = (("p", "n"), ("n", "p"))

# Pins are a transistor's gate, its two channel nets in either order and its bulk ({r}, the model's
# rail), a resistor chain's two ends in either order and its substrate, or a capacitor's two plates
# in either order. Nets are those of the extracted divq.
RULES = (
    ("master data pair", (LVT,), ("q{s}", "i{s}", "xdiv2_master_track", "{r}")),
    ("master hold pair", (LVT,), ("i{o}", "i{s}", "xdiv2_master_hold", "{r}")),
    ("master clock pair", (LVT,), ("gate_p", "xdiv2_master_track", "xdiv2_master_tail", "{r}")),
    ("master clock pair", (LVT,), ("gate_n", "xdiv2_master_hold", "xdiv2_master_tail", "{r}")),
    ("slave data pair", (LVT,), ("i{o}", "q{s}", "xdiv2_slave_track", "{r}")),
    ("slave hold pair", (LVT,), ("q{o}", "q{s}", "xdiv2_slave_hold", "{r}")),
    ("slave clock pair", (LVT,), ("gate_n", "xdiv2_slave_track", "xdiv2_slave_tail", "{r}")),
    ("slave clock pair", (LVT,), ("gate_p", "xdiv2_slave_hold", "xdiv2_slave_tail", "{r}")),
    ("latch tails and bias diode", (NFET,), ("ibias_div", "xdiv2_master_tail", "vss", "{r}")),
    ("latch tails and bias diode", (NFET,), ("ibias_div", "xdiv2_slave_tail", "vss", "{r}")),
    ("latch tails and bias diode", (NFET,), ("ibias_div", "ibias_div", "vss", "{r}")),
    ("latch load resistors", (LOAD_RES,), ("vdd", "i{s}", "vss")),
    ("latch load resistors", (LOAD_RES,), ("vdd", "q{s}", "vss")),
    ("clock coupling capacitors and bias resistors", (MIM,), ("clk{s}", "gate_{s}")),
    ("clock coupling capacitors and bias resistors", (MIM,), ("xdiv2_clock_bias", "vss")),
    ("clock coupling capacitors and bias resistors", (BIAS_RES,), ("gate_{s}", "xdiv2_clock_bias", "vss")),
    ("clock coupling capacitors and bias resistors", (BIAS_RES,), ("vdd", "xdiv2_clock_bias", "vss")),
    ("clock coupling capacitors and bias resistors", (BIAS_RES,), ("xdiv2_clock_bias", "vss", "vss")),
    ("buffer coupling capacitors and bias diodes", (MIM,), ("{i}{s}", "{b}_bias_{s}")),
    ("buffer coupling capacitors and bias diodes", (NFET,), ("ibias_{b}", "ibias_{b}", "vss", "{r}")),
    ("buffer first stage inverters", (NFET, PFET), ("{b}_bias_{s}", "xbuf{b}_first_{s}", "{r}", "{r}")),
    ("buffer first stage feedback resistors", (BIAS_RES,), ("xbuf{b}_first_{s}", "{b}_bias_{s}", "vss")),
    ("buffer second stage", (NFET, PFET), ("xbuf{b}_first_{s}", "xbuf{b}_second_{s}", "{r}", "{r}")),
    ("buffer keepers", (NFET, PFET), ("xbuf{b}_second_{o}", "xbuf{b}_second_{s}", "{r}", "{r}")),
    ("buffer third stage", (NFET, PFET), ("xbuf{b}_second_{s}", "xbuf{b}_third_{s}", "{r}", "{r}")),
    ("buffer output driver", (NFET, PFET), ("xbuf{b}_third_p", "{b}", "{r}", "{r}")),
)

# The bench reads the load buffers' schematic into its own deck, so they are grouped by that subcircuit
LOAD_SUBCKT = "cml2cmos_core"
LOAD_GROUP = "load buffers (fbclk and dummy)"

GROUPS = tuple(dict.fromkeys([rule[0] for rule in RULES] + [LOAD_GROUP]))

FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$")
TROUBLE = re.compile(r"(?im)^\s*(error|warning|fatal)\b|failed!|aborted|timestep too small|singular matrix")


def say(text):
    print(f"divq-shares: {text.replace('``', '')}", flush=True)


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


# Model copies with a mismatch switch per device

def write_models():
    MODELS.mkdir(parents=True, exist_ok=True)
    switched = set()
    for name in MODEL_FILES:
        source = KIT / "continuous" / name
        lines = source.read_text().split("\n")
        blocks, start = [], None
        for number, line in enumerate(lines):
            word = line.split()[0].lower() if line.split() else ""
            if word == ".subckt":
                start = number
            elif word == ".ends" and start is not None:
                blocks.append((start, number))
                start = None
        for first, last in blocks:
            if not any(re.search(r"(?i)\bMC_MM_SWITCH\b", line) for line in lines[first:last + 1]):
                continue
            lines[first] += " mm=1"
            for number in range(first + 1, last + 1):
                lines[number] = re.sub(r"(?i)\bMC_MM_SWITCH\b", "(MC_MM_SWITCH*mm)", lines[number])
            switched.add(lines[first].split()[1].lower())
        header = (f"* Generated by bench/divq_shares.py from {source}: every subcircuit with a mismatch term\n"
                  "* takes an instance parameter mm (default 1) that scales MC_MM_SWITCH.\n")
        (MODELS / name).write_text(header + "\n".join(lines))
    return switched


def read_wrappers():
    """{wrapper: (model, width)} for the kit's fixed-width resistors, which pass no parameter but l and mult."""
    text = WRAPPERS.read_text()
    found = {}
    pattern = (r"(?im)^\.subckt\s+(\S+)\s+r0\s+r1\s+sub\s+mult=1\s+l=1\s*\n"
               r"x0\s+r0\s+r1\s+sub\s+(\S+)\s+l=l\s+w=(\S+)\s+mult=mult\s*\n\.ends\b")
    for wrapper, model, width in re.findall(pattern, text):
        found[wrapper.lower()] = (model.lower(), width)
    return found


# Netlist parsing

def device_lines(text):
    """(line number, name, nets, model, parameters) of each kit device, with the subcircuit it sits in."""
    found, inside = [], None
    for number, line in enumerate(text.split("\n")):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            continue
        if words[0].lower() == ".ends":
            inside = None
            continue
        if words[0][0] in "*+." or not words[0][0].lower() == "x":
            continue
        place = next((index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
        if place is None:
            continue
        parameters = dict(word.lower().split("=", 1) for word in words[place + 1:])
        found.append({"line": number, "name": words[0].lower(), "nets": [net.lower() for net in words[1:place]],
                      "model": words[place].lower(), "parameters": parameters, "subckt": inside})
    return found


def resistor_chains(devices):
    """Join resistor segments through Magic's unnamed nets and give each segment its chain's two ends."""
    resistors = [device for device in devices if KINDS.get(device["model"]) == "resistor"]
    touches = {}
    for device in devices:
        ends = device["nets"][:2] if device in resistors else device["nets"]
        for net in ends:
            touches.setdefault(net, []).append(device)
    inner = {net for net, users in touches.items()
             if net.startswith("net_") and len(users) == 2 and all(user in resistors for user in users)}
    seen = set()
    for device in resistors:
        if id(device) in seen:
            continue
        chain, queue = [], [device]
        while queue:
            segment = queue.pop()
            if id(segment) in seen:
                continue
            seen.add(id(segment))
            chain.append(segment)
            queue += [other for net in segment["nets"][:2] if net in inner for other in touches[net]]
        ends = [net for segment in chain for net in segment["nets"][:2] if net not in inner]
        models = {segment["model"] for segment in chain}
        substrates = {segment["nets"][2] for segment in chain}
        if len(ends) != 2 or len(models) != 1 or len(substrates) != 1:
            names = " ".join(segment["name"] for segment in chain)
            raise SystemExit(f"divq-shares: resistor chain {names} has ends {ends}, models {models}")
        for segment in chain:
            segment["ends"] = ends


def signature(model, pins):
    kind = KINDS[model]
    if kind == "fet":
        return (model, pins[0], tuple(sorted(pins[1:3])), pins[3])
    if kind == "resistor":
        return (model, tuple(sorted(pins[:2])), pins[2])
    return (model, tuple(sorted(pins)))


def rule_table():
    table = {}
    for group, models, pins in RULES:
        for model, (buffer, latch), (side, other) in itertools.product(models, BUFFERS, SIDES):
            names = {"b": buffer, "i": latch, "s": side, "o": other, "r": RAILS.get(model, "")}
            key = signature(model, [pin.format(**names) for pin in pins])
            if table.setdefault(key, group) != group:
                raise SystemExit(f"divq-shares: {key} falls in both {table[key]} and {group}")
    return table


def classify(devices, table):
    unmatched = []
    for device in devices:
        if device["subckt"] == LOAD_SUBCKT:
            device["group"] = LOAD_GROUP
            continue
        kind = KINDS.get(device["model"])
        nets = device["nets"]
        if kind == "fet" and len(nets) == 4:
            key = signature(device["model"], [nets[1], nets[0], nets[2], nets[3]])
        elif kind == "resistor" and len(nets) == 3:
            key = signature(device["model"], [*device["ends"], nets[2]])
        elif kind == "capacitor" and len(nets) == 2:
            key = signature(device["model"], nets)
        else:
            key = None
        device["group"] = table.get(key)
        if device["group"] is None:
            unmatched.append(f"{device['name']} {' '.join(nets)} {device['model']}")
    if unmatched:
        raise SystemExit("divq-shares: no rule matches these devices:\n  " + "\n  ".join(unmatched))


def area(device, wrappers):
    parameters = device["parameters"]
    if device["model"] in wrappers:
        width = float(wrappers[device["model"]][1])
    else:
        width = float(parameters["w"])
    return width * float(parameters["l"]) * float(parameters.get("mult", 1))


# Deck copies

def switch_devices(text, devices, wrappers, on):
    """The text with mm set on every kit device, and each fixed-width resistor named by its own model."""
    lines = text.split("\n")
    for device in devices:
        line = lines[device["line"]]
        # Name the model below a fixed-width resistor, since ngspice drops an instance parameter that a
        # subcircuit does not declare without a word, and the wrapper would leave mm at 1
        if device["model"] in wrappers:
            model, width = wrappers[device["model"]]
            if "w" in device["parameters"]:
                raise SystemExit(f"divq-shares: {device['name']} sets w on a fixed-width resistor")
            line = re.sub(rf"(?i)(?<=\s){re.escape(device['model'])}(?=\s|$)", f"{model} w={width}", line, count=1)
        lines[device["line"]] = line + f" mm={1 if device['group'] in on else 0}"
    return "\n".join(lines)


def point_models(deck):
    for name in MODEL_FILES:
        kit = f".include {KIT / 'continuous' / name}"
        if deck.count(kit) != 1:
            raise SystemExit(f"divq-shares: the deck does not include {name} exactly once")
        deck = deck.replace(kit, f".include {MODELS / name}")
    return deck


class Sample:
    def __init__(self, folder):
        self.folder = folder
        self.number = int(folder.name.rsplit("_", 1)[1])
        self.deck = (folder / "run.sp").read_text()
        self.cells = (folder / "cells.spice").read_text()
        self.signoff = dict(FIGURE.findall((folder / "run.log").read_text()))
        if any(name not in self.signoff for name in ("iq_err_deg", "iq_mean_deg")):
            raise SystemExit(f"divq-shares: the sign-off run printed no figures in {folder}")


def add_split(deck):
    """The deck with the half difference of the rise and fall phase errors printed beside their mean."""
    for old, new in (("let mean_iq = 0", "let mean_iq = 0\nlet split_iq = 0"),
                     ("let mean_iq = mean_iq + (iq_rise + iq_fall)/(2*cycles)",
                      "let mean_iq = mean_iq + (iq_rise + iq_fall)/(2*cycles)\n"
                      "let split_iq = split_iq + (iq_rise - iq_fall)/(2*cycles)"),
                     ('echo "iq_mean_deg = $&mean_iq"', 'echo "iq_mean_deg = $&mean_iq"\necho "iq_split_deg = $&split_iq"')):
        if len(re.findall(rf"(?m)^{re.escape(old)}$", deck)) != 1:
            raise SystemExit(f"divq-shares: the bench deck no longer has exactly one line '{old}'")
        deck = re.sub(rf"(?m)^{re.escape(old)}$", lambda match: new, deck)
    return deck


def write_run(folder, sample, devices, wrappers, on, switched):
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("run.log", "measure.log"):
        (folder / old).unlink(missing_ok=True)
    if switched:
        deck = switch_devices(point_models(sample.deck), devices["deck"], wrappers, on)
        cells = switch_devices(sample.cells, devices["cells"], wrappers, on)
    else:
        deck, count = re.subn(r"(?im)^\.param MC_MM_SWITCH=1\s*$", ".param MC_MM_SWITCH=0", sample.deck)
        if count == 0:
            raise SystemExit("divq-shares: the deck sets no MC_MM_SWITCH")
        cells = sample.cells
    # Mark both copies as generated, below the deck's title line
    title, rest = add_split(deck).split("\n", 1)
    note = f"* Generated by bench/divq_shares.py from {sample.folder}, mismatch on: {', '.join(sorted(on)) or 'none'}"
    if not switched:
        note = f"* Generated by bench/divq_shares.py from {sample.folder} with MC_MM_SWITCH=0"
    (folder / "run.sp").write_text(f"{title}\n{note}\n{rest}")
    (folder / "cells.spice").write_text(f"{note}\n{cells}")


def run(folder, environment):
    started = time.time()
    with open(folder / "run.log", "w") as log:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=RUN_MINUTES * 60)
            code = done.returncode
        except subprocess.TimeoutExpired:
            code = "timeout"
    text = (folder / "run.log").read_text(errors="replace")
    figures = dict(FIGURE.findall(text))
    trouble = TROUBLE.search(text)
    if code == "timeout":
        fault = f"no result within {RUN_MINUTES} minutes"
    elif code != 0:
        fault = f"ngspice exit code {code}"
    elif trouble:
        line = text[trouble.start():].split("\n")[0].strip()
        fault = f"ngspice: {line[:120]}"
    elif missing := [name for name in FIGURES if name not in figures]:
        fault = f"no {', '.join(missing)} printed"
    else:
        fault = None
    return {"figures": figures, "fault": fault, "seconds": time.time() - started, "folder": folder}


def run_all(jobs, folders, environment, total, before, parallel=PARALLEL):
    results = {}
    with ThreadPoolExecutor(parallel) as pool:
        waiting = {pool.submit(run, folders[label, sample.number], environment): (label, sample.number)
                   for label, sample, _ in jobs}
        for done, future in enumerate(as_completed(waiting), before + 1):
            label, number = waiting[future]
            result = results[label, number] = future.result()
            figures = result["figures"]
            text = result["fault"] or ", ".join(f"{name} {figures[name]}" for name in FIGURES)
            say(f"{done}/{total} {label}, sample {number}: {text} ({result['seconds']:.0f} s)")
    return results


# Report

def statistics(good, results, nominal):
    labels = [*GROUPS, ALL_ON, ALL_OFF]

    def values(label, name):
        return np.array([float(results[label, number]["figures"][name]) for number in good])

    rows = {label: {"err_rms": np.sqrt(np.mean(values(label, "iq_err_deg") ** 2))} for label in labels}
    check = {}
    for name in LINEAR:
        for label in labels:
            shift = values(label, name) - float(nominal[name])
            rows[label][name] = {"shift": shift, "rms": np.sqrt(np.mean(shift ** 2))}
        total = sum(rows[group][name]["rms"] ** 2 for group in GROUPS)
        for group in GROUPS:
            rows[group][name]["share"] = 100 * rows[group][name]["rms"] ** 2 / total
        residual = rows[ALL_ON][name]["shift"] - sum(rows[group][name]["shift"] for group in GROUPS)
        check[name] = {"sum": total, "all": rows[ALL_ON][name]["rms"] ** 2, "residual": np.sqrt(np.mean(residual ** 2))}
    return rows, check


def table_lines(rows, counts, areas):
    order = sorted(GROUPS, key=lambda group: -rows[group]["iq_mean_deg"]["share"])
    head = ("Group", "Devices", "Area (um2)", "Mean shift rms (deg)", "Share (%)", "Split shift rms (deg)",
            "Split share (%)", "iq_err_deg rms (deg)")

    def cells(label, share):
        mean, split = rows[label]["iq_mean_deg"], rows[label]["iq_split_deg"]
        return (f"{mean['rms']:.4f}", f"{mean['share']:.1f}" if share else "", f"{split['rms']:.4f}",
                f"{split['share']:.1f}" if share else "", f"{rows[label]['err_rms']:.4f}")

    body = [(group, str(counts[group]), f"{areas[group]:.1f}", *cells(group, True)) for group in order]
    body.append((ALL_ON, str(sum(counts.values())), f"{sum(areas.values()):.1f}", *cells(ALL_ON, False)))
    widths = [max(len(row[column]) for row in (head, *body)) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def write_record(facts, rows, check, counts, areas, failures, checks):
    lines = [
        "Mismatch shares of the quadrature divider",
        "=========================================",
        "",
        "The quadrature divider (two CML latches and the CK and CK90 buffers) sets the I/Q phase of CK90",
        "against CK. Row ``iq_phase_drawn`` limits its error to 3.0 deg on every mismatch sample of the",
        "extracted layout, and almost all of the error at ss comes from mismatch. This page splits that",
        "error into device groups of the extracted divider and of the bench's two schematic load buffers,",
        "so that you can see where gate area pays. It is written by ``make divq-shares``",
        "(``bench/divq_shares.py``) and is not edited by hand.",
        "",
        "Method",
        "------",
        "",
        "Each sample of the sign-off mismatch run is one deck with its own seed. The script copies the",
        "kit's FET, resistor and capacitor models to ``build/shares/models`` and gives every subcircuit",
        "with a mismatch term an instance parameter ``mm`` (default 1) that scales ``MC_MM_SWITCH``. A",
        "group is then run on every sample with ``mm=1`` on its own devices and ``mm=0`` on all others.",
        "Every device still draws its random numbers in the same order, so it keeps the offset that it had",
        "in the sign-off run. The kit's fixed-width resistors would not pass ``mm`` on, so the run copies",
        "name the resistor model below them and its width directly.",
        "",
        "The bench measures each of eight CK cycles on both edges. Its ``iq_mean_deg`` is the mean of the",
        "rise and fall errors, and the run copies also print ``iq_split_deg``, half their difference. The",
        "row's ``iq_err_deg`` is the worst single edge, so it is close to the sum of the magnitudes of the",
        "two. Both figures add linearly over the groups for offsets this small, and a group's shift is its",
        "figure minus the one with no mismatch. The variance is the mean square of the shift over the",
        "samples, and a share is one group's variance against the sum over all groups. Doubling a group's",
        "W*L at the same W/L halves its variance.",
        "",
        "You run it with ``make divq-shares``, at ss unless you give ``CORNER``. With ``REUSE=1`` the",
        "sign-off decks of an earlier run in ``build/shares/signoff-CORNER`` are used again, and",
        "``SAMPLES=N`` takes only the first N samples. Three ngspice processes run at a time unless you",
        f"give ``JOBS``, each on one thread. This run used {facts['parallel']}.",
        "",
        "Run",
        "---",
        "",
    ]
    used = f"{facts['used']} of {facts['samples']}" if rows else f"none of the {facts['samples']}"
    lines += [
        f"The figures below come from the extracted layout at commit ``{facts['commit']}``, corner",
        f"{facts['corner']}, on {used} mismatch samples. The run ended on ``{facts['date']}`` after",
        f"{facts['minutes']:.1f} minutes and {facts['cpu']:.1f} minutes of CPU. With no mismatch the bench reads",
        f"``iq_mean_deg`` = {facts['iq_mean_deg']} deg, ``iq_split_deg`` = {facts['iq_split_deg']} deg and",
        f"``iq_err_deg`` = {facts['iq_err_deg']} deg.",
        "",
    ]
    if rows:
        lines += [f"With every group on, the worst sample is sample {facts['worst'][0]} at ``iq_err_deg`` ="
                  f" {facts['worst'][1]} deg.", ""]
        lines += table_lines(rows, counts, areas)
        lines += [
            "",
            "The devices are the extracted fingers and resistor segments, and the area is their W*L summed",
            "(gate area for transistors, body area for resistors and capacitors). The load buffers are two",
            "instances of the schematic. The last row has every device at ``mm=1``.",
            "",
        ]
    else:
        lines += ["No shares were found, because the checks or runs below failed.", ""]
    lines += ["Checks", "------", ""]
    items = list(checks)
    if check:
        for name in LINEAR:
            items.append(f"For ``{name}``, the group variances add up to {check[name]['sum']:.4f} deg2 against"
                         f" {check[name]['all']:.4f} deg2 with every group on. Per sample, the all-on shift differs"
                         f" from the sum of the group shifts by {check[name]['residual']:.4f} deg rms.")
    lines += [textwrap.fill(text, 100, initial_indent="- ", subsequent_indent="  ") for text in items]
    if check:
        lines += ["", "The all-on variance also holds the cross terms between groups, which average out only over",
                  "many samples, so the per-sample difference is the closer test of how well the groups add."]
    lines += ["", "Failures", "--------", ""]
    lines += ([textwrap.fill(text, 100, initial_indent="- ", subsequent_indent="  ") for text in failures]
              if failures else ["No run failed."])
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--reuse", action="store_true", help="take the sign-off decks of an earlier run")
    parser.add_argument("--samples", type=int, help="only the first this many samples")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="ngspice runs at a time")
    args = parser.parse_args()
    started = time.time()
    signoff = WORK / f"signoff-{args.corner}"

    # Get the sign-off decks
    if not args.reuse:
        say(f"running the sign-off mismatch run at {args.corner} into {signoff}")
        command = ["signoff", "sim", "signoff/divq.toml", "divq", "--corner", args.corner, "-j", str(args.parallel),
                   "--out", str(signoff)]
        done = subprocess.run(command, cwd=ROOT)
        say(f"signoff sim exited with {done.returncode}")
    folders = sorted((signoff / "spec" / "divq").glob(f"{args.corner}_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    if not folders:
        sys.exit(f"divq-shares: no sample decks in {signoff}")
    if args.samples:
        folders = folders[:args.samples]
    samples = [Sample(folder) for folder in folders]
    init = signoff / "spice" / ".spiceinit"
    if not init.exists():
        sys.exit(f"divq-shares: signoff left no start-up file at {init}")
    say(f"{len(samples)} samples from {signoff}")

    # Copy the models
    switched = write_models()
    wrappers = read_wrappers()
    say(f"{len(switched)} model subcircuits take mm, in {MODELS}")

    # Classify the devices
    devices = {"cells": device_lines(samples[0].cells), "deck": device_lines(samples[0].deck)}
    strays = [device["name"] for device in devices["deck"] if device["subckt"] != LOAD_SUBCKT]
    if strays:
        sys.exit(f"divq-shares: kit devices outside the extracted cell and {LOAD_SUBCKT}: {' '.join(strays)}")
    if any(sample.cells != samples[0].cells for sample in samples):
        sys.exit("divq-shares: the samples' extracted netlists differ")
    resistor_chains(devices["cells"])
    classify(devices["cells"] + devices["deck"], rule_table())
    for device in devices["cells"] + devices["deck"]:
        model = wrappers.get(device["model"], (device["model"],))[0]
        if model not in switched:
            sys.exit(f"divq-shares: {device['name']} uses {model}, which has no mismatch switch")
    loads = len(re.findall(r"(?im)^x\S*\s.*\scml2cmos\s*$", samples[0].deck))
    counts = {group: 0 for group in GROUPS}
    areas = {group: 0.0 for group in GROUPS}
    for device in devices["cells"] + devices["deck"]:
        copies = loads if device["subckt"] == LOAD_SUBCKT else 1
        counts[device["group"]] += copies
        areas[device["group"]] += copies * area(device, wrappers)
    for group in GROUPS:
        say(f"{counts[group]:4d} devices, {areas[group]:8.1f} um2: {group}")

    # Write every run folder
    runs = WORK / "runs" / args.corner
    if runs.exists():
        shutil.rmtree(runs)
    jobs = [("nominal", samples[0], None)]
    jobs += [(label, sample, on) for label, on in ((ALL_ON, set(GROUPS)), (ALL_OFF, set())) for sample in samples]
    jobs += [(group, sample, {group}) for group in GROUPS for sample in samples]
    folders = {}
    for label, sample, on in jobs:
        folder = runs / slug(label) / (f"sample_{sample.number}" if on is not None else "")
        write_run(folder, sample, devices, wrappers, on or set(), on is not None)
        folders[label, sample.number] = folder

    # Run the checks
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init.parent), PDK="sky130A")
    checking = [job for job in jobs if job[0] in ("nominal", ALL_ON, ALL_OFF)]
    results = run_all(checking, folders, environment, len(jobs), 0, args.parallel)
    nominal = results["nominal", samples[0].number]
    checks, mismatches, broken = [], [], bool(nominal["fault"])
    for label, reference, words in ((ALL_ON, None, "the sign-off run's figures"),
                                    (ALL_OFF, nominal["figures"], "the figures with no mismatch")):
        if nominal["fault"] and label == ALL_OFF:
            checks.append("The run with no mismatch failed, so the check at ``mm=0`` could not run.")
            continue
        same = 0
        for sample in samples:
            result = results[label, sample.number]
            expected = sample.signoff if label == ALL_ON else reference
            if result["fault"] is None and all(result["figures"].get(name) == expected[name] for name in expected):
                same += 1
            elif result["fault"] is None:
                mismatches.append(f"{label}, sample {sample.number}: the figures differ from {words}")
        broken |= same < len(samples)
        checks.append(f"With every device at ``mm={1 if label == ALL_ON else 0}``, {same} of {len(samples)} samples"
                      f" gave exactly {words}.")
        say(checks[-1])

    # Run the groups, unless the draws moved
    if not broken:
        results |= run_all([job for job in jobs if job not in checking], folders, environment, len(jobs), len(checking), args.parallel)
    failures = mismatches + [f"{label}, sample {number}: {result['fault']} (``{result['folder'].relative_to(ROOT)}``)"
                             for (label, number), result in results.items() if result["fault"]]

    # Report
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    date = subprocess.run(["date"], capture_output=True, text=True).stdout.strip()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    facts = {"commit": commit, "corner": args.corner, "samples": len(samples), "date": date, "parallel": args.parallel,
             "minutes": (time.time() - started) / 60, "cpu": (usage.ru_utime + usage.ru_stime) / 60}
    for name in FIGURES:
        facts[name] = nominal["figures"].get(name, "not printed")
    if broken:
        write_record(facts, None, None, counts, areas, failures, checks)
        sys.exit("divq-shares: the checks failed, so no group was run")
    good = [sample.number for sample in samples
            if all(results[label, sample.number]["fault"] is None for label in (*GROUPS, ALL_ON, ALL_OFF))]
    if not good:
        write_record(facts, None, None, counts, areas, failures, checks)
        sys.exit("divq-shares: no sample gave figures in every run")
    rows, check = statistics(good, results, nominal["figures"])
    facts["used"] = len(good)
    facts["worst"] = max(((number, results[ALL_ON, number]["figures"]["iq_err_deg"]) for number in good),
                         key=lambda item: float(item[1]))
    print("\n".join(table_lines(rows, counts, areas)))
    for name in LINEAR:
        say(f"{name}: sum of group variances {check[name]['sum']:.4f} deg2, all on {check[name]['all']:.4f} deg2,"
            f" residual {check[name]['residual']:.4f} deg rms")
    write_record(facts, rows, check, counts, areas, failures, checks)
    say(f"wrote {RECORD.relative_to(ROOT)}")
    if failures:
        sys.exit(f"divq-shares: {len(failures)} runs failed")


if __name__ == "__main__":
    main()
