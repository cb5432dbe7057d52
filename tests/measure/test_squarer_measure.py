# ----------------------------------------------------------------------------
# test_squarer_measure.py    known-answer tests of the squarer figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import measure
from tools.diaxtal import squarer_measure as m
from tests.measure.tables import write_table
from tools.diaxtal.waveform import MeasureError

PERIOD = 1 / 12e6


def square(t, duty, high=1.8):
    phase = (t / PERIOD) % 1.0
    return np.where(phase < duty, high, 0.0)


# ----------------------------------------------------------------------------
# Testbench figures
# ----------------------------------------------------------------------------

def duty_columns(duty, drift):
    t = np.linspace(0, 36 * PERIOD, 36 * 1000 + 1)
    sine = 0.25 * np.sin(2 * np.pi * t / PERIOD)
    return {
        "time": t,
        "v(xt)": 0.45 + sine,
        "v(clk)": square(t, duty),
        "in": 0.70 + drift * t / t[-1] + sine,
        "trip": np.full_like(t, 0.69),
        "v(pbias)": 0.72 + 1e-3 * np.sin(2 * np.pi * t / PERIOD),
        "v(nbias)": np.full_like(t, 0.60),
        "idd": np.full_like(t, 8e-6),
    }


def test_duty_figures_known(tmp_path):
    path = tmp_path / "duty.dat"
    write_table(path, duty_columns(0.40, 2e-3))
    figures = m.duty_figures(path, 1.8)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.1)
    assert figures["clk_frequency_mhz"] == pytest.approx(12.0, rel=1e-3)
    assert figures["xt_vpp"] == pytest.approx(0.5, abs=1e-3)
    assert figures["input_drift_mv"] == pytest.approx(2.0 * 35 / 36, rel=0.01)
    assert figures["input_offset_mv"] == pytest.approx(11.0, abs=0.1)
    assert figures["pbias_ripple_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["idd_squarer_ua"] == pytest.approx(8.0, rel=1e-6)


def test_duty_figures_complement(tmp_path):
    path = tmp_path / "duty.dat"
    write_table(path, duty_columns(0.60, -2e-3))
    figures = m.duty_figures(path, 1.8)
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.1)
    assert figures["input_drift_mv"] < 0


def test_duty_figures_missing_column(tmp_path):
    path = tmp_path / "duty.dat"
    columns = duty_columns(0.5, 0.0)
    del columns["trip"]
    write_table(path, columns)
    with pytest.raises(MeasureError):
        m.duty_figures(path, 1.8)


def test_duty_figures_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        m.duty_figures(tmp_path / "none.dat", 1.8)


def test_startup_known(tmp_path):
    t = np.linspace(0, 80 * PERIOD, 80 * 200 + 1)
    clk = np.where(t > 30 * PERIOD, square(t, 0.5), 0.0)
    path = tmp_path / "startup.dat"
    write_table(path, {"time": t, "v(clk)": clk})
    start = m.startup_figures(path, 1.8)["t_clock_us"]
    assert start == pytest.approx(1e6 * 30 * PERIOD, abs=1e6 * 0.01 * PERIOD)


def test_startup_never_toggles(tmp_path):
    t = np.linspace(0, 80 * PERIOD, 801)
    path = tmp_path / "startup.dat"
    write_table(path, {"time": t, "v(clk)": np.zeros_like(t)})
    with pytest.raises(MeasureError):
        m.startup_figures(path, 1.8)


def test_main_needs_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "duty"]) != 0
    assert measure.main(["measure.py", "nothing"]) != 0
