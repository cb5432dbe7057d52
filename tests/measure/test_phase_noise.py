# ----------------------------------------------------------------------------
# test_phase_noise.py    known-answer tests of the phase-noise estimate
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tests.measure.tables import write_table
from tools import phase_noise
from tools.diaxtal import crystal, waveform

F_LOOP = 11.975e6
TRANSFER = 500.0


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

def write_run(folder, vpp=0.8, pins=2e-9, xt=0.5e-9, code=10, dac_low=1e-18, xt_low=1e-18, step_hz=20.0,
              step_a=10e-6, step_v=0.02):
    # The loop reactance falls through zero at F_LOOP, the arm sees -5 rk
    # there, and 1 A of motional current gives 500 ohm at XT. One code up
    # moves the loop by step_hz for step_a more DAC current and step_v more
    # XT bias. The low-frequency densities are flat.
    arm = crystal.arm("real")
    f = np.linspace(11.96e6, 11.99e6, 801)
    write_table(folder / "loop.dat", {
        "frequency": f,
        "zr": np.full_like(f, -5 * arm["Rk"]),
        "zi": np.full_like(f, -waveform.motional_reactance(F_LOOP, arm["Lk"], arm["Ck"])),
        "xtr": np.full_like(f, 0.6 * TRANSFER),
        "xti": np.full_like(f, -0.8 * TRANSFER),
    })
    write_table(folder / "loop_up.dat", {
        "frequency": f,
        "zr": np.full_like(f, -6 * arm["Rk"]),
        "zi": np.full_like(f, -waveform.motional_reactance(F_LOOP + step_hz, arm["Lk"], arm["Ck"])),
    })
    write_table(folder / "bias_lock.op", {"vxt": 0.45, "vidac": 1.2})
    write_table(folder / "bias_up.op", {"vxt": 0.45 + step_v, "vidac": 1.21})
    write_table(folder / "dac_lock.op", {"idac": 10e-6})
    write_table(folder / "dac_up.op", {"idac": 10e-6 + step_a})
    g = np.linspace(11.96e6, 11.99e6, 31)
    write_table(folder / "noise_pins.dat", {"frequency": g, "onoise_spectrum": np.full_like(g, pins)})
    write_table(folder / "noise_xt.dat", {"frequency": g, "onoise_spectrum": np.full_like(g, xt)})
    low = np.logspace(1, 6, 51)
    write_table(folder / "noise_dac_low.dat", {"frequency": low, "onoise_spectrum": np.full_like(low, dac_low)})
    write_table(folder / "noise_xt_low.dat", {"frequency": low, "onoise_spectrum": np.full_like(low, xt_low)})
    (folder / "parameters.dat").write_text(f"code vpp\n{code} {vpp}\n")


