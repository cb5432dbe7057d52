# ----------------------------------------------------------------------------
# squarer_measure.py    squarer figures from testbench data
# ----------------------------------------------------------------------------

import os

import numpy as np

from tools.diaxtal import waveform
from tools.diaxtal.waveform import MeasureError

XT_FREQUENCY = 12e6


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
# Testbench figures
# ----------------------------------------------------------------------------

def duty_figures(path, vdd, period=1 / XT_FREQUENCY):
    table = waveform.read_table(path)
    t = waveform.column(table, "time")
    clk = waveform.column(table, "v(clk)")
    xt = waveform.column(table, "v(xt)")
    node_in = waveform.column(table, "in")
    trip = waveform.column(table, "trip")
    pbias = waveform.column(table, "v(pbias)")
    nbias = waveform.column(table, "v(nbias)")
    idd = waveform.column(table, "idd")
    return {
        "duty_pct": waveform.duty_cycle_pct(t, clk, vdd / 2),
        "clk_frequency_mhz": waveform.frequency(t, clk, vdd / 2) / 1e6,
        "xt_vpp": waveform.peak_to_peak(t, xt, t[0], t[-1]),
        "input_drift_mv": 1e3 * mean_drift(t, node_in, period),
        "input_offset_mv": 1e3 * (mean_over_periods(t, node_in, period)
                                  - mean_over_periods(t, trip, period)),
        "trip_v": mean_over_periods(t, trip, period),
        "pbias_ripple_mv": 1e3 * waveform.peak_to_peak(t, pbias, t[0], t[-1]),
        "nbias_ripple_mv": 1e3 * waveform.peak_to_peak(t, nbias, t[0], t[-1]),
        "idd_squarer_ua": 1e6 * mean_over_periods(t, idd, period),
    }


def startup_figures(path, vdd, period=1 / XT_FREQUENCY):
    table = waveform.read_table(path)
    t = waveform.column(table, "time")
    clk = waveform.column(table, "v(clk)")
    start = waveform.settled_toggle_time(t, clk, vdd / 2, period)
    return {"t_clock_us": 1e6 * start}
