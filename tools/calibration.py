#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibration.py    whole-circuit calibration run and locked-code margin
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import phase_noise  # noqa: E402
from tools.diaxtal import crystal, model, waveform  # noqa: E402

F_NOMINAL = 12.0e6
WAIT_LOG2 = 5
CLOCK_HZ = 1.0e6
WAIT_S = 2**WAIT_LOG2 / CLOCK_HZ
RESET_RELEASE_S = 2e-6
SEARCH_LIMIT_S = 700e-6
CODE_BITS = ("code4", "code3", "code2", "code1", "code0")
STANDARD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
set num_threads=1
"""


def includes(header, netlist, *bench):
    cells = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / STANDARD_CELLS
    files = [header, netlist, cells] + [ROOT / name for name in bench]
    return "\n".join(f".include {path}" for path in files)


def transient_deck(header, netlist, library, supply):
    return f"""calibration: whole circuit from power-up, scaled arm, calibrator in d_cosim
{includes(header, netlist, "netlist/diaxtal_core.spice", "benches/conditions/crystal.spice", "benches/conditions/pins.spice",
          "benches/conditions/reference.spice", "benches/conditions/clock.spice", "benches/conditions/calibrator.spice")}
.option num_threads=1

* KLU runs this transient on the drawn core about a fifth faster than the
* default solver, with the same amplitude to 0.2 mV after 20 us.
.option klu

* supply ramp, reference and reset
Vdd vdd 0 PWL(0 0 1u {{vdd}})
Vload vload 0 PWL(0 0 1u {{vdd}})
Xref iref diaxtal_reference_ramp
Vrst rst_src 0 PWL(0 0 {RESET_RELEASE_S:g} 0 {RESET_RELEASE_S + 5e-9:g} {{vdd}})
Rrst rst_src rst_n 1k
Crst rst_n 0 10f

* low-frequency clock and calibration logic
Xclk clk vdd 0 diaxtal_clock
Xcal clk rst_n above_in code4 code3 code2 code1 code0 done fail vdd 0 diaxtal_calibrator_cosim_inst
+ wait_log2={WAIT_LOG2} library="{library}"

* macro, with its output load on a supply of its own
Xcore xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd 0 diaxtal_core

* the calibrator's input cell on above, and the route to it
Xabove above 0 0 vdd vdd above_in sky130_fd_sc_hd__buf_1
Cw_above above 0 20f
Xload clk_out 0 0 vload vload clk_load sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 50f

* pins and scaled crystal
Xpin1 xt board_xt diaxtal_pin
Xpin2 xtb board_xtb diaxtal_pin
Xq board_xt board_xtb diaxtal_crystal_scaled

.save v(xt) v(above) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd) i(vdd) v(clk_out)
.control
set wr_singlescale
set wr_vecnames
stop when v(done) > {supply / 2:g}
stop when v(fail) > {supply / 2:g}

* The calibrator's A devices make ngspice cut trtol from its default of 7 to
* 1 for the whole circuit, which doubles the time points. The default is
* restored: the search at tt took the same codes at the same times and
* locked at the same amplitude to 0.1 %.
set xtrtol=7
tran 0.5n {SEARCH_LIMIT_S:g} 0 1n uic
let t_done = time[length(time) - 1]
let t_end = t_done + {WAIT_S:g}
delete all
stop when time > $&t_end
resume
let idd = -i(vdd)
let vsupply = v(vdd)
wrdata calibration.dat v(xt) v(above) v(done) v(fail) v(code4) v(code3) v(code2) v(code1) v(code0) idd vsupply v(clk_out)
.endc
.end
"""


DRIFT_TEMPERATURES = (-40, 27, 125)


def ac_deck(header, netlist, code):
    drift = " ".join(str(celsius) for celsius in DRIFT_TEMPERATURES)
    return f"""calibration: negative resistance at the locked code, real crystal
.option num_threads=1
.param code={code} c0={crystal.arm("real")["C0"]:g}
{includes(header, netlist, "benches/conditions/margin_fixture.spice")}

