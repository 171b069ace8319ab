#!/usr/bin/env bash
# Block bench runner for design work: bench/NAME.sp at one corner
set -euo pipefail
bench=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
dir=$root/build/sim/$bench-$corner
mkdir -p "$dir"

# Assemble the deck
{
  head -n 1 "$root/bench/$bench.sp"
  python3 "$root/bench/corner.py" "$corner"
  cells=$(sed -n 's/^\*cells: *//p' "$root/bench/$bench.sp")
  if [ -n "$cells" ]; then
    for cell in $cells; do cat "$root/cells/$cell.spice"; done
  else
    cat "$root"/cells/*.spice
  fi
  tail -n +2 "$root/bench/$bench.sp"
} > "$dir/deck.sp"

# Match the sign-off tool's start-up settings
cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
INIT

# Run in the bench's own folder
echo "sim: $bench at $corner in $dir"
cd "$dir"
ROOT=$root ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log || true
