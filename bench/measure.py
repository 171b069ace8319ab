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


def pchip(x, y, points):
    """Monotone piecewise cubic through (x, y), evaluated at points (Fritsch and Carlson slopes)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise MeasureError("pchip needs two equal one-dimensional arrays of at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("pchip got a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("pchip needs strictly increasing x")
    points = np.asarray(points, dtype=float)
    if np.any(points < x[0]) or np.any(points > x[-1]):
        raise MeasureError("pchip does not extrapolate")

    # interior slopes by the weighted harmonic mean, zero where the secants change sign
    h = np.diff(x)
    delta = np.diff(y) / h
    slope = np.zeros_like(x)
    for k in range(1, x.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slope[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

    # end slopes by the three-point formula, kept monotone
    for end, (d0, d1, h0, h1) in ((0, (delta[0], delta[1], h[0], h[1])),
                                  (-1, (delta[-1], delta[-2], h[-1], h[-2]))):
        value = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(value) != np.sign(d0):
            value = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(value) > abs(3 * d0):
            value = 3 * d0
        slope[end] = value

    # Hermite cubic on each interval
    index = np.clip(np.searchsorted(x, points, side="right") - 1, 0, x.size - 2)
    t = (points - x[index]) / h[index]
    h00 = (1 + 2 * t) * (1 - t) ** 2
    h10 = t * (1 - t) ** 2
    h01 = t * t * (3 - 2 * t)
    h11 = t * t * (t - 1)
    return (h00 * y[index] + h10 * h[index] * slope[index]
            + h01 * y[index + 1] + h11 * h[index] * slope[index + 1])


def solve_curve(x, y, target, steps=2001):
    """The x at which the pchip curve through (x, y) meets target, for a rising curve."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or np.any(np.diff(y) <= 0):
        raise MeasureError("solve_curve needs a rising curve of three points or more")
    if not y[0] <= target <= y[-1]:
        raise MeasureError(f"{target:.6g} lies outside the curve's range {y[0]:.6g} to {y[-1]:.6g}")
    grid = np.linspace(x[0], x[-1], steps)
    values = pchip(x, y, grid)
    k = int(np.clip(np.searchsorted(values, target), 1, steps - 1))
    low, high = grid[k - 1], grid[k]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if pchip(x, y, [middle])[0] < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def trailing_average(values, width):
    """Average of each value with the width - 1 before it; the first width - 1 values have none."""
    values = np.asarray(values, dtype=float)
    if width < 1 or values.size < width:
        raise MeasureError(f"an average over {width} needs at least {width} values, got {values.size}")
    total = np.cumsum(np.concatenate(([0.0], values)))
    return (total[width:] - total[:-width]) / width


def phase_rate_ppm(time, phase, start, stop, target_hz):
    """Frequency of a phase record (cycles) between start and stop, against a target, in ppm."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.size < 2 or time.shape != phase.shape or not stop > start:
        raise MeasureError("phase_rate_ppm needs a record and a window that rises")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the window lies outside the record")
    if not target_hz > 0:
        raise MeasureError("the target frequency must be positive")
    cycles = np.interp(stop, time, phase) - np.interp(start, time, phase)
    return (cycles / (stop - start) / target_hz - 1.0) * 1e6


def settled(errors, rate_ppm, cycles=10, phase_limit=20e-12, ppm_limit=10.0, window=64, drift_limit=1e-12):
    """Settling criterion on per-cycle phase errors (s) and the frequency error of the last cycles.

    Settled means that the last cycles errors lie within phase_limit (unless it is None), the
    frequency error within ppm_limit, and the mean of the last window errors differs from the mean
    of the window before by less than drift_limit.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * window or errors.size < cycles:
        return False
    if not (np.all(np.isfinite(errors[-2 * window:])) and math.isfinite(rate_ppm)):
        raise MeasureError("the settling check got a value that is not finite")
    recent = phase_limit is None or np.max(np.abs(errors[-cycles:])) <= phase_limit
    drift = abs(np.mean(errors[-window:]) - np.mean(errors[-2 * window:-window]))
    return bool(recent and abs(rate_ppm) <= ppm_limit and drift < drift_limit)


