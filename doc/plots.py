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
import settle  # noqa: E402
import vco  # noqa: E402

sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402


def tuning(folder, out, corner, run):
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
    axis.set_title(f"Tuning curves, 16 band codes ({run}, {corner}, schematic)", fontsize=10)
    axis.legend(loc="upper right")
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def cold_start(path, out, corner, run):
    data = np.genfromtxt(path, delimiter=",", names=True)
    counted = data["f_ck_hz"] > 0
    time_us = data["t_s"] * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6), dpi=100, sharex=True)
    top.plot(time_us[counted], data["f_ck_hz"][counted] / 1e6, linewidth=0.8)
    top.set_ylabel("CK (MHz)")
    top.set_ylim(1000, 1400)
    middle.plot(time_us, data["vctrl_v"], linewidth=0.8)
    middle.set_ylabel("vctrl (V)")
    bottom.plot(time_us, data["lock"], linewidth=0.8)
    bottom.set_ylabel("lock")
    bottom.set_xlabel("time after reset release (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title(f"Cold start with calibration, N = 12 ({run}, {corner}, model)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def settling(folder, vdd, out, corner, run):
    columns, ref, fb = settle.read(Path(folder), vdd)
    edges, errors = settle.cycle_errors(ref, fb, columns["time"][-1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(columns["time"] * 1e6, columns["vctrl"], linewidth=0.5)
    top.set_ylabel("vctrl (V)")
    average = np.convolve(errors, np.ones(settle.AVERAGE) / settle.AVERAGE, mode="valid")
    bottom.plot(edges * 1e6, errors * 1e12, color="0.6", linewidth=0.5, label="each reference cycle")
    bottom.plot(edges[settle.AVERAGE - 1:] * 1e6, average * 1e12, color="C0", linewidth=1.2,
                label=f"average of {settle.AVERAGE} cycles")
    bottom.legend(loc="lower right", fontsize=8)
    bottom.axhspan(-20, 20, color="0.9")
    bottom.set_ylim(-1100, 300)
    bottom.set_ylabel("feedback minus reference (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    top.set_title(f"Settling from a 1 ns error, then a 0.5% fraction step\n"
                  f"({run}, {corner}: transistor detector, pump, filter, bias and receiver)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def phase_noise(params, out, corner, run):
    frequency = np.logspace(4, np.log10(50e6), 400)
    grid = budget.Corner(params)
    band, lock_v, trim, loop = budget.nominal_loop(grid, budget.trim_gain())
    spectra, _ = budget.noise_spectra(grid, loop, frequency, trim)
    total = sum(spectra.values())
    quantization = budget.mash_spectrum(loop, 1.0 / 1.2e9, frequency)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogx(frequency, 10 * np.log10(total / 2), color="0.7", linewidth=4, label="integer mode, total")
    for name, psd in spectra.items():
        axis.semilogx(frequency, 10 * np.log10(psd / 2), linewidth=1, label=name.replace("_", " "))
    axis.semilogx(frequency, 10 * np.log10((total + quantization) / 2), color="black", linestyle="--",
                  linewidth=1, label="fractional mode, with MASH 1-1")
    axis.set_ylim(-160, -60)
    axis.set_xlabel("offset from CK (Hz)")
    axis.set_ylabel("phase noise at CK (dBc/Hz)")
    axis.set_title(f"Phase noise by source, band {band}, trim {trim} ({run}, {corner}, model estimate)", fontsize=9)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from bench outputs")
    parser.add_argument("--vco", help="folder of a VCO bench run")
    parser.add_argument("--cold", help="cold_12.csv of a model bench run")
    parser.add_argument("--settle", help="folder of a loop bench run that holds settle.txt")
    parser.add_argument("--params", help="model parameter file for the phase noise plot")
    parser.add_argument("--run", required=True, help="the run that made the inputs, for the titles")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if args.vco:
        tuning(args.vco, ROOT / "doc" / f"tuning_{args.corner}.png", args.corner, args.run)
    if args.cold:
        cold_start(args.cold, ROOT / "doc" / f"cold_start_{args.corner}.png", args.corner, args.run)
    if args.settle:
        settling(args.settle, args.vdd, ROOT / "doc" / f"settling_{args.corner}.png", args.corner, args.run)
    if args.params:
        phase_noise(args.params, ROOT / "doc" / f"phase_noise_{args.corner}.png", args.corner, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