* temperature witness, a diode-connected NMOS of the bench at 100 nA
Iwit vdd witness 100n
Xwit witness witness 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set wr_singlescale
set wr_vecnames
op
ac lin 801 11.96e6 11.99e6
let zr = real(v(board_xt) - v(board_xtb))
let zi = imag(v(board_xt) - v(board_xtb))
wrdata margin.dat zr zi
foreach celsius {drift}
  reset
  option temp = $celsius
  op
  let vwitness = v(witness)
  wrdata witness_{{$celsius}}.op vwitness
  ac lin 801 11.96e6 11.99e6
  let zr = real(v(board_xt) - v(board_xtb))
  let zi = imag(v(board_xt) - v(board_xtb))
  wrdata margin_{{$celsius}}.dat zr zi
end
.endc
.end
"""


# ngspice can end a transient early and still exit 0, so its log is read
FAILURE_MARKS = ("failed!", "simulation(s) aborted", "timestep too small")


def failure_lines(output):
    """Lines of an ngspice log that void its run."""
    return [line for line in output.splitlines()
            if line.strip().lower().startswith("error") or any(mark in line.lower() for mark in FAILURE_MARKS)]


def noise_figures(header, netlist, folder, code, vpp, celsius):
    """Phase-noise estimate at the locked code and amplitude, with its flicker term."""
    noise = folder / "phase_noise"
    noise.mkdir(exist_ok=True)
    (noise / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    (noise / "parameters.dat").write_text(f"code vpp\n{code} {vpp:.6g}\n")
    deck_includes = includes(header, netlist, "benches/conditions/margin_fixture.spice")
    run_ngspice(noise, "noise", phase_noise.deck(deck_includes, code, crystal.arm("real")["C0"]))
    return phase_noise.run_figures(noise, celsius)


def run_ngspice(folder, name, text):
    """Run one deck in batch mode, echoing the calibrator's progress lines."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        # Line buffering makes the progress lines of the co-simulated logic
        # arrive as they are printed rather than when a pipe buffer fills.
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            handle.write(line)
            if line.startswith("calibrator:"):
                print(line.rstrip(), file=sys.stderr, flush=True)
        returncode = process.wait()
    output = log.read_text()
    bad = failure_lines(output)
    if returncode != 0 or bad:
        raise waveform.MeasureError(f"{name}: ngspice exit {returncode}: {'; '.join(bad[:3])}")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def transient_figures(table):
    t = waveform.column(table, "time")
    supply = waveform.column(table, "vsupply")[-1]
    high = supply / 2
    done = waveform.column(table, "v(done)")
    fail = waveform.column(table, "v(fail)")
    raised = waveform.crossings(t, done, high, 1)
    if len(raised) == 0 and fail[-1] > high:
        return [("done", 0.0), ("t_fail_us", 1e6 * float(waveform.crossings(t, fail, high, 1)[0]))]
    if len(raised) != 1 or done[-1] < high:
        raise waveform.MeasureError(f"done rose {len(raised)} times and ends at {done[-1]:.3g} V")
    t_done = raised[0]
    if t[-1] - t_done < 0.9 * WAIT_S:
        raise waveform.MeasureError(f"record ends {1e6 * (t[-1] - t_done):.1f} us after done, short of one wait")
    code = 0
    for name in CODE_BITS:
        _, bit = waveform.window(t, waveform.column(table, f"v({name})"), t_done, t[-1])
        if bit.min() < high < bit.max():
            raise waveform.MeasureError(f"{name} moves after done")
        code = 2 * code + int(bit[-1] > high)
    start, stop = t[-1] - 10e-6, t[-1]
    t_xt, xt = waveform.window(t, waveform.column(table, "v(xt)"), start, stop)
    _, idd = waveform.window(t, waveform.column(table, "idd"), start, stop)
    times, envelope = waveform.cycle_peak_to_peak(t_xt, xt, 1.0 / F_NOMINAL)

    # The time points crowd at the clock edges, where the supply current
    # peaks, so the current is averaged over time and not over samples.
    supply_current = waveform.mean_over_periods(t_xt, idd, 1.0 / F_NOMINAL)
    f_xt = waveform.frequency(t_xt, xt, float(xt.mean()))

    # duty cycle of the oscillating core, against the sine of the duty bench
    t_clock, clock = waveform.window(t, waveform.column(table, "v(clk_out)"), start, stop)
    return [
        ("done", float(fail[-1] < high)),
        ("code", float(code)),
        ("vpp", float(envelope.mean())),
        ("idd_ua", 1e6 * supply_current),
        ("freq_error_pct", 100.0 * abs(f_xt - F_NOMINAL) / F_NOMINAL),
        ("t_done_us", 1e6 * t_done),
        ("duty_core_pct", waveform.duty_cycle_pct(t_clock, clock, supply / 2)),
        ("xt_h2_pct", waveform.harmonic_pct(t_xt, xt, f_xt, 2)),
    ]


