# ----------------------------------------------------------------------------
# model.py    block runs and parameters of the oscillator model
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

from tools.diaxtal import waveform
from tools.diaxtal.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]

F_DRIVE = 12.0e6
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Drive schedule
# ----------------------------------------------------------------------------

# Rn is read at these codes and interpolated in DAC current between them.
# They bracket the locks at codes 9 to 12 at the three corners, and outside
# them Rn is extended along the two curves.
CURVE_CODES = (13, 9)

# Sine current in place of the motional arm, peak amperes: XT near 0.95 V
# peak to peak at the top of each ramp and 0.50 V at the bottom.
I_TOP = 0.91e-3
I_BOTTOM = 0.48e-3

# The bias of XT keeps the history of the amplitude for 15 to 20 us, and the
# oscillator reaches each code from a larger amplitude. Each curve is
# therefore read on a slow falling ramp, after the first code is held at the
# top for 20 us and the second for 10 us.
T_RISE_IN = 2e-6
T_SETTLE = 20e-6
T_CODE = 10e-6
T_RAMP = 30e-6
WINDOW_CYCLES = 12
EDGE = 5e-9


def schedule():
    """Falling ramps (code, start, stop), and the drive envelope as PWL points."""
    ramps = []
    points = [(0.0, 0.0), (T_RISE_IN, I_TOP)]
    t = T_RISE_IN + T_SETTLE
    for index, code in enumerate(CURVE_CODES):
        if index > 0:
            points += [(t + 50e-9, I_TOP)]
            t += T_CODE
        points += [(t, I_TOP), (t + T_RAMP, I_BOTTOM)]
        ramps.append((code, t, t + T_RAMP))
        t += T_RAMP
    return ramps, points


