#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py    post-processing of the bench decks
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tools.diaxtal import crystal, sensing_post, squarer_measure, waveform  # noqa: E402


# ----------------------------------------------------------------------------
# Corner witness
# ----------------------------------------------------------------------------

# Difference of the witness pair (benches/conditions/witness.spice) at -40,
# 27 and 125 C on the tt models. ss and ff lie within 0.3 mV of it.
WITNESS_CURVE = ((-40.0, 0.15653), (27.0, 0.19340), (125.0, 0.25210))
WITNESS_TOLERANCE_C = 15.0
SUPPLY_TOLERANCE_V = 2e-3


def witness_temperature(difference):
    """Temperature that the witness pair's difference stands for, extended linearly."""
    cold, middle, hot = WITNESS_CURVE
    (t0, v0), (t1, v1) = (cold, middle) if difference <= middle[1] else (middle, hot)
    return t0 + (difference - v0) * (t1 - t0) / (v1 - v0)


def conditions(folder, celsius, vdd):
    """Temperature read by the witness, after checking it and the supply against the run's own."""
    point = waveform.read_table(Path(folder) / "witness.op", min_rows=1)
    supply_seen = waveform.column(point, "vsupply")[-1]
    if abs(supply_seen - vdd) > SUPPLY_TOLERANCE_V:
        raise waveform.MeasureError(f"supply is {supply_seen:.4g} V, not the corner's {vdd:.4g} V")
    seen = witness_temperature(waveform.column(point, "witness_dv")[-1])
    if abs(seen - celsius) > WITNESS_TOLERANCE_C:
        raise waveform.MeasureError(f"the witness reads {seen:.0f} C, not the corner's {celsius:.0f} C")
    return seen


def checked(figures_of):
    """A bench's figures, after its witness and supply are checked."""
    def run(folder):
        seen = conditions(folder, temperature(), supply())
        return list(figures_of(folder)) + [("witness_temp_c", seen)]
    return run


def margin(folder, name):
    table = waveform.read_table(folder / "margin.dat")
    f = waveform.column(table, "frequency")
    arm = crystal.arm(name)
    f0, value = waveform.loop_margin(f, waveform.column(table, "zr"), waveform.column(table, "zi"),
                                     arm["Lk"], arm["Ck"], arm["Rk"])
    return [("margin_max", value), ("f_loop_mhz", f0 / 1e6)]


def stability(folder, loops=("amplifier", "squarer")):
    lines = []
    for loop in loops:
        table = waveform.read_table(folder / f"stability_{loop}.dat")
        value = waveform.phase_margin_deg(waveform.column(table, "frequency"), waveform.column(table, "tr"),
                                          waveform.column(table, "ti"))
        lines.append(("phase_margin_deg", value))
    return lines


F_NOMINAL = 12.0e6


def startup(folder):
    table = waveform.read_table(folder / "startup.dat")
    t = waveform.column(table, "time")
    xt = waveform.column(table, "v(xt)")
    supply = waveform.column(table, "vsupply")[-1]
    end = t[-1]
    tail = end - 5e-6
    times, envelope = waveform.cycle_peak_to_peak(t, xt, 1.0 / F_NOMINAL)
    t_tail, xt_tail = waveform.window(t, xt, tail, end)
    _, xtb_tail = waveform.window(t, waveform.column(table, "v(xtb)"), tail, end)
    _, idac_tail = waveform.window(t, waveform.column(table, "idac"), tail, end)
    _, idd_tail = waveform.window(t, waveform.column(table, "idd"), tail, end)
    f_xt = waveform.frequency(t_tail, xt_tail, float(xt_tail.mean()))
    clock = waveform.settled_toggle_time(t, waveform.column(table, "v(clk_out)"), supply / 2, 1.0 / f_xt)
    return [
        ("t_start_us", 1e6 * waveform.first_time_at_least(times, envelope, 0.5)),
        ("t_clock_us", 1e6 * clock),
        ("vpp_settled", float(xt_tail.max() - xt_tail.min())),
        ("xtb_min_v", float(xtb_tail.min())),
        ("dac_headroom_v", float(supply - idac_tail.max())),
        ("f_xt_mhz", f_xt / 1e6),
        ("idd_ua", 1e6 * waveform.mean_over_periods(t_tail, idd_tail, 1.0 / F_NOMINAL)),
    ]


def dac(folder):
    points = {}
    for code in (1, 31):
        table = waveform.read_table(folder / f"dac_{code}.op", min_rows=1)
        points[code] = {name: waveform.column(table, name)[0] for name in ("idac_ua", "headroom", "xt_v")}
    lsb = points[1]["idac_ua"]
    if not lsb > 0:
        raise waveform.MeasureError(f"code 1 gives {lsb:.3g} uA")
    return [
        ("lsb_ua", lsb),
        ("full_scale_ua", points[31]["idac_ua"]),
        ("full_scale_lsb", points[31]["idac_ua"] / lsb),
        ("headroom_v", points[31]["headroom"]),
        ("xt_dc_v", points[31]["xt_v"]),
    ]


PULLING_CODES = (8, 16, 31)
PULLING_SUPPLIES = ("1.7", "1.9")
PULLING_TEMPERATURES = ("-40", "27", "125")


def pulling(folder):
    arm = crystal.arm("real")
    lines = []
    for code in PULLING_CODES:
        frequencies, gm = [], []
        for supply in PULLING_SUPPLIES:
            witness = {}
            for celsius in PULLING_TEMPERATURES:
                stem = folder / f"pulling_{code}_{supply}_{celsius}"
                point = waveform.read_table(Path(f"{stem}.op"), min_rows=1)
                if abs(waveform.column(point, "vsupply")[0] - float(supply)) > 1e-6:
                    raise waveform.MeasureError(f"{stem.name}: supply did not change to {supply} V")
                witness[celsius] = waveform.column(point, "vwitness")[0]
                gm.append(waveform.column(waveform.read_table(Path(f"{stem}.gm"), min_rows=1), "gm_us")[0])
                table = waveform.read_table(Path(f"{stem}.dat"))
                f0, _ = waveform.loop_margin(waveform.column(table, "frequency"), waveform.column(table, "zr"),
                                             waveform.column(table, "zi"), arm["Lk"], arm["Ck"], arm["Rk"])
                frequencies.append(f0)
            if not witness["-40"] - witness["125"] > 0.05:
                raise waveform.MeasureError(f"code {code}, {supply} V: the witness diode did not move with temperature")
        lines.append(("shift_ppm", waveform.spread_ppm(frequencies)))
        lines.append((f"gm_max_us_code{code}", max(gm)))
        lines.append((f"gm_min_us_code{code}", min(gm)))
    return lines


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise waveform.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise waveform.MeasureError("SIGNOFF_TEMP is not set")
    return float(value)


BENCHES = {
    "dac": dac,
    "margin": checked(lambda folder: margin(folder, "real")),
    "margin20": lambda folder: margin(folder, "20mhz"),
    "pulling": pulling,
    "stability": checked(stability),
    "startup": checked(startup),
    "duty": checked(lambda folder: squarer_measure.duty_figures(folder / "duty.dat", supply()).items()),
    "squarer_startup": checked(lambda folder: squarer_measure.startup_figures(folder / "startup.dat",
                                                                              supply()).items()),
    "sensing": lambda folder: sensing_post.sweep(),
    "trip": lambda folder: sensing_post.trip(),
    "tracking": lambda folder: sensing_post.step(),
    "common_mode": lambda folder: sensing_post.common(),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](waveform.run_folder())
    except (waveform.MeasureError, ValueError) as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    waveform.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
