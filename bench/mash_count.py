#!/usr/bin/env python3
"""Division ratio of the MMD under the MASH modulator, from edge counts"""
import argparse
import sys

# Dividers in the deck: name, n_int, frac, fin and fout columns of wrdata
DIVIDERS = (
    ("11p7", 11, 45875, 1, 3),
    ("12p3", 12, 19661, 5, 7),
)

# Modulator cycles skipped after reset release, as in the testbench
SETTLE = 8
WINDOW = 200

# The divider loads p near the end of the period in which p changed, so the
# ratio that the modulator sets after edge i divides period i + 1.
LATENCY = 1


def read_waves(path):
    with open(path) as handle:
        rows = [[float(x) for x in line.split()] for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no samples")
    width = len(rows[0])
    if width < 8 or any(len(row) != width for row in rows):
        raise ValueError(f"{path}: expected 8 columns on every line")
    return rows


def read_log(path):
    log = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise ValueError(f"{path}: bad line '{line.strip()}'")
            name, time_ns, released, p = fields

            # p is unknown until the first clock edge under reset
            value = None if p in ("x", "z") else int(p)
            log.setdefault(name, []).append((float(time_ns) * 1e-9, released == "1", value))
    return log


def rising_edges(time, volts):
    """Interpolated times where volts rises through the middle of its swing"""
    threshold = (max(volts) + min(volts)) / 2
    edges = []
    for k in range(1, len(volts)):
        if volts[k - 1] < threshold <= volts[k]:
            fraction = (threshold - volts[k - 1]) / (volts[k] - volts[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def periods(fin_edges, fout_edges):
    """Count of fin rising edges in every fout period [e_i, e_i+1)"""
    counts = []
    j = 0
    for start, stop in zip(fout_edges, fout_edges[1:]):
        while j < len(fin_edges) and fin_edges[j] < start:
            j += 1
        k = j
        while k < len(fin_edges) and fin_edges[k] < stop:
            k += 1
        counts.append(k - j)
    return counts


def programmed(fout_edges, log):
    """Reset state and ratio that the modulator set for each fout period, or None"""
    result = [None] * (len(fout_edges) - 1)
    i = 0
    for time, released, p in log:
        while i < len(fout_edges) - 1 and fout_edges[i + 1] <= time:
            i += 1
        if fout_edges[i] < time and i + LATENCY < len(result):
            result[i + LATENCY] = (released, None if p is None else 8 + p)
    return result


def measure(rows, log, name, n_int, frac, fin_column, fout_column):
    time = [row[0] for row in rows]
    fin_edges = rising_edges(time, [row[fin_column] for row in rows])
    fout_edges = rising_edges(time, [row[fout_column] for row in rows])
    counts = periods(fin_edges, fout_edges)
    asked = programmed(fout_edges, log)

    # First modulator output follows the first period that sees reset released
    released = [i for i, entry in enumerate(asked) if entry and entry[0]]
    if not released:
        raise ValueError(f"{name}: reset never released")
    first = released[0] + 1 + SETTLE
    last = first + WINDOW
    if last > len(counts):
        raise ValueError(f"{name}: {len(counts) - first} periods after settling, {WINDOW} needed")

    window = counts[first:last]
    if any(entry is None or entry[1] is None for entry in asked[first:last]):
        raise ValueError(f"{name}: modulator log misses periods of the window")
    ratio = sum(window) / WINDOW
    expected = sum(entry[1] for entry in asked[first:last]) / WINDOW
    mismatches = sum(1 for count, entry in zip(window, asked[first:last]) if count != entry[1])
    return {
        f"ratio_{name}": ratio,
        f"err_{name}": abs(ratio - (n_int + frac / 65536)),
        f"rtl_ratio_{name}": expected,
        f"mismatch_{name}": mismatches,
        f"n_min_{name}": min(window),
        f"n_max_{name}": max(window),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="wrdata file of fin and fout of both dividers")
    parser.add_argument("log", help="ratio log written by the modulator wrapper")
    args = parser.parse_args()

    # Read both files
    print(f"mash_count: reading {args.waves} and {args.log}")
    try:
        rows = read_waves(args.waves)
        log = read_log(args.log)
        figures = {}
        for name, n_int, frac, fin_column, fout_column in DIVIDERS:
            print(f"mash_count: counting edges of divider {name}")
            figures.update(measure(rows, log.get(name, []), name, n_int, frac, fin_column, fout_column))
    except (OSError, ValueError) as error:
        print(f"mash_count: {error}")
        return 1

    # Report in the bench format
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
