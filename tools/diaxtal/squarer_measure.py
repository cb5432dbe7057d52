# ----------------------------------------------------------------------------
# squarer_measure.py    squarer figures from testbench data
# ----------------------------------------------------------------------------

from tools.diaxtal import waveform

XT_FREQUENCY = 12e6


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
        "input_drift_mv": 1e3 * waveform.mean_drift(t, node_in, period),
        "input_offset_mv": 1e3 * (waveform.mean_over_periods(t, node_in, period)
                                  - waveform.mean_over_periods(t, trip, period)),
        "trip_v": waveform.mean_over_periods(t, trip, period),
        "pbias_ripple_mv": 1e3 * waveform.peak_to_peak(t, pbias, t[0], t[-1]),
        "nbias_ripple_mv": 1e3 * waveform.peak_to_peak(t, nbias, t[0], t[-1]),
        "idd_squarer_ua": 1e6 * waveform.mean_over_periods(t, idd, period),
    }


def startup_figures(path, vdd, period=1 / XT_FREQUENCY):
    table = waveform.read_table(path)
    t = waveform.column(table, "time")
    clk = waveform.column(table, "v(clk)")
    start = waveform.settled_toggle_time(t, clk, vdd / 2, period)
    return {"t_clock_us": 1e6 * start}
