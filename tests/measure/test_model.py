# ----------------------------------------------------------------------------
# test_model.py    model parameters from block runs, and the model itself
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools.diaxtal import model
from tools.diaxtal.waveform import MeasureError

PERIOD = 1.0 / model.F_DRIVE


def ramp_record(resistance, start_vpp, stop_vpp, cycles=240, points=60):
    """Sine current into a pure resistance of -resistance, amplitude ramped."""
    t = np.arange(cycles * points + 1) * PERIOD / points
    envelope = start_vpp + (stop_vpp - start_vpp) * t / t[-1]
    drive = envelope * 1e-3 * np.sin(2 * np.pi * model.F_DRIVE * t)
    across = -resistance * drive
    xt = 0.4 + 0.5 * envelope * np.sin(2 * np.pi * model.F_DRIVE * t)
    return t, drive, across, xt


# ----------------------------------------------------------------------------
# Negative resistance
# ----------------------------------------------------------------------------

def test_fundamentals_read_a_known_negative_resistance():
    t, drive, across, xt = ramp_record(25.0, 0.3, 0.9)
    rows = model.fundamentals(t, drive, across, xt, 0.0, t[-1])
    assert np.allclose(rows[:, 2], 25.0, rtol=1e-3)
    assert rows[0, 1] == pytest.approx(0.3 + 0.6 * 6 / 240, abs=0.005)
    assert rows[-1, 1] == pytest.approx(0.9 - 0.6 * 6 / 240, abs=0.005)


def test_fundamentals_keep_the_sign_of_a_positive_resistance():
    t, drive, _, xt = ramp_record(25.0, 0.3, 0.9)
    rows = model.fundamentals(t, drive, 25.0 * drive, xt, 0.0, t[-1])
    assert np.allclose(rows[:, 2], -25.0, rtol=1e-3)


def test_fundamentals_ignore_a_quadrature_voltage():
    t, drive, across, xt = ramp_record(10.0, 0.5, 0.5)
    quadrature = 300.0 * 1e-3 * 0.5 * np.cos(2 * np.pi * model.F_DRIVE * t)
    rows = model.fundamentals(t, drive, across + quadrature, xt, 0.0, t[-1])
    assert np.allclose(rows[:, 2], 10.0, rtol=2e-3)


def test_fundamentals_need_three_windows():
    t, drive, across, xt = ramp_record(25.0, 0.3, 0.9, cycles=30)
    with pytest.raises(MeasureError):
        model.fundamentals(t, drive, across, xt, 0.0, t[-1])


# ----------------------------------------------------------------------------
# Rn records
# ----------------------------------------------------------------------------

STAIR_RN = (30.0, 20.0, 14.0, 9.0)
STAIR_MEAN = (0.50, 0.45, 0.42, 0.43)


def stair_record(small_rn=60.0, points_per_cycle=20):
    """Drive of the schedule into a resistance of -Rn that steps with the stairs."""
    stairs, points = model.schedule()
    t = np.arange(0.0, stairs[-1][1] + 1e-9, PERIOD / points_per_cycle)
    level = np.interp(t, *zip(*points))
    drive = level * np.sin(2 * np.pi * model.F_DRIVE * t)
    rn = np.full_like(t, small_rn)
    mean = np.full_like(t, 0.55)
    for (start, _), value, centre in zip(stairs, STAIR_RN, STAIR_MEAN):
        rn[t >= start] = value
        mean[t >= start] = centre
    xt = mean + 500.0 * drive
    return t, drive, -rn * drive, xt


def test_stair_readings_give_amplitude_rn_and_mean_of_each_stair():
    readings = model.stair_readings(stair_record())
    assert len(readings) == len(model.I_STAIRS)
    for (vpp, rn, mean), current, value, centre in zip(readings, model.I_STAIRS, STAIR_RN, STAIR_MEAN):
        assert vpp == pytest.approx(1000.0 * current, rel=0.01)
        assert rn == pytest.approx(value, rel=1e-3)
        assert mean == pytest.approx(centre, abs=1e-3)


