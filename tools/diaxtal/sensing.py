# ----------------------------------------------------------------------------
# sensing.py    figures of the detector and comparator benches
# ----------------------------------------------------------------------------

import numpy as np

from tools.diaxtal.waveform import MeasureError, crossings, cycle_peak_to_peak, per_period, window


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def mean_between(t, v, start, stop):
    """Time average of v from start to stop."""
    part_t, part_v = window(t, v, start, stop)
    return float(np.trapezoid(part_v, part_t) / (part_t[-1] - part_t[0]))


def cycle_mean(t, v, period):
    """Time average over consecutive spans of one period, stamped at each span's end."""
    return per_period(t, v, period, lambda part_t, part_v: np.trapezoid(part_v, part_t) / (part_t[-1] - part_t[0]))


# ----------------------------------------------------------------------------
# Trip
# ----------------------------------------------------------------------------

def logic_edges(t, v, supply, start, stop, direction):
    """Crossings of half the supply from start to stop, rising (+1) or falling (-1)."""
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    edges = crossings(t, v, 0.5 * supply, direction)
    return edges[(edges >= start) & (edges <= stop)]


def trip_amplitude(t, xt, flag, supply, period, start, stop, direction):
    """XT peak to peak at the single edge of flag between start and stop.

    Returns the amplitude and the edge time. More than one edge in the window
    is chatter and raises, as does none.
    """
    edges = logic_edges(t, flag, supply, start, stop, direction)
    if len(edges) == 0:
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge from {start} to {stop}")
    if len(edges) > 1:
        raise MeasureError(f"{len(edges)} edges from {start} to {stop}: output chatters")
    times, vpp = cycle_peak_to_peak(t, xt, period)
    when = float(edges[0])
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"edge at {when} outside the envelope record")
    return float(np.interp(when, times, vpp)), when


def trip_level(x, flag, supply, direction):
    """Value of x at the single crossing of flag through half the supply."""
    x = np.asarray(x, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if len(x) != len(flag) or len(x) < 2:
        raise MeasureError("sweep and flag differ in length or are empty")
    level = 0.5 * supply
    high = flag > level
    if direction > 0:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    elif direction < 0:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    else:
        raise MeasureError("direction must be +1 or -1")
    if len(index) != 1:
        raise MeasureError(f"{len(index)} crossings where one was expected")
    k = index[0]
    share = (level - flag[k]) / (flag[k + 1] - flag[k])
    return float(x[k] + share * (x[k + 1] - x[k]))


def ramp_trips(t, difference, flag, supply, turn):
    """Difference at the rising edge before the turn and at the falling edge after it."""
    before = t <= turn
    after = t >= turn
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
        raise MeasureError(f"turn at {turn} leaves no ramp on one side")
    rise = trip_level(difference[before], flag[before], supply, 1)
    fall = trip_level(difference[after], flag[after], supply, -1)
    return rise, fall


def static_hysteresis(fast, rate_fast, slow, rate_slow):
    """Hysteresis at zero ramp rate from two rates, the delay part growing as sqrt(rate)."""
    if not 0 < rate_slow < rate_fast:
        raise MeasureError("rates must be positive, the slow one first smaller")
    root_fast, root_slow = np.sqrt(rate_fast), np.sqrt(rate_slow)
    return float((slow * root_fast - fast * root_slow) / (root_fast - root_slow))


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

def settle_time(times, values, step_time, tolerance, final_span):
    """Time after step_time until values stay within tolerance of their final level.

    The final level is the average of the samples in the last final_span.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    tail = times >= times[-1] - final_span
    if np.count_nonzero(tail) < 2:
        raise MeasureError("fewer than two samples in the final span")
    after = times > step_time
    if np.count_nonzero(after & ~tail) < 1:
        raise MeasureError("no samples between the step and the final span")
    final = float(np.mean(values[tail]))
    outside = np.nonzero(after & (np.abs(values - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if tail[last]:
        raise MeasureError("still outside the tolerance in the final span")
    return float(times[last + 1] - step_time), final


def tracking_lag(t, signals, period, step_time, tolerance, final_span):
    """Settling time of each cycle-averaged signal, and the slowest of them."""
    if not signals:
        raise MeasureError("no signals")
    lags = {}
    for name, v in signals.items():
        times, values = cycle_mean(t, v, period)
        lags[name], _ = settle_time(times, values, step_time, tolerance, final_span)
    slowest = max(lags, key=lags.get)
    return lags[slowest], slowest, lags


# ----------------------------------------------------------------------------
# Common mode
# ----------------------------------------------------------------------------

def resolved_span(common, flag, supply, expect_high):
    """Lowest and highest common mode of the longest run where flag is a clean expected level."""
    common = np.asarray(common, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if len(common) != len(flag) or len(common) < 2:
        raise MeasureError("common mode and flag differ in length or are empty")
    if expect_high:
        good = flag >= 0.9 * supply
    else:
        good = flag <= 0.1 * supply
    best, best_span, run_start = 0, None, None
    for k, ok in enumerate(np.append(good, False)):
        if ok and run_start is None:
            run_start = k
        elif not ok and run_start is not None:
            if k - run_start > best:
                best, best_span = k - run_start, (run_start, k - 1)
            run_start = None
    if best_span is None:
        raise MeasureError("the flag is never at the expected level")
    return float(common[best_span[0]]), float(common[best_span[1]])


def common_range(spans):
    """Overlap of the spans (low, high) of every case."""
    if not spans:
        raise MeasureError("no spans")
    low = max(span[0] for span in spans)
    high = min(span[1] for span in spans)
    if low > high:
        raise MeasureError(f"spans {spans} do not overlap")
    return low, high
