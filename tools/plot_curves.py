#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_curves.py    datasheet curves from signoff run folders
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.diaxtal import waveform  # noqa: E402
from tools.diaxtal.waveform import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_TEMP = {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0}
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
CODE_BITS = ("code4", "code3", "code2", "code1", "code0")
XT_PERIOD = 1 / 12e6
SIZE_IN = (6.0, 4.0)
DPI = 100
MAKER = "tools/plot_curves.py"

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------


def source_of(run):
    """Extracted core or schematic, from the netlists that signoff simulated."""
    folder = Path(run) / "netlists"
    extracted, schematic = [], []
    for path in sorted(folder.glob("diaxtal_*.spice")):
        with open(path) as handle:
            first = handle.readline()
        name = path.name.split(".")[0]
        (extracted if "extracted by Magic" in first else schematic).append(name)
    if not extracted and not schematic:
        raise MeasureError(f"no netlists of the macro in {folder}")
    if not extracted:
        return "schematic"
    if schematic:
        return "extracted core, " + ", ".join(name.removeprefix("diaxtal_") for name in schematic) + " schematic"
    return "extracted core"


def read_values(run, row):
    """(where, value) of one row in spec/values.csv, in file order."""
    path = Path(run) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = [(line["where"], float(line["value"])) for line in csv.DictReader(handle) if line["row"] == row]
    except (OSError, KeyError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path} has no row {row}")
    if not all(np.isfinite(value) for _, value in rows):
        raise MeasureError(f"{path}: row {row} holds nan or inf")
    return rows


def parse_where(where):
    """Corner, key=value settings and sample number of a values.csv place."""
    words = where.split()
    settings, sample = {}, None
    for index, word in enumerate(words[1:], 1):
        if "=" in word:
            key, value = word.split("=", 1)
            settings[key] = float(value)
        elif word == "sample":
            sample = int(words[index + 1])
    return words[0], settings, sample


def command_figures(path):
    figures = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    return figures


def caption(figure, run_name, source):
    figure.text(0.01, 0.01, f"{run_name}; {source}; made by {MAKER}", fontsize=6.5, color="0.3")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": MAKER})
    plt.close(figure)
    print(f"plot_curves: wrote {path}")


# ----------------------------------------------------------------------------
# Margin against code
# ----------------------------------------------------------------------------


def margin_table(folder, corners, codes, temps):
    values = {}
    for where, value in read_values(folder, "margin_max"):
        corner, settings, _ = parse_where(where)
        if "code" not in settings or "temp" not in settings:
            raise MeasureError(f"margin_max at '{where}' lacks its code or temperature")
        values[(corner, int(settings["code"]), settings["temp"])] = value
    missing = [(c, k, t) for c in corners for k in codes for t in temps if (c, k, t) not in values]
    if missing:
        raise MeasureError(f"{len(missing)} runs gave no margin, first {missing[0]}")
    return values


def lowest_holding(codes, margins, limit):
    """Lowest code from which every higher code holds the limit."""
    holding = None
    for code, margin in sorted(zip(codes, margins), reverse=True):
        if margin < limit:
            break
        holding = (code, margin)
    return holding