def margin_figure(table):
    arm = crystal.arm("real")
    _, value = waveform.loop_margin(waveform.column(table, "frequency"), waveform.column(table, "zr"),
                                    waveform.column(table, "zi"), arm["Lk"], arm["Ck"], arm["Rk"])
    return value


def drift_figure(folder):
    """Lowest margin at the locked code over the temperature range."""
    witness = {celsius: waveform.column(waveform.read_table(folder / f"witness_{celsius}.op", min_rows=1),
                                        "vwitness")[0]
               for celsius in DRIFT_TEMPERATURES}
    if not witness[DRIFT_TEMPERATURES[0]] - witness[DRIFT_TEMPERATURES[-1]] > 0.05:
        raise waveform.MeasureError("the witness diode did not move with temperature")
    return min(margin_figure(waveform.read_table(folder / f"margin_{celsius}.dat"))
               for celsius in DRIFT_TEMPERATURES)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

LEAVES = ("diaxtal_amplifier", "diaxtal_pseudo_resistor", "diaxtal_dac", "diaxtal_detector", "diaxtal_comparator",
          "diaxtal_squarer")
KIT_LIBRARY = "libs.tech/combined/sky130.lib.spice"


def typical_setup(folder):
    """Header and cell netlist of a stand-alone run at tt, 1.8 V and 27 C.

    A drawn leaf is taken from build/extracted where it has been extracted.
    """
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "sky130A") / KIT_LIBRARY
    header = folder / "header.spice"
    header.write_text(f'.lib "{kit}" tt\n.temp 27\n.param vdd=1.8\n')
    lines = []
    for leaf in LEAVES:
        extracted = ROOT / "build" / "extracted" / f"{leaf}.spice"
        source = extracted if extracted.is_file() else ROOT / "netlist" / f"{leaf}.spice"
        print(f"calibration: {leaf} from {source.relative_to(ROOT)}", file=sys.stderr)
        lines.append(f".include {source}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(lines))
    return str(header), str(netlist), 1.8


# ----------------------------------------------------------------------------
# Model at the same corner
# ----------------------------------------------------------------------------

REAL_CLOCK_HZ = 32768.0
REAL_WAIT_LOG2 = 10
REAL_LIMIT_S = 2.0


def model_blocks(header, netlist, folder):
    """Block runs of the model at the corner, and the parameters they give."""
    blocks = folder / "model"
    blocks.mkdir(exist_ok=True)
    (blocks / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    deck_includes = includes(header, netlist, "netlist/diaxtal_core.spice", "benches/conditions/crystal.spice",
                             "benches/conditions/pins.spice", "benches/conditions/reference.spice",
                             "benches/conditions/code_fixed.spice")
    run_ngspice(blocks, "blocks", model.block_deck(deck_includes))
    run_ngspice(blocks, "trip", model.trip_deck(deck_includes, model.xt_means(blocks)))
    return model.block_parameters(blocks)


def model_figures(folder, parameters, celsius, transistors):
    """The calibrator around the model on the scaled arm and the real crystal."""
    blocks = folder / "model"
    scaled = crystal.arm("scaled")
    model.write_parameters(blocks / "scaled.txt", parameters, scaled["Lk"], scaled["Rk"], celsius)
    on_scaled = model.run_model(blocks, "scaled", blocks / "scaled.txt", CLOCK_HZ, WAIT_LOG2, RESET_RELEASE_S,
                                SEARCH_LIMIT_S + WAIT_S)
    real = crystal.arm("real")
    model.write_parameters(blocks / "real.txt", parameters, real["Lk"], real["Rk"], celsius)
    on_real = model.run_model(blocks, "real", blocks / "real.txt", REAL_CLOCK_HZ, REAL_WAIT_LOG2, RESET_RELEASE_S,
                              REAL_LIMIT_S)

    figures = [
        ("model_code", on_scaled["code"]),
        ("model_vpp", on_scaled["vpp"]),
        ("model_trip_rise_vpp", parameters["trip_rise"]),
        ("model_trip_fall_vpp", parameters["trip_fall"]),
        ("model_lag_us", 1e6 * parameters["lag"]),
    ]
    if on_scaled["done"] == 1.0:
        figures += [
            ("model_vpp_error_pct", 100.0 * abs(on_scaled["vpp"] - transistors["vpp"]) / transistors["vpp"]),
            ("model_code_error_lsb", abs(on_scaled["code"] - transistors["code"])),
        ]
    if on_real["done"] == 1.0:
        figures += [("model_real_code", on_real["code"]), ("calibration_time_ms", 1e3 * on_real["t_done_s"])]
    return figures


def calibrate(header, netlist, folder, supply, celsius):
    library = ROOT / "build" / "cosim" / "diaxtal_calibrator_cosim.so"
    if not library.is_file():
        raise waveform.MeasureError(f"{library} is missing (make cosim)")
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    # The model's block runs need nothing from the transient, so they run
    # beside it and leave the wall time to the transient alone.
    with ThreadPoolExecutor(max_workers=1) as pool:
        blocks = pool.submit(model_blocks, header, netlist, folder)
        run_ngspice(folder, "transient", transient_deck(header, netlist, library, supply))
        figures = transient_figures(waveform.read_table(folder / "calibration.dat"))
        if dict(figures)["done"] == 1.0:
            code = int(dict(figures)["code"])
            run_ngspice(folder, "locked_ac", ac_deck(header, netlist, code))
            figures.append(("margin_locked", margin_figure(waveform.read_table(folder / "margin.dat"))))
            figures.append(("margin_drift", drift_figure(folder)))
            figures += noise_figures(header, netlist, folder, code, dict(figures)["vpp"], celsius)
        try:
            parameters, model_error = blocks.result(), None
        except waveform.MeasureError as error:
            parameters, model_error = None, error
    if model_error is None and dict(figures)["done"] == 1.0:
        try:
            figures += model_figures(folder, parameters, celsius, dict(figures))
        except waveform.MeasureError as error:
            model_error = error
    return figures, model_error


def main(argv):
    # "--typical FOLDER" is the stand-alone main job, which must lock to pass.
    # Without it the script is a signoff command bench, and done is a figure.
    typical = len(argv) == 3 and argv[1] == "--typical"
    if len(argv) != 1 and not typical:
        print("usage: calibration.py [--typical FOLDER]", file=sys.stderr)
        return 2
    try:
        if typical:
            folder = Path(argv[2]).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist, supply = typical_setup(folder)
            celsius = 27.0
        else:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = Path(os.environ["SIGNOFF_DIR"])
            supply = float(os.environ["SIGNOFF_VDD"])
            celsius = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"calibration: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures, model_error = calibrate(header, netlist, folder, supply, celsius)
    except waveform.MeasureError as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1

    # A failed model run still fails the bench, after the transistors'
    # figures are printed.
    waveform.print_figures(figures)
    if model_error is not None:
        print(f"calibration: model: {model_error}", file=sys.stderr)
        return 1
    if typical and dict(figures)["done"] != 1.0:
        print("calibration: the search did not lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
