# ----------------------------------------------------------------------------
# test_waveform.py    known-answer tests of the measurement code
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools.diaxtal import waveform as w

CYCLE = 1 / 12e6


def square(duty, period=1e-6, cycles=10, points=2000):
    t = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (t / period) % 1.0
    return t, np.where(phase < duty, 1.8, 0.0) + 0.0 * t


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_table(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(xt)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = w.read_table(path)
    assert list(w.column(table, "V(XT)")) == [1, 2, 3]


def test_read_missing(tmp_path):
    with pytest.raises(w.MeasureError):
        w.read_table(tmp_path / "none.dat")


def test_read_garbled(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(xt)\n 0 1\n 1e-9 x2\n 2e-9 3\n")
    with pytest.raises(w.MeasureError):
        w.read_table(path)


def test_read_nan(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(xt)\n 0 1\n 1e-9 nan\n 2e-9 3\n")
    with pytest.raises(w.MeasureError):
        w.read_table(path)


def test_read_short_row(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" time v(xt)\n 0 1\n 1e-9\n 2e-9 3\n")
    with pytest.raises(w.MeasureError):
        w.read_table(path)


def test_missing_column():
    with pytest.raises(w.MeasureError):
        w.column({"time": np.zeros(3)}, "v(xt)")


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_duty_known():
    t, v = square(0.30)
    assert w.duty_cycle_pct(t, v, 0.9) == pytest.approx(30.0, abs=0.05)


def test_duty_inverted_is_complement():
    t, v = square(0.30)
    assert w.duty_cycle_pct(t, 1.8 - v, 0.9) == pytest.approx(70.0, abs=0.05)


def test_duty_too_few_edges():
    t, v = square(0.5, cycles=2)
    with pytest.raises(w.MeasureError):
        w.duty_cycle_pct(t, v, 0.9)


def test_duty_flat_signal():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(w.MeasureError):
        w.duty_cycle_pct(t, np.zeros_like(t), 0.9)


def test_frequency_known():
    t = np.linspace(0, 2e-6, 200001)
    v = 0.5 + 0.3 * np.sin(2 * np.pi * 12e6 * t)
    assert w.frequency(t, v, 0.5) == pytest.approx(12e6, rel=1e-4)


def test_crossing_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(w.crossings(t, v, 0.5, 1)) == [0.5, 2.5]
    assert list(w.crossings(t, v, 0.5, -1)) == [1.5]


def test_peak_to_peak_window():
    t = np.linspace(0, 1, 1001)
    v = np.where(t < 0.5, 2 * np.sin(40 * t), 0.5 * np.sin(40 * t))
    assert w.peak_to_peak(t, v, 0.6, 1.0) == pytest.approx(1.0, abs=0.01)
    with pytest.raises(w.MeasureError):
        w.peak_to_peak(t, v, 0.7, 0.6)


def test_envelope_and_threshold_time():
    period = 1e-7
    t = np.linspace(0, 100 * period, 100 * 200 + 1)
    amplitude = np.minimum(t / (50 * period), 1.0)
    v = amplitude * np.sin(2 * np.pi * t / period)
    times, values = w.cycle_peak_to_peak(t, v, period)
    start = w.first_time_at_least(times, values, 1.0)
    assert start == pytest.approx(26 * period, abs=1.01 * period)
    with pytest.raises(w.MeasureError):
        w.first_time_at_least(times, values, 2.5)


def test_settled_toggle():
    period = 1e-7
    t = np.linspace(0, 100 * period, 100 * 200 + 1)
    v = np.where(t > 30 * period, np.sin(2 * np.pi * t / period), -1.0)
    start = w.settled_toggle_time(t, v, 0.0, period)
    assert start == pytest.approx(30 * period, abs=0.01 * period)
    with pytest.raises(w.MeasureError):
        w.settled_toggle_time(t, v, 0.0, 2 * period)


# ----------------------------------------------------------------------------
# Averages over whole periods
# ----------------------------------------------------------------------------

def test_cycle_means_of_offset_sine():
    t = np.linspace(0, 10 * CYCLE, 10 * 400 + 1)
    v = 0.7 + 0.25 * np.sin(2 * np.pi * t / CYCLE)
    means = w.cycle_means(t, v, CYCLE)
    assert len(means) == 10
    assert means == pytest.approx(np.full(10, 0.7), abs=1e-6)


def test_cycle_means_of_ramp():
    t = np.linspace(0, 4 * CYCLE, 4 * 400 + 1)
    means = w.cycle_means(t, 2.0 * t / CYCLE, CYCLE)
    assert means == pytest.approx([1.0, 3.0, 5.0, 7.0], abs=1e-6)


def test_drift_sign_and_size():
    t = np.linspace(0, 6 * CYCLE, 6 * 400 + 1)
    ripple = 0.3 * np.sin(2 * np.pi * t / CYCLE)
    rising = 0.7 + 1e-3 * t / CYCLE + ripple
    falling = 0.7 - 1e-3 * t / CYCLE + ripple
    assert w.mean_drift(t, rising, CYCLE) == pytest.approx(5e-3, rel=1e-4)
    assert w.mean_drift(t, falling, CYCLE) == pytest.approx(-5e-3, rel=1e-4)


def test_averages_reject_bad_input():
    t = np.linspace(0, 3 * CYCLE, 301)
    with pytest.raises(w.MeasureError):
        w.cycle_means(t, np.zeros_like(t), 0.0)
    with pytest.raises(w.MeasureError):
        w.cycle_means(t, np.zeros(10), CYCLE)
    with pytest.raises(w.MeasureError):
        w.cycle_means(t[:20], np.zeros(20), CYCLE)
    with pytest.raises(w.MeasureError):
        w.mean_drift(t[:150], np.zeros(150), CYCLE)


# ----------------------------------------------------------------------------
# Small signal
# ----------------------------------------------------------------------------

def two_pole(a0, p1, p2, f):
    s = 2j * np.pi * f
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_phase_margin_single_pole():
    f = np.logspace(0, 8, 801)
    loop = two_pole(100, 1e3, 1e12, f)
    expected = 180 - np.degrees(np.arctan(np.sqrt(100**2 - 1)))
    assert w.phase_margin_deg(f, loop.real, loop.imag) == pytest.approx(expected, abs=0.2)


def test_phase_margin_two_pole():
    f = np.logspace(0, 8, 4001)
    loop = two_pole(1000, 1e2, 1e5, f)
    unity = f[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e2) + np.arctan(unity / 1e5))
    assert w.phase_margin_deg(f, loop.real, loop.imag) == pytest.approx(expected, abs=0.5)
    assert 40 < expected < 60


def test_phase_margin_positive_feedback():
    f = np.logspace(0, 8, 801)
    loop = -two_pole(100, 1e3, 1e12, f)
    with pytest.raises(w.MeasureError):
        w.phase_margin_deg(f, loop.real, loop.imag)


def test_phase_margin_no_crossing():
    f = np.logspace(0, 3, 301)
    loop = two_pole(100, 1e6, 1e7, f)
    with pytest.raises(w.MeasureError):
        w.phase_margin_deg(f, loop.real, loop.imag)


def test_loop_margin_known():
    lk, ck, rk = 24e-3, 7.368e-15, 12.0
    f = np.linspace(11.95e6, 12.05e6, 2001)
    load = 1.0 / (2 * np.pi * 12.0e6 * 8e-12)
    real = np.full_like(f, -60.0)
    imag = np.full_like(f, -load)
    f0, margin = w.loop_margin(f, real, imag, lk, ck, rk)
    assert margin == pytest.approx(5.0, rel=1e-9)
    assert w.motional_reactance(np.array([f0]), lk, ck)[0] == pytest.approx(load, rel=1e-6)


def test_loop_margin_lossy_is_negative():
    f = np.linspace(11.95e6, 12.05e6, 2001)
    real = np.full_like(f, 30.0)
    imag = np.full_like(f, -1500.0)
    _, margin = w.loop_margin(f, real, imag, 24e-3, 7.368e-15, 12.0)
    assert margin == pytest.approx(-2.5)


def test_loop_margin_outside_sweep():
    f = np.linspace(13e6, 14e6, 101)
    with pytest.raises(w.MeasureError):
        w.loop_margin(f, -60 + 0 * f, -1500 + 0 * f, 24e-3, 7.368e-15, 12.0)


def test_spread_both_orders():
    assert w.spread_ppm([12e6, 12e6 + 120]) == pytest.approx(10.0, rel=1e-5)
    assert w.spread_ppm([12e6 + 120, 12e6]) == pytest.approx(10.0, rel=1e-5)
    assert w.spread_ppm([12e6 + 60, 12e6 + 120, 12e6]) == pytest.approx(10.0, rel=1e-5)
    with pytest.raises(w.MeasureError):
        w.spread_ppm([12e6])


def test_read_one_row(tmp_path):
    path = tmp_path / "a.op"
    path.write_text(" vdd gm_us\n 1.8 200\n")
    assert w.column(w.read_table(path, min_rows=1), "gm_us")[0] == 200
    with pytest.raises(w.MeasureError):
        w.read_table(path)
    path.write_text(" vdd gm_us\n")
    with pytest.raises(w.MeasureError):
        w.read_table(path, min_rows=1)


# ----------------------------------------------------------------------------
# Harmonic content
# ----------------------------------------------------------------------------

def harmonic_record(second=0.01, third=0.0, points=200, cycles=40, phase=0.3):
    f = 12e6
    base = np.linspace(0, 1, points, endpoint=False)
    base = np.concatenate((base[base < 0.3], np.linspace(0.3, 1, 3 * points, endpoint=False)))
    t = (np.arange(cycles)[:, None] + base[None, :]).ravel() / f
    t = np.append(t, cycles / f)
    v = 0.45 + 0.35 * np.sin(2 * np.pi * f * t) + 0.35 * second * np.sin(4 * np.pi * f * t + phase)
    v += 0.35 * third * np.sin(6 * np.pi * f * t)
    return t, v, f


def test_harmonic_known():
    t, v, f = harmonic_record(second=0.01)
    assert w.harmonic_pct(t, v, f, 2) == pytest.approx(1.0, abs=0.01)


def test_harmonic_twice():
    t, v, f = harmonic_record(second=0.02, third=0.005)
    assert w.harmonic_pct(t, v, f, 2) == pytest.approx(2.0, abs=0.01)
    assert w.harmonic_pct(t, v, f, 3) == pytest.approx(0.5, abs=0.01)


def test_harmonic_short_record():
    t, v, f = harmonic_record(cycles=5)
    with pytest.raises(w.MeasureError):
        w.harmonic_pct(t, v, f, 2)


def test_harmonic_no_fundamental():
    t, v, f = harmonic_record()
    with pytest.raises(w.MeasureError):
        w.harmonic_pct(t, np.full_like(t, 0.45), f, 2)