def test_small_signal_reads_the_small_level():
    vpp, rn = model.small_signal(stair_record(small_rn=55.0))
    assert vpp == pytest.approx(1000.0 * model.I_SMALL, rel=0.01)
    assert rn == pytest.approx(55.0, rel=1e-3)


def test_stair_readings_fail_on_a_short_record():
    t, drive, across, xt = stair_record()
    keep = t < model.schedule()[0][-1][0] + 5e-6
    with pytest.raises(MeasureError):
        model.stair_readings((t[keep], drive[keep], across[keep], xt[keep]))


def test_lock_means_follow_the_current_where_rn_equals_rk():
    low = [(0.50, 10.0, 0.46), (0.62, 8.0, 0.42), (0.74, 6.0, 0.40)]
    high = [(0.50, 30.0, 0.50), (0.62, 20.0, 0.46), (0.74, 11.0, 0.44)]
    means = model.lock_means(low, high, 12.0)
    assert means[0] == pytest.approx((0.50, 0.46 + 0.1 * 0.04))
    assert means[1] == pytest.approx((0.62, 0.42 + (1 / 3) * 0.04))
    assert means[2] == pytest.approx((0.74, 0.44))
    with pytest.raises(MeasureError):
        model.lock_means(high, low, 12.0)


def test_mean_expression_is_flat_outside_the_table_and_scaled_to_the_source():
    text = model.mean_expression([(0.5, 0.47), (0.86, 0.41)])
    values = [float(x) for x in text[len("pwl(v(envelope), "):-1].split(",")]
    assert values[:2] == [0.0, 0.47] and values[-2:] == [10.0, 0.41]
    assert values[2] == pytest.approx(0.5 / model.source_gain(), rel=1e-4)
    assert 0.95 < model.source_gain() < 0.98


def test_block_deck_takes_c0_from_the_crystal_file(tmp_path):
    crystal_file = tmp_path / "crystal.spice"
    crystal_file.write_text(".subckt diaxtal_crystal_real a b\nLk a m1 24m\nCk m1 m2 7.368f\nRk m2 b 12\n"
                            "C0 a b 3.3p\n.ends\n")
    deck = model.block_deck("* includes", crystal_file)
    assert "diaxtal_crystal_open c0=3.3e-12" in deck
    assert "c0=4p" not in deck


# ----------------------------------------------------------------------------
# Trip and lag
# ----------------------------------------------------------------------------

def test_lag_from_step_returns_a_known_time_constant():
    tau = 2.5e-6
    delay = tau * math.log((1.1 - 0.2) / (0.65 - 0.2))
    assert model.lag_from_step(delay, 1.1, 0.2, 0.65) == pytest.approx(tau)


def test_lag_from_step_needs_a_step_across_the_trip():
    with pytest.raises(MeasureError):
        model.lag_from_step(1e-6, 0.6, 0.2, 0.65)
    with pytest.raises(MeasureError):
        model.lag_from_step(-1e-6, 1.1, 0.2, 0.65)


def test_edge_on_ramp_finds_the_one_edge_in_its_direction():
    t = np.linspace(0, 20e-6, 2001)
    above = np.where((t > 5e-6) & (t < 15e-6), 1.8, 0.0)
    assert model.edge_on_ramp(t, above, 1.8, 1, 0.0, 10e-6) == pytest.approx(5e-6, abs=2e-8)
    assert model.edge_on_ramp(t, above, 1.8, -1, 10e-6, 20e-6) == pytest.approx(15e-6, abs=2e-8)
    with pytest.raises(MeasureError):
        model.edge_on_ramp(t, above, 1.8, -1, 0.0, 10e-6)
    with pytest.raises(MeasureError):
        model.edge_on_ramp(t, np.zeros_like(t), 1.8, 1, 0.0, 20e-6)


