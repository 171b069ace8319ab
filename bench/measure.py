"""Loop waveform measurements"""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale: time, then one column a vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: expected {len(names) + 1} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings needs two equal one-dimensional arrays of at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("crossings got a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time for every reference edge with a feedback edge within half a period.

    A positive error means that the feedback edge is late.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 1:
        raise MeasureError("phase_errors needs at least two reference edges and one feedback edge")
    period = float(np.median(np.diff(ref_edges)))
    errors = []
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) < period / 2:
            errors.append(nearest - edge)
    return np.array(errors)


def lock_error(ref_edges, fb_edges, cycles=10):
    """Worst absolute phase error over the last cycles reference edges (seconds)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasureError(f"only {ref_edges.size} reference edges, {cycles} needed")
    last = ref_edges[-cycles:]
    period = float(np.median(np.diff(ref_edges)))
    fb_edges = np.asarray(fb_edges, dtype=float)
    window = fb_edges[(fb_edges > last[0] - period / 2) & (fb_edges < last[-1] + period / 2)]
    errors = phase_errors(last, window)
    if errors.size != cycles:
        raise MeasureError(f"{cycles - errors.size} of the last {cycles} reference edges have no feedback edge")
    return float(np.max(np.abs(errors)))


def frequency(edges):
    """Frequency from a least-squares line through consecutive edge times (Hz)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("frequency needs at least three edges")
    count = np.arange(edges.size)
    period = np.polyfit(count, edges, 1)[0]
    if not period > 0:
        raise MeasureError("edges are not increasing")
    return 1.0 / period


def frequency_error_ppm(edges, target_hz):
    """Frequency error of an edge train against a target, in ppm (signed, positive is fast)."""
    if not target_hz > 0:
        raise MeasureError("the target frequency must be positive")
    return (frequency(edges) / target_hz - 1.0) * 1e6


def average_power(time, current, vdd, start, stop):
    """Average power drawn from a supply over [start, stop] (W). current is into the circuit."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start:
        raise MeasureError("the power window is empty")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two samples in the power window")
    span = time[keep][-1] - time[keep][0]
    charge = np.trapezoid(current[keep], time[keep])
    return vdd * charge / span


def finite(name, value):
    """Guard a printed figure: every figure must be a finite number."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number: {value}")
    return value
