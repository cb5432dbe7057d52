# ----------------------------------------------------------------------------
# test_sensing.py    known-answer tests of the sensing figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.diaxtal import sensing as s
from tools.diaxtal import sensing_post
from tools.diaxtal.waveform import MeasureError

PERIOD = 1 / 12e6


def ramp_sine(t, vpp_start, vpp_stop, mean=0.37):
    vpp = vpp_start + (vpp_stop - vpp_start) * t / t[-1]
    return mean + 0.5 * vpp * np.sin(2 * np.pi * t / PERIOD), vpp


def flag_at(t, when, rising=True, supply=1.8):
    high = t >= when if rising else t < when
    return np.where(high, supply, 0.0)


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def test_mean_between():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 1.0, 3.0)
    assert s.mean_between(t, v, 0, 1e-6) == pytest.approx(2.0, abs=0.01)
    assert s.mean_between(t, v, 0.6e-6, 1e-6) == pytest.approx(3.0)


def test_cycle_mean_of_offset_sine():
    t = np.linspace(0, 10 * PERIOD, 10 * 400 + 1)
    times, values = s.cycle_mean(t, 0.4 + 0.3 * np.sin(2 * np.pi * t / PERIOD), PERIOD)
    assert len(values) >= 8
    assert np.allclose(values, 0.4, atol=1e-3)


def test_cycle_mean_short_record():
    t = np.linspace(0, 0.5 * PERIOD, 11)
    with pytest.raises(MeasureError):
        s.cycle_mean(t, t, PERIOD)


# ----------------------------------------------------------------------------
# Trip
# ----------------------------------------------------------------------------

def test_trip_amplitude_rising():
    t = np.linspace(0, 40e-6, 400001)
    xt, vpp = ramp_sine(t, 0.5, 0.9)
    flag = flag_at(t, 20e-6)
    amplitude, when = s.trip_amplitude(t, xt, flag, 1.8, PERIOD, 0, 40e-6, 1)
    assert when == pytest.approx(20e-6, abs=1e-8)
    assert amplitude == pytest.approx(0.7, abs=0.002)


def test_trip_amplitude_falling_edge_is_not_rising():
    t = np.linspace(0, 40e-6, 400001)
    xt, _ = ramp_sine(t, 0.5, 0.9)
    flag = flag_at(t, 30e-6, rising=False)
    with pytest.raises(MeasureError):
        s.trip_amplitude(t, xt, flag, 1.8, PERIOD, 0, 40e-6, 1)
    amplitude, _ = s.trip_amplitude(t, xt, flag, 1.8, PERIOD, 0, 40e-6, -1)
    assert amplitude == pytest.approx(0.8, abs=0.002)


def test_trip_amplitude_chatter_raises():
    t = np.linspace(0, 40e-6, 400001)
    xt, _ = ramp_sine(t, 0.5, 0.9)
    flag = flag_at(t, 20e-6) - flag_at(t, 21e-6) + flag_at(t, 22e-6)
    with pytest.raises(MeasureError):
        s.trip_amplitude(t, xt, flag, 1.8, PERIOD, 0, 40e-6, 1)


def test_trip_amplitude_never_trips():
    t = np.linspace(0, 40e-6, 400001)
    xt, _ = ramp_sine(t, 0.5, 0.9)
    with pytest.raises(MeasureError):
        s.trip_amplitude(t, xt, np.zeros_like(t), 1.8, PERIOD, 0, 40e-6, 1)


# ----------------------------------------------------------------------------
# Tracking
# ----------------------------------------------------------------------------

def exponential_step(t, start, stop, tau, step_time):
    late = np.clip(t - step_time, 0, None)
    return stop + (start - stop) * np.exp(-late / tau)


def test_settle_time_known_answer():
    t = np.linspace(0, 20e-6, 20001)
    for start, stop in ((1.20, 1.22), (1.22, 1.20)):
        v = exponential_step(t, start, stop, 1e-6, 5e-6)
        lag, final = s.settle_time(t, v, 5e-6, 5e-3, 2e-6)
        assert final == pytest.approx(stop, abs=1e-4)
        assert lag == pytest.approx(math.log(4) * 1e-6, rel=0.02)


def test_settle_time_unsettled_raises():
    t = np.linspace(0, 20e-6, 20001)
    v = 1.0 + 0.01 * t / 1e-6
    with pytest.raises(MeasureError):
        s.settle_time(t, v, 5e-6, 5e-3, 2e-6)


def test_tracking_lag_picks_slowest_in_either_order():
    t = np.linspace(0, 20e-6, 200001)
    ripple = 0.01 * np.sin(2 * np.pi * t / PERIOD)
    fast = exponential_step(t, 1.0, 1.02, 0.5e-6, 5e-6) + ripple
    slow = exponential_step(t, 1.3, 1.28, 1.5e-6, 5e-6) + ripple
    for signals in ({"valley": fast, "replica": slow}, {"replica": slow, "valley": fast}):
        lag, name, lags = s.tracking_lag(t, signals, PERIOD, 5e-6, 5e-3, 2e-6)
        assert name == "replica"
        assert lag == pytest.approx(math.log(4) * 1.5e-6, rel=0.1)
        assert lags["valley"] == pytest.approx(math.log(4) * 0.5e-6, rel=0.2)
    signals = {"valley": slow, "replica": fast}
    assert s.tracking_lag(t, signals, PERIOD, 5e-6, 5e-3, 2e-6)[1] == "valley"


