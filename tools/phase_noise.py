#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise.py    phase-noise estimate from the pin noise
# ----------------------------------------------------------------------------

# This is an estimate, since ngspice has no periodic noise analysis. The
# amplifier's noise is taken at its operating point at the locked code, as if
# it were stationary, and lumped into one voltage source e_n in series with
# the motional arm (the open-circuit noise across the arm's terminals, plus
# the thermal noise of rk). In oscillation the real parts of the loop cancel,
# so at an offset df the arm carries i_n = e_n / (2 Lk w_m), w_m = 2 pi df.
# Half of that noise is phase noise, which gives, with Im the peak motional
# current,
#
#     L_res(df) = e_n^2 / (4 Lk^2 w_m^2 Im^2)
#               = (2 F k T / P_m) (f0 / (2 Q df))^2      (Leeson's form)
#
# where P_m = Im^2 rk / 2, Q = 2 pi f0 Lk / rk and F = e_n^2 / (4 k T rk).
# Im follows from the locked XT amplitude and the bench's own transfer from
# motional current to XT. The flat part is the open-arm noise at XT against
# the carrier there, L_floor = S_xt / Vpk^2, which holds where the arm's
# reactance 2 Lk w_m is large against the pin network.
#
# Flicker noise reaches the carrier as frequency noise. idac has no bypass,
# so the DAC's low-frequency current noise S_I moves the amplifier's bias and
# with it the loop frequency, and the amplifier's own flicker noise moves the
# XT bias S_V. Each is turned into frequency noise by the slope of the loop
# frequency between the locked code and the next, in the same run:
#
#     L_flicker(df) = ((df/dI)^2 S_I(df) + (df/dV)^2 S_V(df)) / (2 df^2)
#
# The DAC's share of S_V is counted in both terms, so the sum errs high. The
# squarer and the buffer are not included.

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.diaxtal import crystal, waveform  # noqa: E402
from tools.diaxtal.waveform import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
OFFSETS_HZ = (1e3, 1e4, 1e5)
MARGIN_MIN = 1.0

# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------


def density_at(table, frequency):
    f = waveform.column(table, "frequency")
    value = waveform.column(table, "onoise_spectrum")
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{frequency:.6g} Hz lies outside the noise sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    if np.any(value <= 0):
        raise MeasureError("noise density is zero or negative")
    return float(np.interp(frequency, f, value))


def log_density_at(table, frequency, name="onoise_spectrum"):
    """Noise density at frequency, interpolated in log-log over a decade sweep."""
    f = waveform.column(table, "frequency")
    value = waveform.column(table, name)
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{frequency:.6g} Hz lies outside the noise sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    if np.any(value <= 0) or np.any(f <= 0):
        raise MeasureError("noise density or frequency is zero or negative")
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(value))))


def slopes(arm, loop, loop_up, lock, up):
    """Loop frequency against DAC current and XT bias, from the locked code and the next."""
    f_lock, _ = waveform.loop_margin(waveform.column(loop, "frequency"), waveform.column(loop, "zr"),
                                     waveform.column(loop, "zi"), arm["Lk"], arm["Ck"], arm["Rk"])
    f_up, _ = waveform.loop_margin(waveform.column(loop_up, "frequency"), waveform.column(loop_up, "zr"),
                                   waveform.column(loop_up, "zi"), arm["Lk"], arm["Ck"], arm["Rk"])
    current = up["idac"] - lock["idac"]
    bias = up["vxt"] - lock["vxt"]
    if not current > 0:
        raise MeasureError(f"the next code adds {current:.3g} A to the DAC current")
    if bias == 0:
        raise MeasureError("the XT bias does not move with the code")
    return (f_up - f_lock) / current, (f_up - f_lock) / bias


def estimate(loop, pins, xt, vpp, arm, temp_c, offsets=OFFSETS_HZ, flicker=None):
    """Figures of the estimate, in the order printed.

    flicker, where given, holds the slopes df/dI and df/dV and the
    low-frequency noise tables of the DAC current and the XT bias.
    """
    if not vpp > 0:
        raise MeasureError(f"locked amplitude {vpp} V is not positive")
    lk, ck, rk = arm["Lk"], arm["Ck"], arm["Rk"]
    f = waveform.column(loop, "frequency")

    # oscillation frequency and small-signal margin
    f0, margin = waveform.loop_margin(f, waveform.column(loop, "zr"), waveform.column(loop, "zi"), lk, ck, rk)
    if margin < MARGIN_MIN:
        raise MeasureError(f"margin {margin:.3g} x rk at the code: the loop would not oscillate")

    # motional current at the locked amplitude
    transfer = abs(complex(np.interp(f0, f, waveform.column(loop, "xtr")),
                           np.interp(f0, f, waveform.column(loop, "xti"))))
    if not transfer > 0:
        raise MeasureError("no transfer from motional current to XT")
    v_peak = vpp / 2
    i_peak = v_peak / transfer

    # series noise and the flat part at XT
    e_pins = density_at(pins, f0)
    e_series2 = e_pins**2 + 4 * BOLTZMANN * (temp_c + 273.15) * rk
    floor = density_at(xt, f0)**2 / v_peak**2

    figures = [
        ("f_osc_mhz", f0 / 1e6),
        ("margin_at_code", margin),
        ("pin_noise_nv", e_pins * 1e9),
        ("series_noise_nv", math.sqrt(e_series2) * 1e9),
        ("motional_current_ua", i_peak * 1e6),
        ("drive_level_uw", i_peak**2 * rk / 2 * 1e6),
        ("floor_dbc", 10 * math.log10(floor)),
    ]
    if flicker is not None:
        figures += [
            ("df_di_hz_per_ua", flicker["df_di"] * 1e-6),
            ("df_dv_hz_per_mv", flicker["df_dv"] * 1e-3),
            ("dac_noise_1khz_pa", log_density_at(flicker["dac"], 1e3) * 1e12),
            ("xt_bias_noise_1khz_nv", log_density_at(flicker["xt"], 1e3) * 1e9),
        ]
    for offset in offsets:
        w_m = 2 * math.pi * offset
        resonator = e_series2 / (4 * lk**2 * w_m**2 * i_peak**2)
        frequency_noise = 0.0
        if flicker is not None:
            frequency_noise = ((flicker["df_di"] * log_density_at(flicker["dac"], offset))**2
                               + (flicker["df_dv"] * log_density_at(flicker["xt"], offset))**2)
            figures.append((f"flicker_{offset / 1e3:g}khz_dbc", 10 * math.log10(frequency_noise / (2 * offset**2))))
        total = resonator + floor + frequency_noise / (2 * offset**2)
        figures.append((f"pn_{offset / 1e3:g}khz_dbc", 10 * math.log10(total)))
    return figures


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------


