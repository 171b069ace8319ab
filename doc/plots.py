#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import vco  # noqa: E402


def tuning(folder, out, corner):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for code in range(vco.CODES):
        volts, freqs = [], []
        for code_point, vctrl in vco.points():
            if code_point != code:
                continue
            time_s, vdiff, _ = vco.read_point(Path(folder) / vco.point_name(code, vctrl))
            volts.append(vctrl)
            freqs.append(vco.frequency_by_count(time_s, vdiff, vco.SETTLE_CYCLES, vco.WINDOW_CYCLES) / 1e9)
        axis.plot(volts, freqs, marker=".", linewidth=1)
    axis.axhspan(2.34, 2.46, color="0.9", label="required range")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("VCO frequency (GHz)")
    axis.set_title(f"Tuning curves, 16 band codes (VCO bench, {corner}, schematic)")
    axis.legend(loc="upper right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def lock(path, vdd, out, corner):
    columns = measure.read_columns(path, ["refclk", "fb", "ck", "ck90", "vctrl", "isupply"])
    ref = measure.crossings(columns["time"], columns["refclk"], vdd / 2)
    fb = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    errors = measure.phase_errors(ref, fb)
    matched = [edge for edge in ref if np.min(np.abs(fb - edge)) < 5e-9]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(columns["time"] * 1e6, columns["vctrl"], linewidth=0.5)
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot(np.array(matched[:errors.size]) * 1e6, errors * 1e12, marker=".", markersize=2, linewidth=0.8)
    bottom.axhspan(-20, 20, color="0.9")
    bottom.set_ylim(-400, 400)
    bottom.set_ylabel("feedback minus reference (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"Lock transient, whole loop on transistors (loop bench, {corner}, schematic)")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from bench outputs")
    parser.add_argument("--vco", help="folder of a VCO bench run")
    parser.add_argument("--loop", help="loop.txt of a loop bench run")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if args.vco:
        tuning(args.vco, ROOT / "doc" / f"tuning_{args.corner}.png", args.corner)
    if args.loop:
        lock(args.loop, args.vdd, ROOT / "doc" / f"lock_{args.corner}.png", args.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
