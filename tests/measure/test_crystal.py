# ----------------------------------------------------------------------------
# test_crystal.py    bench crystal values as the measurements read them
# ----------------------------------------------------------------------------

import math

import pytest

from tools.diaxtal import crystal


def test_real_crystal():
    arm = crystal.arm("real")
    assert arm == pytest.approx({"Lk": 24e-3, "Ck": 7.368e-15, "Rk": 12.0, "C0": 4e-12})
    fs = 1 / (2 * math.pi * math.sqrt(arm["Lk"] * arm["Ck"]))
    assert fs == pytest.approx(11.968e6, rel=1e-4)


def test_scaled_arm_keeps_rk_and_c0():
    real, scaled = crystal.arm("real"), crystal.arm("scaled")
    assert scaled["Rk"] == real["Rk"] and scaled["C0"] == real["C0"]
    q = 2 * math.pi * 12e6 * scaled["Lk"] / scaled["Rk"]
    assert q == pytest.approx(200, rel=0.01)


def test_spice_numbers():
    assert crystal.spice_number("7.368f") == pytest.approx(7.368e-15)
    assert crystal.spice_number("100Meg") == pytest.approx(1e8)
    assert crystal.spice_number("12") == 12.0
    with pytest.raises(ValueError):
        crystal.spice_number("12x")


def test_unknown_crystal(tmp_path):
    with pytest.raises(ValueError):
        crystal.arm("nokit")
    path = tmp_path / "crystal.spice"
    path.write_text(".subckt diaxtal_crystal_bad a b\nLk a m 1u\nRk m b 1\n.ends\n")
    with pytest.raises(ValueError):
        crystal.arm("bad", path)
