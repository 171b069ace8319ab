#!/usr/bin/env python3
"""Supply power by block"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

F_REF = 100e6
CYCLES = 10


def split_supplies(text):
    """pll_top with a 0 V ammeter in the supply of each instance"""
    lines, names, body = [], [], False
    for line in text.splitlines():
        if line.lower().startswith(".subckt pll_top"):
            body = True
        elif line.lower().startswith(".ends") and body:
            lines += [f"vsup_{name} vdd vdd_{name} 0" for name in names]
            body = False
        elif body and line.lower().startswith("x"):
            names.append(line.split()[0][1:])
        if body and names and (line.lower().startswith("x") or line.startswith("+")):
            line = re.sub(r"(?<=\s)vdd(?=\s)", f"vdd_{names[-1]}", line)
        lines.append(line)
    if not names:
        raise SystemExit("power_blocks: no instances found in pll_top")
    return "\n".join(lines) + "\n", names


def main():
    parser = argparse.ArgumentParser(description="supply power of each pll_top instance in a ten-cycle run")
    parser.add_argument("run", type=Path, help="bench loop run folder that holds tencycle.sp")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    source = args.run / "tencycle.sp"
    deck = source.read_text()
    top = re.search(r"^\.include (\S*pll_top\.spice)$", deck, re.M)
    if not top:
        raise SystemExit(f"power_blocks: {source} does not include pll_top.spice")

    # Rewrite the top and the deck's output
    split, names = split_supplies(Path(top.group(1)).read_text())
    work = args.run.resolve() / "power_blocks"
    work.mkdir(exist_ok=True)
    (work / "pll_top_split.spice").write_text(split)
    currents = " ".join(f"i(v.xdut.vsup_{name})" for name in names)
    deck = deck.replace(top.group(0), f".include {work / 'pll_top_split.spice'}")
    deck = re.sub(r"^save (.*)$", rf"save \1 {currents}", deck, flags=re.M)
    deck = re.sub(r"^wrdata tencycle\.txt (.*)$", rf"wrdata {work / 'power.txt'} \1 {currents}", deck, flags=re.M)
    deck = deck.replace(".include tencycle_hints.spice", f".include {args.run.resolve() / 'tencycle_hints.spice'}")
    (work / "power.sp").write_text(deck)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Run the ten cycles once more
    print(f"power_blocks: running {work / 'power.sp'} ({len(names)} instances)", flush=True)
    log = work / "power.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "power.sp"], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise SystemExit(f"power_blocks: ngspice failed, see {log}")

    # Average over the last ten reference cycles
    columns = measure.read_columns(work / "power.txt", ["refclk", "fb", "ck", "ck90", "vctrl", "isupply"] + names)
    ref = measure.crossings(columns["time"], columns["refclk"], args.vdd / 2)
    if ref.size < CYCLES + 1:
        raise SystemExit(f"power_blocks: only {ref.size} reference edges")
    start, stop = ref[-CYCLES - 1], ref[-1]
    total = measure.average_power(columns["time"], -columns["isupply"], args.vdd, start, stop)
    # the ammeters run from vdd into each block, so their current is positive
    parts = {name: measure.average_power(columns["time"], columns[name], args.vdd, start, stop) for name in names}
    print(f"power_blocks: {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    for name, value in parts.items():
        print(f"power_{name}_mw = {value * 1e3:.3f}")
    print(f"power_sum_mw = {sum(parts.values()) * 1e3:.3f}")
    print(f"power_total_mw = {total * 1e3:.3f}")
    if not np.isfinite(total) or abs(sum(parts.values()) - total) > 0.01 * total:
        raise SystemExit("power_blocks: the blocks do not add up to the supply")
    return 0


if __name__ == "__main__":
    sys.exit(main())
