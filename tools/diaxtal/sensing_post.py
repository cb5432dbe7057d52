# ----------------------------------------------------------------------------
# sensing_post.py    figures from the sensing benches' data
# ----------------------------------------------------------------------------

import numpy as np

from tools.diaxtal import sensing as s
from tools.diaxtal.waveform import MeasureError, column, cycle_peak_to_peak, read_table, run_folder, window

PERIOD      = 1 / 12e6
RAMP_START  = 5e-6
RAMP_TURN   = 45e-6
RAMP_STOP   = 85e-6
STEP_TIME   = 10e-6
TOLERANCE   = 5e-3
FINAL_SPAN  = 2e-6
RATE_FAST   = 3e3
RATE_SLOW   = 0.5e3


def table(name):
    return read_table(run_folder() / name)


def supply_of(data):
    return float(np.median(column(data, "v(vdd)")))


# ----------------------------------------------------------------------------
# Amplitude ramp
# ----------------------------------------------------------------------------

def rising_trip(data, stop):
    """XT amplitude and time of the rise of above, which must start low."""
    t = column(data, "time")
    above = column(data, "v(above)")
    supply = supply_of(data)
    start_flag = s.mean_between(t, above, RAMP_START - 1e-6, RAMP_START)
    if start_flag > 0.1 * supply:
        raise MeasureError(f"above is {start_flag:.3g} V before the ramp, not low")
    return s.trip_amplitude(t, column(data, "v(xt)"), above, supply, PERIOD, RAMP_START, stop, 1)


def sweep():
    figures = []
    data = table("sensing_sweep.dat")
    t = column(data, "time")
    xt = column(data, "v(xt)")
    valley = column(data, "v(valley)")
    replica = column(data, "v(replica)")
    above = column(data, "v(above)")
    supply = supply_of(data)
    trip_up, when_up = rising_trip(data, RAMP_TURN)
    trip_down, when_down = s.trip_amplitude(t, xt, above, supply, PERIOD, RAMP_TURN, RAMP_STOP, -1)

    before = (when_up - 1e-6, when_up)
    quiet_low = (RAMP_START - 2e-6, RAMP_START)
    quiet_high = (RAMP_TURN - 2e-6, RAMP_TURN)
    valley_v = s.mean_between(t, valley, *before)
    replica_v = s.mean_between(t, replica, *before)
    times, replica_ripple = cycle_peak_to_peak(t, replica, PERIOD)
    _, valley_ripple = cycle_peak_to_peak(t, valley, PERIOD)
    at_trip = np.argmin(np.abs(times - when_up))

    figures.append(("trip_vpp", trip_up))
    figures.append(("trip_down_vpp", trip_down))
    figures.append(("hysteresis_pct", 100 * (trip_up - trip_down) / trip_up))
    figures.append(("trip_us", when_up * 1e6))
    figures.append(("valley_v", valley_v))
    figures.append(("replica_v", replica_v))
    figures.append(("difference_v", replica_v - valley_v))
    figures.append(("headroom_v", supply - float(np.max(window(t, replica, *before)[1]))))
    figures.append(("replica_ripple_mv", 1e3 * replica_ripple[at_trip]))
    figures.append(("valley_ripple_mv", 1e3 * valley_ripple[at_trip]))
    figures.append(("idd_det_ua", 1e6 * s.mean_between(t, column(data, "idd_det"), *before)))

    # The last microsecond before the edge holds the crossover current of the
    # first inverter, so the comparator is read in both quiet states instead.
    idd_low = s.mean_between(t, column(data, "idd_cmp"), *quiet_low)
    idd_high = s.mean_between(t, column(data, "idd_cmp"), *quiet_high)
    figures.append(("idd_cmp_low_ua", 1e6 * idd_low))
    figures.append(("idd_cmp_high_ua", 1e6 * idd_high))
    figures.append(("idd_cmp_ua", 1e6 * max(idd_low, idd_high)))
    return figures


def trip():
    data = table("sensing_trip.dat")
    trip_up, _ = rising_trip(data, column(data, "time")[-1])
    return [("trip_vpp", trip_up)]


# ----------------------------------------------------------------------------
# Code step
# ----------------------------------------------------------------------------

def step():
    figures = []
    data = table("sensing_step.dat")
    t = column(data, "time")
    signals = {"valley": column(data, "v(valley)"), "replica": column(data, "v(replica)")}
    lag, _, lags = s.tracking_lag(t, signals, PERIOD, STEP_TIME, TOLERANCE, FINAL_SPAN)
    figures.append(("lag_us", lag * 1e6))
    figures.append(("lag_valley_us", lags["valley"] * 1e6))
    figures.append(("lag_replica_us", lags["replica"] * 1e6))
    return figures


# ----------------------------------------------------------------------------
# Common mode
# ----------------------------------------------------------------------------

def common():
    figures = []
    spans = []
    for name, expect_high in (("comparator_cm_high.dat", True), ("comparator_cm_low.dat", False)):
        data = table(name)
        supply = supply_of(data)
        mid = 0.5 * (column(data, "v(replica)") + column(data, "v(valley)"))
        spans.append(s.resolved_span(mid, column(data, "v(above)"), supply, expect_high))
    low, high = s.common_range(spans)
    figures.append(("cm_low_v", low))
    figures.append(("cm_high_v", high))

    hysteresis = {}
    for name in ("fast", "slow"):
        data = table(f"comparator_{name}.dat")
        t = column(data, "time")
        difference = column(data, "v(replica)") - column(data, "v(valley)")
        rise, fall = s.ramp_trips(t, difference, column(data, "v(above)"), supply_of(data), t[-1] / 2)
        hysteresis[name] = rise - fall
        figures.append((f"trip_{name}_v", rise))
    figures.append(("hysteresis_fast_mv", 1e3 * hysteresis["fast"]))
    figures.append(("hysteresis_slow_mv", 1e3 * hysteresis["slow"]))
    static = s.static_hysteresis(hysteresis["fast"], RATE_FAST, hysteresis["slow"], RATE_SLOW)
    figures.append(("static_hysteresis_mv", 1e3 * static))
    return figures
