# ----------------------------------------------------------------------------
# test_bench_conditions.py    pulling, margin, stability and witness figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from tools import measure
from tests.measure.tables import write_table
from tools.diaxtal import crystal
from tools.diaxtal.waveform import MeasureError

REAL = crystal.arm("real")


def arm_reactance(f, arm):
    w = 2 * np.pi * f
    return w * arm["Lk"] - 1 / (w * arm["Ck"])


def loop_table(f0, margin, arm=REAL, start=11.96e6, stop=11.99e6, points=601):
    """Impedance seen by the arm whose loop reactance cancels at f0, with -margin x rk."""
    f = np.linspace(start, stop, points)
    return {
        "frequency": f,
        "zr": np.full_like(f, -margin * arm["Rk"]),
        "zi": np.full_like(f, -arm_reactance(f0, arm)),
    }


# ----------------------------------------------------------------------------
# Pulling
# ----------------------------------------------------------------------------

F_BASE = 11.97e6


def write_pulling(folder, temperature_ppm=2.0, supply_ppm=12.0, gm=None, witness_step=0.06,
                  supply_seen=None):
    """Every condition of the pulling bench, the loop frequency moved per temperature step and at 1.9 V."""
    for code in measure.PULLING_CODES:
        for supply in measure.PULLING_SUPPLIES:
            for step, celsius in enumerate(measure.PULLING_TEMPERATURES):
                ppm = step * temperature_ppm + (supply_ppm if supply == "1.9" else 0.0)
                stem = folder / f"pulling_{code}_{supply}_{celsius}"
                seen = float(supply) if supply_seen is None else supply_seen
                write_table(f"{stem}.op", {"vwitness": 0.6 - step * witness_step, "vsupply": seen})
                value = 400.0 if gm is None else gm(code, supply, celsius)
                write_table(f"{stem}.gm", {"gm_us": value})
                write_table(f"{stem}.dat", loop_table(F_BASE * (1 + 1e-6 * ppm), 5.0))


@pytest.mark.parametrize("temperature_ppm, supply_ppm", [(2.0, 12.0), (-2.0, -12.0), (2.0, -12.0), (-2.0, 12.0)])
def test_pulling_known(tmp_path, temperature_ppm, supply_ppm):
    write_pulling(tmp_path, temperature_ppm, supply_ppm)
    shifts = [value for name, value in measure.pulling(tmp_path) if name == "shift_ppm"]
    assert shifts == pytest.approx([16.0] * len(measure.PULLING_CODES), abs=0.05)


def test_pulling_supply_alone(tmp_path):
    write_pulling(tmp_path, temperature_ppm=0.0, supply_ppm=12.0)
    shifts = [value for name, value in measure.pulling(tmp_path) if name == "shift_ppm"]
    assert shifts == pytest.approx([12.0] * len(measure.PULLING_CODES), abs=0.05)


@pytest.mark.parametrize("hot_high", [True, False])
def test_pulling_gm_extremes(tmp_path, hot_high):
    def gm(code, supply, celsius):
        if (supply, celsius) == ("1.9", "125"):
            return 900.0 if hot_high else 300.0
        if (supply, celsius) == ("1.7", "-40"):
            return 300.0 if hot_high else 900.0
        return 500.0 + code
    write_pulling(tmp_path, gm=gm)
    figures = dict(measure.pulling(tmp_path))
    for code in measure.PULLING_CODES:
        assert figures[f"gm_max_us_code{code}"] == pytest.approx(900.0)
        assert figures[f"gm_min_us_code{code}"] == pytest.approx(300.0)


def test_pulling_still_witness(tmp_path):
    write_pulling(tmp_path, witness_step=0.0)
    with pytest.raises(MeasureError, match="witness"):
        measure.pulling(tmp_path)


def test_pulling_witness_backwards(tmp_path):
    write_pulling(tmp_path, witness_step=-0.06)
    with pytest.raises(MeasureError, match="witness"):
        measure.pulling(tmp_path)


def test_pulling_wrong_supply(tmp_path):
    write_pulling(tmp_path, supply_seen=1.8)
    with pytest.raises(MeasureError, match="supply"):
        measure.pulling(tmp_path)


def test_pulling_missing_file(tmp_path):
    write_pulling(tmp_path)
    (tmp_path / "pulling_16_1.9_27.dat").unlink()
    with pytest.raises(MeasureError):
        measure.pulling(tmp_path)


def test_pulling_garbled_gm(tmp_path):
    write_pulling(tmp_path)
    (tmp_path / "pulling_31_1.7_125.gm").write_text(" gm_us\n 4OO\n")
    with pytest.raises(MeasureError):
        measure.pulling(tmp_path)


# ----------------------------------------------------------------------------
# Margin
# ----------------------------------------------------------------------------

def test_margin_known(tmp_path):
    write_table(tmp_path / "margin.dat", loop_table(11.975e6, 7.5, points=801))
    figures = dict(measure.margin(tmp_path, "real"))
    assert figures["margin_max"] == pytest.approx(7.5, rel=1e-6)
    assert figures["f_loop_mhz"] == pytest.approx(11.975, abs=1e-5)


def test_margin_sign(tmp_path):
    table = loop_table(11.975e6, 7.5, points=801)
    table["zr"] = -table["zr"]
    write_table(tmp_path / "margin.dat", table)
    assert dict(measure.margin(tmp_path, "real"))["margin_max"] == pytest.approx(-7.5, rel=1e-6)