def run(folder, capsys):
    status = phase_noise.main(["phase_noise.py", str(folder), "--temp", "27"])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path, capsys):
    # Leeson's form by hand: Im 800 uA, P_m 3.84 uW, e_n^2 = 4e-18 plus
    # 4kT rk at 300.15 K, floor (0.5 nV / 0.4 V)^2.
    write_run(tmp_path)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["f_osc_mhz"] == pytest.approx(11.975, abs=1e-5)
    assert figures["margin_at_code"] == pytest.approx(5.0, rel=1e-6)
    assert figures["motional_current_ua"] == pytest.approx(800.0, rel=1e-6)
    assert figures["drive_level_uw"] == pytest.approx(3.84, rel=1e-6)
    assert figures["pin_noise_nv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["series_noise_nv"] == pytest.approx(2.04913, rel=1e-5)
    assert figures["floor_dbc"] == pytest.approx(-178.062, abs=0.005)
    assert figures["pn_1khz_dbc"] == pytest.approx(-161.326, abs=0.005)
    assert figures["pn_10khz_dbc"] == pytest.approx(-176.413, abs=0.005)
    assert figures["pn_100khz_dbc"] == pytest.approx(-178.042, abs=0.005)


def test_double_amplitude_is_6db_lower(tmp_path, capsys):
    low, high = tmp_path / "low", tmp_path / "high"
    low.mkdir()
    high.mkdir()
    write_run(low, vpp=0.4)
    write_run(high, vpp=0.8)
    _, quiet = run(high, capsys)
    _, loud = run(low, capsys)
    for name in ("pn_1khz_dbc", "pn_10khz_dbc", "pn_100khz_dbc", "floor_dbc"):
        assert loud[name] - quiet[name] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert loud["motional_current_ua"] == pytest.approx(400.0, rel=1e-6)


def test_double_pin_noise(tmp_path, capsys):
    # with rk's own noise taken out, twice the pin noise is 6 dB at 1 kHz
    base, doubled = tmp_path / "base", tmp_path / "doubled"
    base.mkdir()
    doubled.mkdir()
    write_run(base, pins=20e-9, xt=1e-15)
    write_run(doubled, pins=40e-9, xt=1e-15)
    _, one = run(base, capsys)
    _, two = run(doubled, capsys)
    assert two["pn_1khz_dbc"] - one["pn_1khz_dbc"] == pytest.approx(6.02, abs=0.01)


# ----------------------------------------------------------------------------
# Flicker term
# ----------------------------------------------------------------------------

def test_flicker_known(tmp_path, capsys):
    # df/dI = 20 Hz / 10 uA = 2 Hz/uA and 10 pA/rtHz give 2e-5 Hz/rtHz of
    # frequency noise, (2e-5)^2 / (2 df^2): -157.0 dBc/Hz at 1 kHz and
    # 20 dB a decade below it. df/dV = 1 kHz/V on 1 pV/rtHz adds nothing.
    write_run(tmp_path, dac_low=1e-11, xt_low=1e-12)
    status, figures = run(tmp_path, capsys)
    assert status == 0
    assert figures["df_di_hz_per_ua"] == pytest.approx(2.0, rel=1e-3)
    assert figures["df_dv_hz_per_mv"] == pytest.approx(1.0, rel=1e-3)
    assert figures["dac_noise_1khz_pa"] == pytest.approx(10.0, rel=1e-6)
    assert figures["flicker_1khz_dbc"] == pytest.approx(-156.99, abs=0.01)
    assert figures["flicker_10khz_dbc"] == pytest.approx(-176.99, abs=0.01)
    assert figures["flicker_100khz_dbc"] == pytest.approx(-196.99, abs=0.01)
    assert figures["pn_1khz_dbc"] > -157.0


def test_flicker_from_xt_bias(tmp_path, capsys):
    # 1 kHz/V on 20 nV/rtHz is the same 2e-5 Hz/rtHz by the other path
    write_run(tmp_path, dac_low=1e-18, xt_low=2e-8)
    _, figures = run(tmp_path, capsys)
    assert figures["xt_bias_noise_1khz_nv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["flicker_1khz_dbc"] == pytest.approx(-156.99, abs=0.01)


def test_flicker_paths_add(tmp_path, capsys):
    write_run(tmp_path, dac_low=1e-11, xt_low=2e-8)
    _, figures = run(tmp_path, capsys)
    assert figures["flicker_1khz_dbc"] == pytest.approx(-156.99 + 3.01, abs=0.01)


def test_flicker_twice_the_slope(tmp_path, capsys):
    write_run(tmp_path, dac_low=1e-11, xt_low=1e-18, step_hz=40.0)
    _, figures = run(tmp_path, capsys)
    assert figures["df_di_hz_per_ua"] == pytest.approx(4.0, rel=1e-3)
    assert figures["flicker_1khz_dbc"] == pytest.approx(-156.99 + 6.02, abs=0.01)


def test_flicker_falling_slope(tmp_path, capsys):
    # a loop that falls with current has a negative slope and the same noise
    write_run(tmp_path, dac_low=1e-11, xt_low=1e-18, step_hz=-20.0)
    _, figures = run(tmp_path, capsys)
    assert figures["df_di_hz_per_ua"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["flicker_1khz_dbc"] == pytest.approx(-156.99, abs=0.01)


def test_next_code_with_less_current(tmp_path, capsys):
    write_run(tmp_path, step_a=-10e-6)
    status, figures = run(tmp_path, capsys)
    assert status != 0
    assert figures == {}


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["loop.dat", "noise_pins.dat", "noise_xt.dat", "parameters.dat", "loop_up.dat",
                                  "bias_lock.op", "bias_up.op", "dac_lock.op", "dac_up.op", "noise_dac_low.dat",
                                  "noise_xt_low.dat"])
def test_missing_file(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    status, figures = run(tmp_path, capsys)
    assert status != 0
    assert figures == {}


def test_garbled_noise(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "noise_pins.dat").write_text(" frequency onoise_spectrum\n 1.196e7 nan\n 1.197e7 x\n")
    status, figures = run(tmp_path, capsys)
    assert status != 0
    assert figures == {}


def test_garbled_parameters(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "parameters.dat").write_text("code vpp\n10\n")
    status, figures = run(tmp_path, capsys)
    assert status != 0
    assert figures == {}


def test_negative_noise(tmp_path, capsys):
    write_run(tmp_path, pins=-1e-9)
    status, figures = run(tmp_path, capsys)
    assert status != 0
    assert figures == {}


def test_no_oscillation(tmp_path, capsys):
    # a margin under 1 rk at the code cannot hold the amplitude
    write_run(tmp_path)
    table = waveform.read_table(tmp_path / "loop.dat")
    table["zr"] = np.full_like(table["zr"], -6.0)
    write_table(tmp_path / "loop.dat", table)
    status, figures = run(tmp_path, capsys)
    assert status != 0
    assert figures == {}
