# ----------------------------------------------------------------------------
# test_calibration.py    figures of the whole-circuit calibration run
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import calibration
from tools.diaxtal import crystal, waveform


def record(code=11, vpp=0.7, idd=40e-6, frequency=12.06e6, done_at=300e-6, end=None, fail=False,
           supply=1.8, step=1e-9, times=None, duty=0.48, second=0.015):
    end = done_at + 34e-6 if end is None else end
    t = np.arange(0, end, step) if times is None else times
    table = {"time": t, "vsupply": np.full_like(t, supply), "idd": np.full_like(t, idd)}
    phase = 2 * np.pi * frequency * t
    table["v(xt)"] = 0.4 + vpp / 2 * (np.sin(phase) + second * np.cos(2 * phase))
    table["v(clk_out)"] = np.where((frequency * t) % 1.0 < duty, supply, 0.0)
    table["v(done)"] = np.where(t > done_at, supply, 0.0)
    table["v(fail)"] = np.full_like(t, supply if fail else 0.0)
    for bit, name in enumerate(calibration.CODE_BITS):
        level = supply * ((code >> (4 - bit)) & 1)
        table[f"v({name})"] = np.full_like(t, level)
    return table


def figures(table):
    return dict(calibration.transient_figures(table))


def test_known_record():
    result = figures(record())
    assert result["done"] == 1.0
    assert result["code"] == 11
    assert result["vpp"] == pytest.approx(0.7, rel=0.01)
    assert result["idd_ua"] == pytest.approx(40.0)
    assert result["freq_error_pct"] == pytest.approx(0.5, abs=0.01)
    assert result["t_done_us"] == pytest.approx(300.0, abs=0.01)
    assert result["duty_core_pct"] == pytest.approx(48.0, abs=0.05)
    assert result["xt_h2_pct"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("duty, second", [(0.53, 0.03), (0.47, 0.0)])
def test_core_duty_and_harmonic(duty, second):
    result = figures(record(duty=duty, second=second))
    assert result["duty_core_pct"] == pytest.approx(100 * duty, abs=0.05)
    assert result["xt_h2_pct"] == pytest.approx(100 * second, abs=0.02)


def test_clock_missing():
    table = record()
    del table["v(clk_out)"]
    with pytest.raises(waveform.MeasureError):
        figures(table)


def test_supply_current_is_a_time_average():
    # 40 uA less a 20 uA sine, with 10 points in each period's low half and
    # 100 in its high half: 40 uA over time, about 50 over samples.
    period = 1 / 12e6
    first = np.linspace(0, 0.5, 10, endpoint=False)
    second = np.linspace(0.5, 1, 100, endpoint=False)
    phase = np.concatenate((first, second))
    t = (np.arange(0, 4100)[:, None] + phase[None, :]).ravel() * period
    table = record(times=t)
    table["idd"] = 40e-6 - 20e-6 * np.sin(2 * np.pi * t / period)
    assert figures(table)["idd_ua"] == pytest.approx(40.0, rel=0.01)


def test_code_bit_order():
    assert figures(record(code=16))["code"] == 16
    assert figures(record(code=1))["code"] == 1


def test_frequency_error_both_sides():
    low = figures(record(frequency=11.94e6))["freq_error_pct"]
    high = figures(record(frequency=12.06e6))["freq_error_pct"]
    assert low == pytest.approx(0.5, abs=0.01) and high == pytest.approx(0.5, abs=0.01)


def test_fail_is_not_done():
    assert figures(record(fail=True))["done"] == 0.0


def test_fail_without_done():
    table = record(done_at=1.0, end=200e-6)
    table["v(fail)"] = np.where(table["time"] > 150e-6, 1.8, 0.0)
    result = figures(table)
    assert result["done"] == 0.0 and result["t_fail_us"] == pytest.approx(150.0, abs=0.01)
    assert "vpp" not in result


def test_no_done_is_an_error():
    with pytest.raises(waveform.MeasureError):
        figures(record(done_at=1.0, end=100e-6))


def test_short_record_is_an_error():
    with pytest.raises(waveform.MeasureError):
        figures(record(end=310e-6))


def test_code_moving_after_done_is_an_error():
    table = record(code=11)
    t = table["time"]
    table["v(code0)"] = np.where(t > 320e-6, 0.0, 1.8)
    with pytest.raises(waveform.MeasureError):
        figures(table)


def test_dead_oscillator_is_an_error():
    table = record()
    table["v(xt)"] = np.full_like(table["time"], 0.4)
    with pytest.raises(waveform.MeasureError):
        figures(table)


# ----------------------------------------------------------------------------
# Margin over temperature at the locked code
# ----------------------------------------------------------------------------

def write_margin(folder, celsius, margin, witness):
    """A loop impedance whose reactance cancels the real arm's at 11.975 MHz."""
    arm = crystal.arm("real")
    f = np.linspace(11.96e6, 11.99e6, 301)
    imag = -waveform.motional_reactance(f, arm["Lk"], arm["Ck"]) + (f - 11.975e6) * 1e-3
    real = np.full_like(f, -margin * arm["Rk"])
    lines = ["frequency zr zi"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(f, real, imag)]
    (folder / f"margin_{celsius}.dat").write_text("\n".join(lines) + "\n")
    (folder / f"witness_{celsius}.op").write_text(f"vwitness\n{witness}\n")


WITNESS = {-40: 0.60, 27: 0.54, 125: 0.46}


@pytest.mark.parametrize("margins", [(5.0, 4.0, 3.0), (3.0, 4.0, 5.0), (4.0, 3.0, 5.0)])
def test_drift_takes_the_lowest_in_any_order(tmp_path, margins):
    for celsius, margin in zip(calibration.DRIFT_TEMPERATURES, margins):
        write_margin(tmp_path, celsius, margin, WITNESS[celsius])
    assert calibration.drift_figure(tmp_path) == pytest.approx(3.0, rel=1e-3)


def test_drift_needs_the_temperature_to_move(tmp_path):
    for celsius in calibration.DRIFT_TEMPERATURES:
        write_margin(tmp_path, celsius, 4.0, 0.54)
    with pytest.raises(waveform.MeasureError):
        calibration.drift_figure(tmp_path)


def test_drift_missing_temperature_fails(tmp_path):
    for celsius in calibration.DRIFT_TEMPERATURES[:-1]:
        write_margin(tmp_path, celsius, 4.0, WITNESS[celsius])
    with pytest.raises(waveform.MeasureError):
        calibration.drift_figure(tmp_path)


def test_drift_garbled_record_fails(tmp_path):
    for celsius in calibration.DRIFT_TEMPERATURES:
        write_margin(tmp_path, celsius, 4.0, WITNESS[celsius])
    (tmp_path / "margin_27.dat").write_text("frequency zr zi\n1 2 x\n3 4 5\n")
    with pytest.raises(waveform.MeasureError):
        calibration.drift_figure(tmp_path)


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: no such vector idd",
    "  error on line 12",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1e-19: trouble with node xt",
    "tran simulation(s) aborted",
    "Transient solution failed!",
])
def test_log_failures_found(line):
    log = f"Circuit: calibration\nDoing analysis at TEMP = 27\n{line}\nNo. of Data Rows : 1234\n"
    assert calibration.failure_lines(log) == [line]


def test_clean_log_passes():
    log = "Circuit: calibration\nNote: Simulation executed from .control section\nNo. of Data Rows : 1234\n"
    assert calibration.failure_lines(log) == []
