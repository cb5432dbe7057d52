# ----------------------------------------------------------------------------
# waveform.py    figures from ngspice transient and ac data
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, min_rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")
    names = lines[0]
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed data line: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return {name: rows[:, index] for index, name in enumerate(names)}


def run_folder():
    """The bench's run folder, from SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def column(table, name):
    for key in table:
        if key.lower() == name.lower():
            return table[key]
    raise MeasureError(f"no column {name} among {list(table)}")


def window(t, v, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"fewer than two samples from {start} to {stop}")
    return t[keep], v[keep]


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Interpolated times where v crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    above = v > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, cycles_min=4):
    rising = crossings(t, v, level, 1)
    if len(rising) < cycles_min + 1:
        raise MeasureError(f"only {len(rising)} rising edges through {level}")
    return (len(rising) - 1) / (rising[-1] - rising[0])


def duty_cycle_pct(t, v, level, cycles_min=4):
    """High time over whole periods, from the first to the last rising edge."""
    rising = crossings(t, v, level, 1)
    falling = crossings(t, v, level, -1)
    if len(rising) < cycles_min + 1:
        raise MeasureError(f"only {len(rising)} rising edges through {level}")
    first, last = rising[0], rising[-1]
    falls = falling[(falling > first) & (falling < last)]
    if len(falls) != len(rising) - 1:
        raise MeasureError("rising and falling edges do not alternate")
    high = np.sum(falls - rising[:-1])
    return 100.0 * high / (last - first)


def harmonic_pct(t, v, fundamental, order, cycles_min=20):
    """Amplitude of one harmonic over the fundamental's, in %, over whole periods from t[0]."""
    if not fundamental > 0 or order < 2:
        raise MeasureError(f"harmonic {order} of {fundamental} Hz")
    count = int(math.floor((t[-1] - t[0]) * fundamental + 1e-9))
    if count < cycles_min:
        raise MeasureError(f"only {count} periods for a harmonic")
    end = t[0] + count / fundamental
    keep = t <= end
    span, part = t[keep], v[keep]

    # Each step is integrated exactly as a straight line, because the uneven
    # steps of a transient would let the fundamental leak into the harmonic.
    slope = np.diff(part) / np.diff(span)

    def amplitude(n):
        w = 2 * np.pi * n * fundamental
        start = np.exp(-1j * w * span[:-1]) * (part[:-1] / (-1j * w) + slope / w**2)
        stop = np.exp(-1j * w * span[1:]) * (part[1:] / (-1j * w) + slope / w**2)
        return abs(np.sum(stop - start))

    first = amplitude(1)
    swing = float(part.max() - part.min())
    if not swing > 0 or 2 * first / (end - t[0]) < 1e-3 * swing / 2:
        raise MeasureError("no fundamental")
    return 100.0 * amplitude(order) / first


def peak_to_peak(t, v, start, stop):
    _, part = window(t, v, start, stop)
    return float(np.max(part) - np.min(part))


def per_period(t, v, period, reduce):
    """reduce(t_part, v_part) over consecutive spans of one period, stamped at each span's end."""
    if period <= 0:
        raise MeasureError("period must be positive")
    edges = np.arange(t[0], t[-1], period)
    if len(edges) < 2:
        raise MeasureError("record shorter than one period")
    slot = np.searchsorted(edges, t, side="right") - 1
    times, values = [], []
    for k in range(len(edges) - 1):
        keep = slot == k
        if np.count_nonzero(keep) >= 2:
            times.append(edges[k] + period)
            values.append(reduce(t[keep], v[keep]))
    return np.array(times), np.array(values)


def cycle_peak_to_peak(t, v, period):
    """Envelope as peak to peak over consecutive spans of one period."""
    return per_period(t, v, period, lambda _, part: np.max(part) - np.min(part))


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def first_time_at_least(times, values, level):
    hit = np.nonzero(values >= level)[0]
    if len(hit) == 0:
        raise MeasureError(f"never reaches {level}")
    return float(times[hit[0]])


def settled_toggle_time(t, v, level, period, tolerance=0.2, cycles=20):
    """Start of the first run of `cycles` rising edges spaced within tolerance of period."""
    rising = crossings(t, v, level, 1)
    if len(rising) < cycles + 1:
        raise MeasureError(f"only {len(rising)} rising edges through {level}")
    good = np.abs(np.diff(rising) - period) <= tolerance * period
    run = 0
    for k, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run == cycles:
            return float(rising[k - cycles + 1])
    raise MeasureError(f"no {cycles} regular periods of {period} s")


# ----------------------------------------------------------------------------
# Averages over whole periods
# ----------------------------------------------------------------------------

def cycle_means(t, v, period):
    """Mean of v over each whole period from the first sample on."""
    if period <= 0:
        raise MeasureError("period must be positive")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or len(t) != len(v):
        raise MeasureError("time and value columns differ or are too short")
    count = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError("record shorter than one period")
    edges = t[0] + period * np.arange(count + 1)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    at_edges = np.interp(edges, t, charge)
    return np.diff(at_edges) / period


def mean_over_periods(t, v, period):
    return float(np.mean(cycle_means(t, v, period)))


def mean_drift(t, v, period):
    """Last whole-period mean less the first."""
    means = cycle_means(t, v, period)
    if len(means) < 2:
        raise MeasureError("a drift needs two periods or more")
    return float(means[-1] - means[0])


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def phase_margin_deg(f, real, imag):
    """Phase margin of a loop gain T = real + j imag, positive at low frequency."""
    gain = np.hypot(real, imag)
    phase = np.degrees(np.unwrap(np.arctan2(imag, real)))
    if gain[0] <= 1:
        raise MeasureError(f"loop gain {gain[0]:.3g} at {f[0]:.3g} Hz is not above 1")
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at {f[0]:.3g} Hz: not negative feedback")
    down = np.nonzero((gain[:-1] > 1) & (gain[1:] <= 1))[0]
    if len(down) == 0:
        raise MeasureError("loop gain never falls through 1")
    k = down[0]
    x = (math.log(gain[k]) - 0.0) / (math.log(gain[k]) - math.log(gain[k + 1]))
    at_unity = phase[k] + x * (phase[k + 1] - phase[k])
    return 180.0 + at_unity


def reactance_zero(f, reactance):
    """Frequencies where the loop reactance falls through zero, interpolated."""
    sign = np.sign(reactance)
    index = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if len(index) == 0:
        raise MeasureError("loop reactance never changes sign")
    f0, f1 = f[index], f[index + 1]
    x0, x1 = reactance[index], reactance[index + 1]
    return f0 - x0 * (f1 - f0) / (x1 - x0)


def motional_reactance(f, inductance, capacitance):
    w = 2 * np.pi * f
    return w * inductance - 1.0 / (w * capacitance)


def loop_margin(f, real, imag, inductance, capacitance, resistance):
    """Negative resistance over rk, where the loop reactance cancels.

    real and imag are the impedance that the motional arm sees, with C0 in it.
    """
    loop = imag + motional_reactance(f, inductance, capacitance)
    zeros = reactance_zero(f, loop)
    if len(zeros) != 1:
        raise MeasureError(f"{len(zeros)} zeros of the loop reactance in the sweep")
    f0 = zeros[0]
    negative = -np.interp(f0, f, real)
    return float(f0), float(negative / resistance)


def spread_ppm(frequencies):
    """Largest minus smallest frequency, in ppm of their mean."""
    values = np.asarray(frequencies, dtype=float)
    if len(values) < 2:
        raise MeasureError("a spread needs two frequencies or more")
    return float((values.max() - values.min()) / values.mean() * 1e6)