# ----------------------------------------------------------------------------
# Common mode
# ----------------------------------------------------------------------------

def test_resolved_span_high_and_low():
    common = np.round(np.linspace(0.45, 1.6, 116), 6)
    high = np.where((common >= 0.7) & (common <= 1.5), 1.8, 0.0)
    assert s.resolved_span(common, high, 1.8, True) == pytest.approx((0.7, 1.5), abs=1e-9)
    assert s.resolved_span(common, high, 1.8, False) == pytest.approx((0.45, 0.69), abs=1e-9)


def test_resolved_span_takes_longest_run():
    common = np.round(np.linspace(0.45, 1.6, 116), 6)
    flag = np.where((common <= 0.5) | ((common >= 0.8) & (common <= 1.2)), 1.8, 0.0)
    assert s.resolved_span(common, flag, 1.8, True) == pytest.approx((0.8, 1.2), abs=1e-9)


def test_resolved_span_never_raises():
    common = np.round(np.linspace(0.45, 1.6, 116), 6)
    with pytest.raises(MeasureError):
        s.resolved_span(common, np.full_like(common, 0.9), 1.8, True)
    with pytest.raises(MeasureError):
        s.resolved_span(common[:-1], np.zeros_like(common), 1.8, False)


def test_common_range_overlap_in_either_order():
    assert s.common_range([(0.6, 1.5), (0.7, 1.6)]) == (0.7, 1.5)
    assert s.common_range([(0.7, 1.6), (0.6, 1.5)]) == (0.7, 1.5)
    with pytest.raises(MeasureError):
        s.common_range([(0.5, 0.6), (0.7, 1.6)])
    with pytest.raises(MeasureError):
        s.common_range([])


def test_trip_level_both_directions():
    x = np.linspace(0.1, 0.4, 301)
    up = np.where(x > 0.231, 1.8, 0.0)
    assert s.trip_level(x, up, 1.8, 1) == pytest.approx(0.231, abs=1e-3)
    with pytest.raises(MeasureError):
        s.trip_level(x, up, 1.8, -1)
    down = np.where(x < 0.212, 1.8, 0.0)
    assert s.trip_level(x, down, 1.8, -1) == pytest.approx(0.212, abs=1e-3)


def test_trip_level_two_crossings_raise():
    x = np.linspace(0.1, 0.4, 301)
    flag = np.where((x > 0.2) & (x < 0.25) | (x > 0.3), 1.8, 0.0)
    with pytest.raises(MeasureError):
        s.trip_level(x, flag, 1.8, 1)
    with pytest.raises(MeasureError):
        s.trip_level(x, np.zeros_like(x), 1.8, 1)


def test_ramp_trips_known_answer():
    t = np.linspace(0, 200e-6, 20001)
    difference = 0.1 + 3e3 * np.minimum(t, 200e-6 - t)
    flag = np.where((difference > 0.23) & (t < 100e-6) | (difference > 0.21) & (t >= 100e-6), 1.8, 0.0)
    rise, fall = s.ramp_trips(t, difference, flag, 1.8, 100e-6)
    assert rise == pytest.approx(0.23, abs=1e-3)
    assert fall == pytest.approx(0.21, abs=1e-3)


def test_static_hysteresis_known_answer():
    static, k = 6e-3, 0.3e-3
    fast = static + k * math.sqrt(3e3)
    slow = static + k * math.sqrt(0.5e3)
    assert s.static_hysteresis(fast, 3e3, slow, 0.5e3) == pytest.approx(static, rel=1e-9)
    with pytest.raises(MeasureError):
        s.static_hysteresis(slow, 0.5e3, fast, 3e3)


# ----------------------------------------------------------------------------
# Trip bench
# ----------------------------------------------------------------------------

def write_trip_record(folder, when, flag_before=0.0, stop=20e-6):
    t = np.arange(0, stop, PERIOD / 40)
    xt, vpp = ramp_sine(t, 0.55, 0.85)
    above = np.where(t >= when, 1.8, flag_before)
    lines = ["time v(vdd) v(xt) v(above)"]
    lines += [f"{a:.9e} 1.8 {b:.9e} {c:.9e}" for a, b, c in zip(t, xt, above)]
    (folder / "sensing_trip.dat").write_text("\n".join(lines) + "\n")
    return float(np.interp(when, t, vpp))


@pytest.mark.parametrize("when", [9e-6, 15e-6])
def test_trip_bench_known_answer(tmp_path, monkeypatch, when):
    expected = write_trip_record(tmp_path, when)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (name, value), = sensing_post.trip()
    assert name == "trip_vpp"
    assert value == pytest.approx(expected, abs=0.01)


def test_trip_bench_flag_high_before_ramp(tmp_path, monkeypatch):
    write_trip_record(tmp_path, 12e-6, flag_before=1.8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        sensing_post.trip()


def test_trip_bench_missing_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        sensing_post.trip()
