#!/usr/bin/env bash
# Cosimulation plug-in for the MASH bench
set -euo pipefail
root=${ROOT:-$(cd "$(dirname "$0")/.." && pwd)}
out=${1:-mash11_cosim.vvp}

# Compile the modulator pair for d_cosim
echo "cosim: building $out from rtl/mash11.sv"
iverilog -g2012 -o "$out" "$root/tb/mash11_cosim.sv" "$root/rtl/mash11.sv"
