# ----------------------------------------------------------------------------
# test_bench_figures.py    known-answer tests of start-up and DAC figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tools import measure
from tests.measure.tables import write_table
from tools.diaxtal.waveform import MeasureError

PERIOD = 1 / 12e6
RISE = 10e-6


# ----------------------------------------------------------------------------
# Oscillator start-up
# ----------------------------------------------------------------------------

def startup_columns(clock_from=20e-6, end=60e-6):
    # XT grows to 1.0 V peak to peak with a 10 us time constant, so it
    # passes 0.5 V at 10 us ln 2. The supply current is 20 uA less a 10 uA
    # sine, with five times the points in its high half.
    base = np.linspace(0, 1, 40, endpoint=False)
    base = np.concatenate((base[base < 0.5], np.linspace(0.5, 1, 200, endpoint=False)))
    t = (np.arange(int(round(end / PERIOD)))[:, None] + base[None, :]).ravel() * PERIOD
    phase = (t / PERIOD) % 1.0
    envelope = 1.0 * (1 - np.exp(-t / RISE))
    sine = np.sin(2 * np.pi * t / PERIOD)
    return {
        "time": t,
        "v(xt)": 0.45 + envelope / 2 * sine,
        "v(xtb)": 0.60 - envelope / 2 * sine,
        "v(clk_out)": np.where((t > clock_from) & (phase < 0.5), 1.8, 0.0),
        "idac": 1.20 + 0.1 * sine,
        "idd": 20e-6 - 10e-6 * sine,
        "vsupply": np.full_like(t, 1.8),
    }


def test_startup_known(tmp_path):
    write_table(tmp_path / "startup.dat", startup_columns())
    figures = dict(measure.startup(tmp_path))
    assert figures["t_start_us"] == pytest.approx(1e6 * RISE * np.log(2), abs=0.1)
    assert figures["t_clock_us"] == pytest.approx(20.0, abs=0.1)
    assert figures["vpp_settled"] == pytest.approx(1.0 - np.exp(-6.0), abs=0.01)
    assert figures["xtb_min_v"] == pytest.approx(0.60 - 0.5 * (1 - np.exp(-6.0)), abs=0.005)
    assert figures["dac_headroom_v"] == pytest.approx(0.5, abs=0.002)
    assert figures["f_xt_mhz"] == pytest.approx(12.0, rel=1e-3)
    assert figures["idd_ua"] == pytest.approx(20.0, rel=0.01)


def test_startup_later_clock_is_later(tmp_path):
    write_table(tmp_path / "startup.dat", startup_columns(clock_from=30e-6))
    assert dict(measure.startup(tmp_path))["t_clock_us"] == pytest.approx(30.0, abs=0.1)


def test_startup_missing_column(tmp_path):
    columns = startup_columns()
    del columns["v(xtb)"]
    write_table(tmp_path / "startup.dat", columns)
    with pytest.raises(MeasureError):
        measure.startup(tmp_path)


def test_startup_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.startup(tmp_path)


# ----------------------------------------------------------------------------
# DAC current and headroom
# ----------------------------------------------------------------------------

def write_dac(folder, lsb=1.0, full=30.5, headroom=0.53):
    write_table(folder / "dac_1.op", {"idac_ua": lsb, "headroom": 1.2, "xt_v": 0.40})
    write_table(folder / "dac_31.op", {"idac_ua": full, "headroom": headroom, "xt_v": 0.45})


def test_dac_known(tmp_path):
    write_dac(tmp_path)
    figures = dict(measure.dac(tmp_path))
    assert figures["lsb_ua"] == pytest.approx(1.0)
    assert figures["full_scale_ua"] == pytest.approx(30.5)
    assert figures["full_scale_lsb"] == pytest.approx(30.5)
    assert figures["headroom_v"] == pytest.approx(0.53)
    assert figures["xt_dc_v"] == pytest.approx(0.45)


def test_dac_codes_not_swapped(tmp_path):
    write_dac(tmp_path, lsb=2.0, full=31.0)
    assert dict(measure.dac(tmp_path))["full_scale_lsb"] == pytest.approx(15.5)


def test_dac_dead_lsb(tmp_path):
    write_dac(tmp_path, lsb=0.0)
    with pytest.raises(MeasureError):
        measure.dac(tmp_path)


def test_dac_garbled(tmp_path):
    write_dac(tmp_path)
    (tmp_path / "dac_31.op").write_text(" idac_ua headroom xt_v\n 30.5 nan 0.45\n")
    with pytest.raises(MeasureError):
        measure.dac(tmp_path)