def read_parameters(path):
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise MeasureError(f"{path}: expected one header and one row")
    try:
        return {name: float(value) for name, value in zip(lines[0], lines[1])}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def read_point(path, names):
    table = waveform.read_table(path, min_rows=1)
    return {name: float(waveform.column(table, name)[0]) for name in names}


def run_figures(folder, temp):
    """Figures of the estimate from the folder of the phase-noise deck."""
    folder = Path(folder)
    arm = crystal.arm("real")
    parameters = read_parameters(folder / "parameters.dat")
    loop = waveform.read_table(folder / "loop.dat")
    lock = read_point(folder / "bias_lock.op", ("vxt",)) | read_point(folder / "dac_lock.op", ("idac",))
    up = read_point(folder / "bias_up.op", ("vxt",)) | read_point(folder / "dac_up.op", ("idac",))
    df_di, df_dv = slopes(arm, loop, waveform.read_table(folder / "loop_up.dat"), lock, up)
    flicker = {
        "df_di": df_di,
        "df_dv": df_dv,
        "dac": waveform.read_table(folder / "noise_dac_low.dat"),
        "xt": waveform.read_table(folder / "noise_xt_low.dat"),
    }
    return estimate(loop, waveform.read_table(folder / "noise_pins.dat"), waveform.read_table(folder / "noise_xt.dat"),
                    parameters["vpp"], arm, temp, flicker=flicker)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(includes, code, c0):
    """Pin noise, low-frequency noise and the slopes at the locked code, real crystal."""
    return f"""phase noise: pin and flicker noise at the locked code, real crystal
.option num_threads=1
* KLU breaks .noise, so the Sparse solver is chosen explicitly
.option sparse
.param code={code} c0={c0:g}
{includes}

* DAC alone at the same code, its output held at the core's idac voltage,
* and its current read through the hold source
Xnref  nref diaxtal_reference
Xncode ncode4 ncode3 ncode2 ncode1 ncode0 vdd 0 diaxtal_code_fixed code={{code}}
Xndac  nref ncode4 ncode3 ncode2 ncode1 ncode0 nidac npbias nnbias vdd 0 diaxtal_dac
Vhold  nidac 0 0.5
Hsense sense 0 Vhold 1

.control
set wr_singlescale
set wr_vecnames

* locked code
op
let vxt = v(xt)
let vidac = v(xcore.idac)
set hold = "$&vidac"
wrdata bias_lock.op vxt vidac
ac lin 801 11.96e6 11.99e6
let zr = real(v(board_xt) - v(board_xtb))
let zi = imag(v(board_xt) - v(board_xtb))
let xtr = real(v(xt))
let xti = imag(v(xt))
wrdata loop.dat zr zi xtr xti
noise v(board_xt, board_xtb) Itest lin 31 11.96e6 11.99e6
setplot noise1
wrdata noise_pins.dat onoise_spectrum
noise v(xt) Itest lin 31 11.96e6 11.99e6
setplot noise3
wrdata noise_xt.dat onoise_spectrum
noise v(xt) Itest dec 10 10 1e6
setplot noise5
wrdata noise_xt_low.dat onoise_spectrum
alter vhold dc = $hold
op
let idac = i(vhold)
wrdata dac_lock.op idac
noise v(sense) Itest dec 10 10 1e6
setplot noise7
wrdata noise_dac_low.dat onoise_spectrum

* next code up
alterparam code = {code + 1}
reset
op
let vxt = v(xt)
let vidac = v(xcore.idac)
set hold = "$&vidac"
wrdata bias_up.op vxt vidac
ac lin 801 11.96e6 11.99e6
let zr = real(v(board_xt) - v(board_xtb))
let zi = imag(v(board_xt) - v(board_xtb))
wrdata loop_up.dat zr zi
alter vhold dc = $hold
op
let idac = i(vhold)
wrdata dac_up.op idac
.endc
.end
"""


def main(argv):
    parser = argparse.ArgumentParser(description="phase-noise estimate from the calibration bench's noise deck")
    parser.add_argument("folder", nargs="?", help="folder of the noise deck (default: $SIGNOFF_DIR/phase_noise)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv[1:])

    try:
        folder = Path(args.folder) if args.folder else waveform.run_folder() / "phase_noise"
        temp = args.temp if args.temp is not None else float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temp):
            raise MeasureError("no temperature: give --temp or set SIGNOFF_TEMP")
        figures = run_figures(folder, temp)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"phase_noise: {error}", file=sys.stderr)
        return 1
    waveform.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