def step_response(times, errors, step_time, window=64, band=20e-12, hold=64):
    """Peaks, final offset and settling time of a phase error record after a step.

    errors are per reference cycle (s) at times (s). The mean of the cycles before the step is taken
    off, the record is averaged over window cycles, and settling is the first time after which the
    averaged error stays within band of its final value, counted from the step. The final value is
    the last averaged error, and the record must stay within band for hold cycles at its end.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("step_response needs equal one-dimensional arrays")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("step_response got a value that is not finite")
    before = times < step_time
    if not np.any(before):
        raise MeasureError("no cycle before the step")
    after = np.count_nonzero(~before)
    if after < 2 * window:
        raise MeasureError(f"only {after} cycles after the step, {2 * window} needed")
    deviation = errors - np.mean(errors[before][-window:])
    averaged = trailing_average(deviation, window)
    averaged_times = times[window - 1:]
    keep = averaged_times >= step_time
    raw_after = deviation[~before]
    averaged_after = averaged[keep]
    final = averaged_after[-1]
    outside = np.nonzero(np.abs(averaged_after - final) > band)[0]
    first = outside[-1] + 1 if outside.size else 0
    if averaged_after.size - first < hold:
        raise MeasureError(f"the averaged phase error has held its final value for {averaged_after.size - first} "
                           f"cycles, {hold} needed")
    return {
        "peak_raw_s": float(raw_after[np.argmax(np.abs(raw_after))]),
        "peak_avg_s": float(averaged_after[np.argmax(np.abs(averaged_after))]),
        "final_s": float(final),
        "settle_s": float(averaged_times[keep][first] - step_time),
    }


def percent_of(value, reference):
    """Difference of value from reference in percent of the reference."""
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise MeasureError(f"cannot compare {value} with {reference}")
    return 100.0 * abs(value - reference) / abs(reference)


def count_error(ref_edges, fb_edges, start, stop):
    """Feedback edges less reference edges between start and stop."""
    if not stop > start:
        raise MeasureError("the counting window is empty")
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    ref = np.count_nonzero((ref_edges >= start) & (ref_edges < stop))
    if ref == 0:
        raise MeasureError("no reference edge in the counting window")
    return int(np.count_nonzero((fb_edges >= start) & (fb_edges < stop)) - ref)


def filter_rc(frequencies, admittances):
    """Rz, C1 and C2 of a series Rz-C1 branch beside C2, from its admittance at rising frequencies.

    The branch gives Re(Y)/w^2 = C1 tau / (1 + w^2 tau^2) with tau = Rz C1, so two frequencies give
    tau and C1, and the highest frequency's susceptance less the branch's gives C2.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    if frequencies.size != 3 or frequencies.shape != admittances.shape or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("filter_rc needs admittances at three rising frequencies")
    if not np.all(np.isfinite(admittances)) or np.any(admittances.imag <= 0) or np.any(admittances.real <= 0):
        raise MeasureError("the filter's admittance is not a lossy capacitor")
    omega = 2 * np.pi * frequencies
    p1, p2 = admittances.real[:2] / omega[:2] ** 2
    denominator = p2 * omega[1] ** 2 - p1 * omega[0] ** 2
    if not denominator > 0 or not p1 > p2:
        raise MeasureError("the filter's conductance does not rise like a series RC")
    tau = np.sqrt((p1 - p2) / denominator)
    c1 = p1 * (1 + (omega[0] * tau) ** 2) / tau
    c2 = admittances.imag[2] / omega[2] - c1 / (1 + (omega[2] * tau) ** 2)
    rz = tau / c1
    if not (rz > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"the filter fit gave Rz {rz:.3g}, C1 {c1:.3g}, C2 {c2:.3g}")
    return {"rz_ohm": float(rz), "c1_f": float(c1), "c2_f": float(c2)}


def fundamental_admittance(time, current, amplitude, freq):
    """Admittance at freq from the current drawn by a drive of amplitude * sin(2 pi freq t).

    The record is cut to an even number of drive periods from its start, so that a load which
    divides by two adds nothing at the drive frequency. Returns conductance + j susceptance.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("the admittance needs two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("the admittance record holds a value that is not finite")
    if amplitude == 0 or not freq > 0:
        raise MeasureError("the admittance needs a nonzero drive and a positive frequency")
    periods = int((time[-1] - time[0]) * freq + 1e-6) // 2 * 2
    if periods < 2:
        raise MeasureError("the admittance record holds fewer than two drive periods")
    stop = time[0] + periods / freq
    inside = time <= stop + 1e-18
    t, i = time[inside], current[inside]
    if t.size < 20 * periods:
        raise MeasureError(f"{t.size} samples are too few for {periods} drive periods")
    omega = 2 * math.pi * freq
    span = t[-1] - t[0]
    in_phase = 2 * np.trapezoid(i * np.sin(omega * t), t) / span
    quadrature = 2 * np.trapezoid(i * np.cos(omega * t), t) / span
    return complex(in_phase, quadrature) / amplitude


def richardson(freq_step, freq_half):
    """Frequency at zero step from readings at a step and at half of it, for an error in the step squared."""
    if not (freq_step > 0 and freq_half > 0):
        raise MeasureError("both frequency readings must be positive")
    return freq_half + (freq_half - freq_step) / 3


def step_coefficient(freq_step, freq_half, step):
    """Coefficient k of a reading f = f0 (1 - k (f0 step)^2), from readings at a step and half of it."""
    if not step > 0:
        raise MeasureError("the step must be positive")
    converged = richardson(freq_step, freq_half)
    return (1 - freq_step / converged) / (converged * step) ** 2


def step_corrected(freq, step, coefficient):
    """Frequency read at a fixed step, corrected to zero step with the measured coefficient."""
    freq = np.asarray(freq, dtype=float)
    if not np.all(freq > 0):
        raise MeasureError("a frequency to correct is not positive")
    if np.any(np.abs(coefficient * (freq * step) ** 2) > 0.05):
        raise MeasureError("the step correction exceeds 5%, so the step is too long to correct")
    converged = freq
    for _ in range(3):
        converged = freq / (1 - coefficient * (converged * step) ** 2)
    return converged


def step_check(freq_step, freq_half, step, repeat_ppm=50.0):
    """Shift of a reading at half the step, in ppm, and the coefficient that corrects every reading.

    The coefficient is zero where the reading repeats within repeat_ppm.
    """
    if not (freq_step > 0 and freq_half > 0 and math.isfinite(freq_step) and math.isfinite(freq_half)):
        raise MeasureError("the step check readings must be positive and finite")
    shift = (freq_half / freq_step - 1) * 1e6
    coefficient = step_coefficient(freq_step, freq_half, step) if abs(shift) > repeat_ppm else 0.0
    return shift, coefficient
