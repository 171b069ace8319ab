#!/usr/bin/env python3
"""Pump trim bench"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

ROWS = ("bw_low_mhz", "bw_high_mhz", "pm_min_deg")


def say(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def swap_pump(committed, fresh):
    """Committed parameter text with its pump lines replaced by the fresh ones."""
    names = {line.split()[0] for line in fresh}
    kept = [line for line in committed.splitlines() if not line.split() or line.split()[0] not in names]
    if len(kept) == len(committed.splitlines()):
        raise MeasureError("the committed parameters hold no pump lines to replace")
    return "\n".join(kept + fresh) + "\n"


def budget_rows(text):
    values = {}
    for name in ROWS:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"the budget printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise MeasureError(f"the budget's {name} is not a number: {match.group(1)}") from None
    return values


def main():
    ctx = blocks.context_from_env()
    committed = ROOT / "model" / "params" / f"{ctx.corner}.txt"
    if not committed.is_file():
        raise MeasureError(f"missing {committed.relative_to(ROOT)}")

    # Measure the pump against trim and vctrl
    pump = blocks.measure_pump(ctx)
    lines = [f"{name} {len(values)} " + " ".join(f"{float(v):.10g}" for v in values)
             for name, values in fit.fit_cp(pump)]

    # Run the budget on the committed fit with this pump
    params = ctx.workdir / "params.txt"
    params.write_text(swap_pump(committed.read_text(), lines))
    say(f"budget on {committed.relative_to(ROOT)} with the pump measured here")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(params)],
                            cwd=ROOT, capture_output=True, text=True)
    (ctx.workdir / "budget.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"budget.py failed (exit {result.returncode})")
    values = budget_rows(result.stdout)

    print(f"bw_min_mhz = {values['bw_low_mhz']:.4f}")
    print(f"bw_max_mhz = {values['bw_high_mhz']:.4f}")
    print(f"pm_min_deg = {values['pm_min_deg']:.3f}")
    usage = os.times()
    say(f"CPU {(usage.children_user + usage.children_system) / 60:.2f} min")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, fit.FitError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