def code_times(ramps):
    """Times at which each curve code is set, the first at time zero."""
    return [(0.0 if index == 0 else start - T_CODE, code) for index, (code, start, _) in enumerate(ramps)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def bit_sources(changes):
    """One PWL source a code bit, with 5 ns edges, into the logic's buffers."""
    lines = []
    for bit in range(5):
        level = [(code >> bit) & 1 for _, code in changes]
        points = [(0.0, f"{{vdd*{level[0]}}}")]
        for (when, _), before, after in zip(changes[1:], level[:-1], level[1:]):
            if before != after:
                points += [(when, f"{{vdd*{before}}}"), (when + EDGE, f"{{vdd*{after}}}")]
        text = " ".join(f"{t:.6g} {v}" for t, v in points)
        lines.append(f"Vb{bit} in{bit} 0 PWL({text})")
        lines.append(f"Xb{bit} in{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


# Source peak to peak of the trip record: a rising and a falling ramp of
# 30 mV/us, the same pair at 10 mV/us, then a step down for the lag. An edge
# seen on a ramp is late by the ramp's slope times the detector's lag, so
# each trip is extended linearly from the two slopes to a slope of zero.
# The 2 ns step reads a trip about 1 % high against 1 ns (design notes, note
# 37). It is kept, so that the block runs stay under 5 CPU-minutes a corner.
TRIP_POINTS = ((0.0, 0.50), (5e-6, 0.50), (20e-6, 0.95), (35e-6, 0.50), (40e-6, 0.50), (85e-6, 0.95),
               (130e-6, 0.50), (130.05e-6, 0.95), (136e-6, 0.95), (136.05e-6, 0.50), (142e-6, 0.50))
TRIP_RAMPS = {"rise_fast": (5e-6, 20e-6), "fall_fast": (20e-6, 35e-6), "rise_slow": (40e-6, 85e-6),
              "fall_slow": (85e-6, 130e-6)}
TRIP_STEP = (136e-6, 142e-6)


def trip_deck(includes):
    return f"""model blocks: DAC current a code, comparator trips and detector lag
.option num_threads=1
{includes}
.param code=0

* supply and reference
Vdd vdd 0 {{vdd}}
Xref iref diaxtal_reference

* DAC into the self-biased amplifier through a current probe
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code={{code}}
Xdac iref code4 code3 code2 code1 code0 idac_dac pbias nbias vdd 0 diaxtal_dac
Vprobe idac_dac idac 0
Xamp pxt pxt idac vdd 0 diaxtal_amplifier

* XT near 0.37 V through the pin's source impedance, amplitude scheduled
Venvelope envelope 0 PWL({pwl(TRIP_POINTS)})
Bsrc src 0 V = 0.37 + 0.5*v(envelope)*sin(2*pi*{F_DRIVE:g}*time)
Rsrc src xt 200
Cxt  xt  0  17.8p
Camp xt  0  0.4p

* sensing chain and its load
Xdet xt valley replica pbias nbias vdd 0 diaxtal_detector
Xcmp valley replica above pbias nbias vdd 0 diaxtal_comparator
Cw_above above 0 10f
Xbuf above 0 0 vdd vdd buf_out sky130_fd_sc_hd__buf_1
Cbuf buf_out 0 5f

.save v(xt) v(above) v(vdd) i(vprobe)
.control
set wr_singlescale
set wr_vecnames
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $step
  reset
  op
  let idac = i(vprobe)
  wrdata dac_{{$step}}.op idac
end
option klu
tran 2n {TRIP_POINTS[-1][0]:g}
wrdata trip.dat v(xt) v(above) v(vdd)
.endc
.end
"""


def block_deck(includes):
    ramps, points = schedule()
    stop = ramps[-1][2]
    return f"""model blocks: Rn against amplitude, with the pins and the real DAC
.option num_threads=1
{includes}

* supply and reference
Vdd vdd 0 {{vdd}}
Xref iref diaxtal_reference

* code schedule through the logic's output buffers
{bit_sources(code_times(ramps))}

* macro and its output load
Xcore xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd 0 diaxtal_core
Xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 50f

* pins, C0, and a sine current in place of the motional arm
Xpin1 xt board_xt diaxtal_pin
Xpin2 xtb board_xtb diaxtal_pin
Xc0 board_xt board_xtb diaxtal_crystal_open c0=4p
Venvelope envelope 0 PWL({pwl(points)})
Bdrive board_xtb board_xt I = v(envelope)*sin(2*pi*{F_DRIVE:g}*time)

.save v(xt) v(board_xt) v(board_xtb) v(envelope)
.control
set wr_singlescale
set wr_vecnames

* A 2 ns step read Rn up to 1 ohm low near rk against 1 ns, which moved
* the amplitude at code 9 by 5 %.
option klu
tran 1n {stop:g}
let ienv = v(envelope)
wrdata blocks.dat v(xt) v(board_xt) v(board_xtb) ienv
.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures from the block runs
# ----------------------------------------------------------------------------

def dac_currents(folder):
    currents = []
    for code in range(32):
        table = waveform.read_table(Path(folder) / f"dac_{code}.op", min_rows=1)
        currents.append(float(waveform.column(table, "idac")[0]))
    values = np.array(currents)
    if not (values.min() > -1e-9 and values[31] > values[1] > 0):
        raise MeasureError("the DAC currents are not those of a working DAC")
    return values


def running_integral(t, v):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))


def fundamentals(t, drive, across, xt, start, stop, cycles=WINDOW_CYCLES):
    """Rn = -Re(V1/I1) and the mean XT peak to peak over windows of whole cycles.

    The integrals run over the whole record and are read at the window
    edges, so a window need not start or end on a time point.
    """
    period = 1.0 / F_DRIVE
    count = int(math.floor((stop - start) / (cycles * period) + 1e-9))
    if count < 3:
        raise MeasureError(f"fewer than three windows from {start} to {stop}")
    phasor = np.exp(-2j * np.pi * F_DRIVE * t)
    voltage = running_integral(t, across * phasor)
    current = running_integral(t, drive * phasor)
    rows = []
    for k in range(count):
        a = start + k * cycles * period
        b = a + cycles * period
        keep = (t >= a) & (t <= b)
        if np.count_nonzero(keep) < 8 * cycles:
            raise MeasureError(f"too few samples from {a} to {b}")
        v1 = np.interp(b, t, voltage.real) - np.interp(a, t, voltage.real)
        v1 += 1j * (np.interp(b, t, voltage.imag) - np.interp(a, t, voltage.imag))
        i1 = np.interp(b, t, current.real) - np.interp(a, t, current.real)
        i1 += 1j * (np.interp(b, t, current.imag) - np.interp(a, t, current.imag))
        if abs(i1) == 0:
            raise MeasureError(f"no drive current from {a} to {b}")
        _, swing = waveform.cycle_peak_to_peak(t[keep], xt[keep], period)
        rows.append((0.5 * (a + b), float(swing.mean()), float(-(v1 / i1).real)))
    return np.array(rows)


def edge_on_ramp(t, above, supply, direction, start, stop):
    edges = waveform.crossings(t, above, supply / 2, direction)
    edges = edges[(edges > start) & (edges < stop)]
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} comparator edges from {start} to {stop}")
    return float(edges[0])


def lag_from_step(delay, before, after, trip_fall):
    """Time constant of one pole that takes `delay` to fall from before through trip_fall."""
    if not before > trip_fall > after:
        raise MeasureError(f"the step from {before:.3f} to {after:.3f} V does not cross {trip_fall:.3f} V")
    if delay <= 0:
        raise MeasureError("the comparator fell before the step")
    return delay / math.log((before - after) / (trip_fall - after))


def still_trip(first, second):
    """Trip at a slope of zero from (amplitude, slope) at two slopes."""
    (level_1, slope_1), (level_2, slope_2) = first, second
    low, high = sorted((abs(slope_1), abs(slope_2)))
    if not (high > 1.5 * low and low > 0 and slope_1 * slope_2 > 0):
        raise MeasureError(f"ramp slopes {slope_1:.3g} and {slope_2:.3g} V/s do not allow an extension to zero")
    return (level_1 * slope_2 - level_2 * slope_1) / (slope_2 - slope_1)


def trip_parameters(folder):
    table = waveform.read_table(Path(folder) / "trip.dat")
    t = waveform.column(table, "time")
    above = waveform.column(table, "v(above)")
    supply = float(np.median(waveform.column(table, "v(vdd)")))
    times, swing = waveform.cycle_peak_to_peak(t, waveform.column(table, "v(xt)"), 1.0 / F_DRIVE)
    times = times - 0.5 / F_DRIVE

    seen = {}
    for name, (start, stop) in TRIP_RAMPS.items():
        keep = (times > start + 1e-6) & (times < stop - 1e-6)
        slope = float(np.polyfit(times[keep], swing[keep], 1)[0])
        edge = edge_on_ramp(t, above, supply, 1 if name.startswith("rise") else -1, start, stop)
        seen[name] = (float(np.interp(edge, times, swing)), slope)
    rise = still_trip(seen["rise_fast"], seen["rise_slow"])
    fall = still_trip(seen["fall_fast"], seen["fall_slow"])

    start, stop = TRIP_STEP
    step_at = edge_on_ramp(t, above, supply, -1, start, stop)
    before = float(np.interp(start - 0.5e-6, times, swing))
    after = float(np.interp(stop - 0.5e-6, times, swing))
    return rise, fall, lag_from_step(step_at - start, before, after, fall)


def block_parameters(folder):
    """Model parameters from the block runs in folder, as a dict."""
    folder = Path(folder)
    currents = dac_currents(folder)
    table = waveform.read_table(folder / "blocks.dat")
    t = waveform.column(table, "time")
    xt = waveform.column(table, "v(xt)")
    across = waveform.column(table, "v(board_xt)") - waveform.column(table, "v(board_xtb)")
    drive = waveform.column(table, "ienv") * np.sin(2 * np.pi * F_DRIVE * t)

    ramps, _ = schedule()
    curves = []
    for code, start, stop in ramps:
        rows = fundamentals(t, drive, across, xt, start, stop)
        order = np.argsort(rows[:, 1])
        curves.append((float(currents[code]), rows[order, 1], rows[order, 2]))
    rise, fall, lag = trip_parameters(folder)

    # The envelope starts from the crystal's thermal noise, kT in Lk.
    small = fundamentals(t, drive, across, xt, 0.0, T_RISE_IN, cycles=4)[1]
    volts_per_ampere = small[1] / (2 * np.interp(small[0], [0, T_RISE_IN], [0, I_TOP]))
    return {
        "dac": currents,
        "curves": curves,
        "trip_rise": rise,
        "trip_fall": fall,
        "lag": lag,
        "volts_per_ampere": float(volts_per_ampere),
    }


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def start_vpp(parameters, lk, celsius):
    """XT peak to peak of the motional arm's thermal energy, kT = Lk i^2."""
    current = math.sqrt(BOLTZMANN * (celsius + 273.15) / lk)
    return 2 * math.sqrt(2) * current * parameters["volts_per_ampere"]


def write_parameters(path, parameters, lk, rk, celsius):
    lines = [
        f"lk {lk:.6g}",
        f"rk {rk:.6g}",
        f"start {start_vpp(parameters, lk, celsius):.6g}",
        f"trip_rise {parameters['trip_rise']:.6g}",
        f"trip_fall {parameters['trip_fall']:.6g}",
        f"lag {parameters['lag']:.6g}",
        "dac " + " ".join(f"{value:.6g}" for value in parameters["dac"]),
    ]
    for current, grid, rn in sorted(parameters["curves"], key=lambda curve: curve[0]):
        pairs = " ".join(f"{a:.5g} {r:.5g}" for a, r in zip(grid, rn))
        lines.append(f"curve {current:.6g} {len(grid)} {pairs}")
    Path(path).write_text("\n".join(lines) + "\n")


MODEL_SOURCES = ("benches/calibration_model.sv", "rtl/diaxtal_model.sv", "rtl/diaxtal_calibrator.sv")
FIGURES = ("done", "fail", "code", "vpp", "t_done_s")


def run_model(folder, name, parameters_file, clock_hz, wait_log2, reset_s, limit_s):
    """Calibrator around the model in Icarus; its figures as a dict."""
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    compile_log = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / s) for s in MODEL_SOURCES],
                                 capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise MeasureError(f"iverilog: {compile_log.stderr.strip()[:400]}")
    command = ["vvp", "-N", str(image), f"+model={parameters_file}", f"+clock_hz={clock_hz:.10g}",
               f"+wait_log2={wait_log2}", f"+reset_s={reset_s:.6g}", f"+limit_s={limit_s:.6g}"]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"model run {name} exited {result.returncode}: {result.stdout.strip()[-300:]}")
    return model_figures(result.stdout, name)


def model_figures(text, name="model"):
    figures = {}
    for line in text.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0] in FIGURES:
            try:
                figures[parts[0]] = float(parts[1])
            except ValueError as error:
                raise MeasureError(f"{name}: unparsed line {line!r}") from error
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise MeasureError(f"{name}: no {', '.join(missing)} in the model's output")
    return figures
