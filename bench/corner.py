#!/usr/bin/env python3
"""Corner header"""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
CROSSINGS = ROOT / "bench" / "crossings.toml"
LEVELS = {"high": "high", "low": "low", None: "nom"}
RESCAP = {"high": "high", "low": "low", None: "typical"}


def corner(name):
    corners = {}
    for path in (CROSSINGS, LIMITS):
        with open(path, "rb") as handle:
            corners.update({c["name"]: c for c in tomllib.load(handle)["corner"]})
    if name not in corners:
        sys.exit(f"corner.py: no corner '{name}' in {LIMITS.name} or {CROSSINGS.name}")
    return corners[name]


def header(name):
    c = corner(name)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
    res, cap = c.get("res"), c.get("cap")
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{c['process']}.spice",
        f".include {kit}/continuous/parameters_res_{LEVELS[res]}.spice",
        f".include {kit}/continuous/parameters_cap_{LEVELS[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [
        f".include {kit}/corners/{c['process']}.spice",
        f".include {kit}/corners/{c['process']}/specialized_cells.spice",
        f".include {kit}/rescap/{rescap}.spice",
        f".include {kit}/rescap/{rescap}__lin.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: corner.py CORNER")
    sys.stdout.write(header(sys.argv[1]))
