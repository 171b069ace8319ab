#!/usr/bin/env python3
"""Logic bench"""
import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
RUN_LIMIT_S = 1200
SUMMARY = re.compile(r"^failures = (\d+)\s*$")
MISS_SUMMARY = re.compile(r"^misses = (\d+)\s*$")
RESET_SUMMARY = re.compile(r"^reset_x = (\d+)\s*$")
CASE = re.compile(r"^(PASS|FAIL|MISS) (\S+): (.*)$")
DETAIL = re.compile(r"^    (failed|missed|figures): ")


class BenchError(Exception):
    pass


def run(command, log, limit):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran over {limit} s")
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-15:]
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n" + "\n".join(tail))
    return result.stdout


def summary(text, pattern, what):
    found = [int(match.group(1)) for line in text.splitlines() if (match := pattern.match(line))]
    if len(found) != 1:
        raise BenchError(f"{what} printed {len(found)} summary lines, one expected")
    return found[0]


def sources(paths):
    missing = [str(path) for path in paths if not (ROOT / path).is_file()]
    if not paths:
        raise BenchError("nothing to run")
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    return [str(path) for path in paths]


def rtl_files():
    files = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
    if "rtl/pll_ctrl.sv" not in files:
        raise BenchError("missing rtl/pll_ctrl.sv")
    return files


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--case", default="", help="run some groups of cases (cold,sweep,...)")
    parser.add_argument("--params", default="model/params", help="folder of the CORNER.txt files")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    corners = [corner for corner in args.corners.split(",") if corner]

    try:
        # Compile the bench and the reset test once
        rtl = rtl_files()
        bench = sources(["tb/pll_ctrl_tb.sv", "model/pll_model.sv"])
        reset = sources(["tb/reset_tb.sv"])
        params = sources([f"{args.params}/{corner}.txt" for corner in corners])
        print(f"logic: compiling {len(rtl)} RTL files with the model and the testbench", flush=True)
        run(["iverilog", "-g2012", "-s", "pll_ctrl_tb", "-o", str(work / "pll_ctrl_tb.vvp")] + bench + rtl,
            work / "compile.log", 300)
        run(["iverilog", "-g2012", "-o", str(work / "reset_tb.vvp")] + reset + rtl,
            work / "compile_reset.log", 300)

        # Run the reset test
        print("logic: reset test", flush=True)
        text = run(["vvp", "-n", str(work / "reset_tb.vvp")], work / "reset.log", 300)
        reset_x = summary(text, RESET_SUMMARY, "the reset test")
        print(f"logic: {reset_x} unknown outputs after reset", flush=True)

        # Run the testbench at each corner's fitted parameters
        failures = 0
        misses = 0
        listed = []
        for corner, path in zip(corners, params):
            print(f"logic: {corner} from {path}", flush=True)
            command = ["vvp", "-n", str(work / "pll_ctrl_tb.vvp"), f"+params={path}", "+no_ck"]
            if args.case:
                command.append(f"+case={args.case}")
            text = run(command, work / f"{corner}.log", RUN_LIMIT_S)
            for line in text.splitlines():
                match = CASE.match(line)
                if match:
                    print(f"  {corner} {match.group(1)} {match.group(2)}: {match.group(3)}", flush=True)
                    if match.group(1) == "MISS":
                        listed.append(f"{corner} {match.group(2)}: {match.group(3)}")
                elif DETAIL.match(line):
                    print(f"  {corner}   {line.strip()}", flush=True)
            count = summary(text, SUMMARY, f"the {corner} run")
            missed = summary(text, MISS_SUMMARY, f"the {corner} run")
            print(f"logic: {count} failed checks and {missed} listed misses at {corner}", flush=True)
            failures += count
            misses += missed
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU in the simulations")
    for line in listed:
        print(f"MISS {line}")
    print(f"failures = {failures}")
    print(f"misses = {misses}")
    print(f"reset_x = {reset_x}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
