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
# reactance 2 Lk w_m is large against the pin network. Flicker noise
# up-converted near the carrier, the squarer and the buffer are not included.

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


def estimate(loop, pins, xt, vpp, arm, temp_c, offsets=OFFSETS_HZ):
    """Figures of the estimate, in the order printed."""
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
    for offset in offsets:
        w_m = 2 * math.pi * offset
        resonator = e_series2 / (4 * lk**2 * w_m**2 * i_peak**2)
        figures.append((f"pn_{offset / 1e3:g}khz_dbc", 10 * math.log10(resonator + floor)))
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


def run_figures(folder, temp):
    """Figures of the estimate from the phase_noise bench's run folder."""
    folder = Path(folder)
    parameters = read_parameters(folder / "parameters.dat")
    return estimate(waveform.read_table(folder / "loop.dat"),
                    waveform.read_table(folder / "noise_pins.dat"),
                    waveform.read_table(folder / "noise_xt.dat"),
                    parameters["vpp"], crystal.arm("real"), temp)


def main(argv):
    parser = argparse.ArgumentParser(description="phase-noise estimate from the phase_noise bench")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--temp", type=float, help="temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv[1:])

    try:
        folder = Path(args.folder) if args.folder else waveform.run_folder()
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