@pytest.mark.parametrize("trip, sign", [(0.70, 1), (0.65, -1)])
def test_still_trip_removes_a_lag_seen_at_two_slopes_in_either_order(trip, sign):
    tau = 1.5e-6
    fast = (trip + sign * 30e3 * tau, sign * 30e3)
    slow = (trip + sign * 10e3 * tau, sign * 10e3)
    assert model.still_trip(fast, slow) == pytest.approx(trip)
    assert model.still_trip(slow, fast) == pytest.approx(trip)


def test_still_trip_needs_two_distinct_slopes():
    with pytest.raises(MeasureError):
        model.still_trip((0.72, 10e3), (0.71, 9e3))


# ----------------------------------------------------------------------------
# DAC table and model output
# ----------------------------------------------------------------------------

def write_dac(folder, values):
    for code, value in enumerate(values):
        (folder / f"dac_{code}.op").write_text(f" v-sweep idac\n 0 {value:.6e}\n")


def test_dac_currents_read_every_code(tmp_path):
    write_dac(tmp_path, [1e-6 * code for code in range(32)])
    assert model.dac_currents(tmp_path)[31] == pytest.approx(31e-6)


def test_dac_currents_fail_on_a_missing_code_or_a_negative_current(tmp_path):
    values = [1e-6 * code for code in range(32)]
    values[12] = -10e-6
    write_dac(tmp_path, values)
    with pytest.raises(MeasureError):
        model.dac_currents(tmp_path)
    (tmp_path / "dac_12.op").unlink()
    with pytest.raises(MeasureError):
        model.dac_currents(tmp_path)


def test_model_figures_parse_and_fail_on_garbled_or_missing_lines():
    text = "model: t = 0 s\ndone = 1\nfail = 0\ncode = 11\nvpp = 0.71\nt_done_s = 0.00029\n"
    assert model.model_figures(text)["code"] == 11
    with pytest.raises(MeasureError):
        model.model_figures(text.replace("vpp = 0.71", "vpp = n/a"))
    with pytest.raises(MeasureError):
        model.model_figures(text.replace("code = 11\n", ""))


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def linear_parameters(trip):
    """Rn = rk + 50 (0.1 V per uA of I - A), so code c settles at 0.1 c V."""
    grid = np.linspace(0.05, 4.0, 80)
    curves = [(current, grid, 12.0 + 50.0 * (0.1 * current / 1e-6 - grid)) for current in (2e-6, 16e-6, 31e-6)]
    return {"dac": np.array([1e-6 * max(code, 0.5) for code in range(32)]), "curves": curves, "trip_rise": trip,
            "trip_fall": trip - 0.01, "lag": 1e-6, "volts_per_ampere": 500.0}


@pytest.mark.parametrize("trip, code", [(0.75, 8), (1.25, 13), (2.15, 22)])
def test_model_locks_at_the_lowest_code_above_the_trip(tmp_path, trip, code):
    parameters = linear_parameters(trip)
    model.write_parameters(tmp_path / "p.txt", parameters, 31.8e-6, 12.0, 27.0)
    figures = model.run_model(tmp_path, "case", tmp_path / "p.txt", 1e6, 5, 2e-6, 800e-6)
    assert figures["done"] == 1 and figures["fail"] == 0
    assert figures["code"] == code
    assert figures["vpp"] == pytest.approx(0.1 * code, rel=0.01)


def test_model_fails_on_a_parameter_file_that_lacks_the_dac(tmp_path):
    model.write_parameters(tmp_path / "p.txt", linear_parameters(0.75), 31.8e-6, 12.0, 27.0)
    text = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(line for line in text if not line.startswith("dac")) + "\n")
    with pytest.raises(MeasureError):
        model.run_model(tmp_path, "case", tmp_path / "p.txt", 1e6, 5, 2e-6, 800e-6)