def plot_margin(folder, corners, codes, temps, run_name, out):
    values = margin_table(folder, corners, codes, temps)
    source = source_of(folder)
    figure, axes = plt.subplots(figsize=SIZE_IN)
    for corner in corners:
        own = [values[(corner, code, CORNER_TEMP[corner])] for code in codes]
        worst = [min(values[(corner, code, temp)] for temp in temps) for code in codes]
        axes.plot(codes, own, "-", color=COLOURS[corner], label=f"{corner}, {CORNER_TEMP[corner]:.0f} C")
        axes.plot(codes, worst, "--", color=COLOURS[corner], linewidth=0.9,
                  label=f"{corner}, lowest of {', '.join(f'{t:.0f}' for t in temps)} C")
        for name, margins in (("own", own), ("lowest", worst)):
            held = lowest_holding(codes, margins, 2.0)
            if held:
                print(f"{corner} {name}: lowest code holding 2 x rk is {held[0]} at {held[1]:.3f} x rk")
    for limit in (2.0, 5.0):
        axes.axhline(limit, color="0.5", linewidth=0.7, linestyle=":")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("margin (x rk)")
    axes.set_xlim(min(codes), max(codes))
    axes.set_title("Negative-resistance margin, real crystal (.ac)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    figure.subplots_adjust(bottom=0.17)
    caption(figure, run_name, source)
    save(figure, Path(out) / "margin_code.png")


# ----------------------------------------------------------------------------
# Curves of a sign-off run
# ----------------------------------------------------------------------------


def plot_lock(run, run_name, out):
    amplitude = {parse_where(where)[0]: value for where, value in read_values(run, "amplitude_locked")}
    margin = {parse_where(where)[0]: value for where, value in read_values(run, "margin_locked")}
    codes = {}
    for corner in CORNERS:
        figures = command_figures(Path(run) / "spec" / "calibration" / corner / "command.log")
        if figures.get("done") != 1 or "code" not in figures:
            raise MeasureError(f"calibration at {corner} did not lock")
        if corner not in amplitude or corner not in margin:
            raise MeasureError(f"no locked amplitude or margin at {corner}")
        if abs(figures["vpp"] - amplitude[corner]) > 1e-4:
            raise MeasureError(f"calibration log and values.csv differ at {corner}")
        codes[corner] = int(figures["code"])

    figure, axes = plt.subplots(figsize=SIZE_IN)
    positions = np.arange(len(CORNERS))
    bars = axes.bar(positions, [amplitude[c] for c in CORNERS], width=0.5,
                    color=[COLOURS[c] for c in CORNERS])
    for bar, corner in zip(bars, CORNERS):
        axes.text(bar.get_x() + bar.get_width() / 2, bar.get_height() + 0.02,
                  f"code {codes[corner]}\n{amplitude[corner]:.3f} V\nmargin {margin[corner]:.2f} x rk",
                  ha="center", va="bottom", fontsize=8)
    for limit in (0.5, 1.0):
        axes.axhline(limit, color="0.5", linewidth=0.7, linestyle=":")
    axes.set_xticks(positions, [f"{c}\n{CORNER_VDD[c]} V, {CORNER_TEMP[c]:.0f} C" for c in CORNERS], fontsize=8)
    axes.set_ylim(0, 1.2)
    axes.set_ylabel("locked XT amplitude (V peak to peak)")
    axes.set_title("Locked code and amplitude, scaled arm", fontsize=10)
    figure.subplots_adjust(bottom=0.2)
    caption(figure, run_name, source_of(run) + ", whole circuit")
    save(figure, Path(out) / "lock_corners.png")


def read_columns(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.array(handle.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not names or data.size % len(names) or data.size < 2 * len(names):
        raise MeasureError(f"{path}: data does not match its header")
    data = data.reshape(-1, len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return {name: data[:, index] for index, name in enumerate(names)}


def envelope_of(t, v, period):
    """Peak to peak over each whole period, stamped at the period's end."""
    edges = np.arange(t[0], t[-1] - period, period)
    if len(edges) < 2:
        raise MeasureError("record shorter than one period")
    first = np.searchsorted(t, edges)
    keep = np.diff(np.append(first, len(t))) >= 2
    high = np.maximum.reduceat(v, first)
    low = np.minimum.reduceat(v, first)
    return (edges + period)[keep], (high - low)[keep]


def plot_transient(run, run_name, out, corner="tt"):
    folder = Path(run) / "spec" / "calibration" / corner
    table = read_columns(folder / "calibration.dat")
    t = waveform.column(table, "time")
    supply = CORNER_VDD[corner]
    bits = [waveform.column(table, f"v({name})") > supply / 2 for name in CODE_BITS]
    code = sum(bit.astype(int) << (4 - index) for index, bit in enumerate(bits))
    done = waveform.column(table, "v(done)") > supply / 2

    starts, envelope = envelope_of(t, waveform.column(table, "v(xt)"), XT_PERIOD)
    figures = command_figures(folder / "command.log")
    if not done.any():
        raise MeasureError(f"done never rises in {folder / 'calibration.dat'}")
    t_done = t[np.argmax(done)]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(starts * 1e6, envelope, color="tab:blue", linewidth=0.8)
    top.axhline(figures.get("vpp", np.nan), color="0.5", linewidth=0.7, linestyle=":")
    top.set_ylabel("XT (V pk-pk)", fontsize=8)
    top.set_title(f"Calibration at {corner}, scaled arm", fontsize=10)
    top.grid(alpha=0.3)
    bottom.step(t * 1e6, code, where="post", color="tab:red", linewidth=0.9, label="code")
    bottom.step(t * 1e6, done * 31, where="post", color="tab:green", linewidth=0.9, label="done (high = 31)")
    bottom.axvline(t_done * 1e6, color="0.5", linewidth=0.7, linestyle=":")
    bottom.set_ylim(-2, 34)
    bottom.set_yticks([0, 8, 16, 24, 31])
    bottom.set_ylabel("code", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.grid(alpha=0.3)
    figure.subplots_adjust(bottom=0.16, hspace=0.1)
    caption(figure, run_name, source_of(run) + ", whole circuit")
    save(figure, Path(out) / "calibration_tt.png")


def plot_duty(run, run_name, out):
    groups = {}
    for where, value in read_values(run, "duty_cycle"):
        corner, settings, sample = parse_where(where)
        if sample is None or "vpp" not in settings:
            raise MeasureError(f"duty_cycle at '{where}' lacks its sample or vpp")
        groups.setdefault((corner, settings["vpp"]), []).append(value)
    keys = [(corner, vpp) for corner in CORNERS for vpp in (0.5, 1.0)]
    for key in keys:
        if len(groups.get(key, [])) != 20:
            raise MeasureError(f"duty_cycle at {key} has {len(groups.get(key, []))} samples, not 20")

    figure, axes = plt.subplots(figsize=SIZE_IN)
    for position, key in enumerate(keys):
        values = np.array(groups[key])
        spread = np.linspace(-0.15, 0.15, len(values))
        axes.plot(position + spread, values, "o", markersize=3, color=COLOURS[key[0]])
        axes.plot([position - 0.25, position + 0.25], [values.mean()] * 2, color="0.2", linewidth=0.8)
    for limit in (45.0, 55.0):
        axes.axhline(limit, color="0.5", linewidth=0.7, linestyle=":")
    axes.set_xticks(range(len(keys)), [f"{corner}\n{vpp:g} V" for corner, vpp in keys], fontsize=8)
    axes.set_ylim(43, 57)
    axes.set_ylabel("clk_out duty cycle (%)")
    axes.set_title("Duty cycle, 20 mismatch samples, XT sine of 0.5 and 1.0 V pk-pk", fontsize=10)
    axes.grid(alpha=0.3, axis="y")
    figure.subplots_adjust(bottom=0.17)
    caption(figure, run_name, source_of(run))
    save(figure, Path(out) / "duty_mismatch.png")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


def number_list(text):
    return [float(word) for word in text.split(",") if word]


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves")
    parser.add_argument("what", choices=("margin", "run"))
    parser.add_argument("folder", help="signoff sim output of the margin sweep, or a signoff run folder")
    parser.add_argument("--run-name", required=True, help="name of the run, printed on each figure")
    parser.add_argument("--out", default="doc/figures")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--codes", default=",".join(str(code) for code in range(32)))
    parser.add_argument("--temps", default="-40,27,125")
    args = parser.parse_args(argv[1:])

    try:
        if args.what == "margin":
            corners = [word for word in args.corners.split(",") if word]
            unknown = [corner for corner in corners if corner not in CORNER_TEMP]
            if unknown:
                raise MeasureError(f"unknown corners {unknown}")
            codes = [int(code) for code in number_list(args.codes)]
            plot_margin(args.folder, corners, codes, number_list(args.temps), args.run_name, args.out)
        else:
            plot_lock(args.folder, args.run_name, args.out)
            plot_transient(args.folder, args.run_name, args.out)
            plot_duty(args.folder, args.run_name, args.out)
    except MeasureError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