def test_margin20_takes_its_own_arm(tmp_path):
    arm = crystal.arm("20mhz")
    write_table(tmp_path / "margin.dat", loop_table(20.02e6, 4.0, arm, 20.0e6, 20.04e6, 801))
    figures = dict(measure.BENCHES["margin20"](tmp_path))
    assert figures["margin_max"] == pytest.approx(4.0, rel=1e-6)
    assert figures["f_loop_mhz"] == pytest.approx(20.02, abs=1e-5)
    with pytest.raises(MeasureError):
        measure.margin(tmp_path, "real")


def test_margin_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.margin(tmp_path, "real")


def test_margin_garbled(tmp_path):
    (tmp_path / "margin.dat").write_text(" frequency zr zi\n 1.197e7 -60 x\n 1.198e7 -60 0\n")
    with pytest.raises(MeasureError):
        measure.margin(tmp_path, "real")


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def two_pole_loop(gain, first, second):
    f = np.logspace(1, 9, 321)
    loop = gain / ((1 + 1j * f / first) * (1 + 1j * f / second))
    return {"frequency": f, "tr": loop.real, "ti": loop.imag}


def two_pole_margin(gain, first, second):
    """Phase margin of the two-pole loop, by bisection on its magnitude."""
    low, high = 10.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def test_stability_two_loops_in_order(tmp_path):
    write_table(tmp_path / "stability_amplifier.dat", two_pole_loop(1e3, 1e3, 1e8))
    write_table(tmp_path / "stability_squarer.dat", two_pole_loop(1e3, 1e3, 1e6))
    figures = [value for _, value in measure.stability(tmp_path)]
    assert figures == pytest.approx([two_pole_margin(1e3, 1e3, 1e8), two_pole_margin(1e3, 1e3, 1e6)], abs=0.5)
    assert figures[0] > 85 and figures[1] < 55


def test_stability_swapped_files(tmp_path):
    write_table(tmp_path / "stability_amplifier.dat", two_pole_loop(1e3, 1e3, 1e6))
    write_table(tmp_path / "stability_squarer.dat", two_pole_loop(1e3, 1e3, 1e8))
    figures = [value for _, value in measure.stability(tmp_path)]
    assert figures[0] < 55 and figures[1] > 85


def test_stability_positive_feedback(tmp_path):
    write_table(tmp_path / "stability_amplifier.dat", two_pole_loop(-1e3, 1e3, 1e8))
    write_table(tmp_path / "stability_squarer.dat", two_pole_loop(1e3, 1e3, 1e6))
    with pytest.raises(MeasureError):
        measure.stability(tmp_path)


def test_stability_missing_loop(tmp_path):
    write_table(tmp_path / "stability_amplifier.dat", two_pole_loop(1e3, 1e3, 1e8))
    with pytest.raises(MeasureError):
        measure.stability(tmp_path)


# ----------------------------------------------------------------------------
# Witness and supply
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("celsius, difference", measure.WITNESS_CURVE)
def test_witness_known(tmp_path, celsius, difference):
    write_table(tmp_path / "witness.op", {"witness_dv": difference, "vsupply": 1.8})
    assert measure.conditions(tmp_path, celsius, 1.8) == pytest.approx(celsius, abs=0.01)


def test_witness_between_points(tmp_path):
    write_table(tmp_path / "witness.op", {"witness_dv": (0.19340 + 0.25210) / 2, "vsupply": 1.9})
    assert measure.conditions(tmp_path, 76.0, 1.9) == pytest.approx(76.0, abs=0.01)


@pytest.mark.parametrize("ran, header", [(27.0, 125.0), (125.0, 27.0), (27.0, -40.0), (-40.0, 27.0)])
def test_witness_wrong_temperature(tmp_path, ran, header):
    difference = dict(measure.WITNESS_CURVE)[ran]
    write_table(tmp_path / "witness.op", {"witness_dv": difference, "vsupply": 1.8})
    with pytest.raises(MeasureError, match="witness"):
        measure.conditions(tmp_path, header, 1.8)


@pytest.mark.parametrize("seen, header", [(1.8, 1.7), (1.7, 1.8), (1.8, 1.9)])
def test_witness_wrong_supply(tmp_path, seen, header):
    write_table(tmp_path / "witness.op", {"witness_dv": 0.19340, "vsupply": seen})
    with pytest.raises(MeasureError, match="supply"):
        measure.conditions(tmp_path, 27.0, header)


def test_witness_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.conditions(tmp_path, 27.0, 1.8)


def test_witness_garbled(tmp_path):
    (tmp_path / "witness.op").write_text(" witness_dv vsupply\n 0.1934 1.8V\n")
    with pytest.raises(MeasureError):
        measure.conditions(tmp_path, 27.0, 1.8)


def test_checked_bench_adds_witness(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    monkeypatch.setenv("SIGNOFF_VDD", "1.9")
    write_table(tmp_path / "witness.op", {"witness_dv": 0.25210, "vsupply": 1.9})
    write_table(tmp_path / "margin.dat", loop_table(11.975e6, 6.0, points=801))
    figures = dict(measure.BENCHES["margin"](tmp_path))
    assert figures["margin_max"] == pytest.approx(6.0, rel=1e-6)
    assert figures["witness_temp_c"] == pytest.approx(125.0, abs=0.01)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError, match="witness"):
        measure.BENCHES["margin"](tmp_path)
