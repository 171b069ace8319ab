#!/usr/bin/env python3
"""Area estimate of the undrawn blocks"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Resistor body widths of the kit's res_high_po devices (um)
RES_WIDTH = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}
# Gate length plus source and drain contacts (um)
MOS_OVERHEAD = 0.6
# Spacing, wells, guard rings and wiring
LAYOUT_FACTOR = 2.0
# A 2 nH differential spiral for 2.4 GHz with Q of 10, about 200 um square
COIL_UM2 = 200.0 * 200.0
INSTANCES = {"bias": 1, "refbuf": 1, "pfd": 1, "cp": 1, "lpf": 1, "vco": 1, "cml2cmos": 2, "mmd": 1, "calcnt": 1}
DIV23_IN_MMD = 3


def value(line, key):
    match = re.search(rf"\b{key}=([0-9.eE+-]+)", line)
    return float(match.group(1)) if match else None


def device_area(path):
    total = 0.0
    for line in path.read_text().splitlines():
        line = line.split("$")[0].lower()
        if not line.strip() or line.startswith(("*", ".")):
            continue
        count = value(line, "m") or value(line, "mult") or 1
        width, length = value(line, "w"), value(line, "l")
        if "cap_mim" in line and width and length:
            total += width * length * count
        elif "res_high_po" in line and length:
            size = re.search(r"res_high_po_(\dp\d\d)", line)
            total += RES_WIDTH[size.group(1)] * length * count if size else 0.0
        elif "fet" in line and width and length:
            total += width * (length + MOS_OVERHEAD) * count
    return total


def main():
    cells = ROOT / "cells"
    rows = []
    for name, count in INSTANCES.items():
        area = device_area(cells / f"{name}.spice")
        if name == "mmd":
            area += DIV23_IN_MMD * device_area(cells / "div23_tspc.spice")
        rows.append((name, count, count * area * LAYOUT_FACTOR))
    rows.append(("coil", 1, COIL_UM2))
    print("block     instances  estimate_um2")
    for name, count, area in rows:
        print(f"{name:9s} {count:9d}  {area:12.0f}")
    print(f"total               {sum(area for _, _, area in rows):12.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
