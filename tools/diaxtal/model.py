# ----------------------------------------------------------------------------
# model.py    block runs and parameters of the oscillator model
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

from tools.diaxtal import crystal, waveform
from tools.diaxtal.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]

F_DRIVE = 12.0e6
BOLTZMANN = 1.380649e-23

# ----------------------------------------------------------------------------
# Rn records
# ----------------------------------------------------------------------------

# One record a code, each from the operating point at its own code. With the
# bias settled, Rn is linear in the DAC current to within 0.1 ohm between
# these codes, which bracket the locks at codes 8 to 18.
CURVE_CODES = (8, 18)

# Sine current in place of the motional arm, peak amperes. The small level
# gives XT near 0.04 V peak to peak, where the amplifier's gm is within 3 % of
# its small-signal value, and the stairs near 0.50, 0.62, 0.74 and 0.86 V,
# across the threshold's range.
I_SMALL = 0.04e-3
I_STAIRS = (0.49e-3, 0.61e-3, 0.73e-3, 0.85e-3)

# The bias of XT settles with a time constant of 12 to 15 us after a step of
# amplitude, and of 20 to 35 us above 0.8 V. The first stair starts from the
# operating point and the last settles slowest, so these are held longest.
# Rn is read over the last 3 us of each stair, and over the last 1 us of the
# small level, after the network has settled from the rise-in.
T_RISE_IN = 0.3e-6
T_SMALL = 3e-6
T_HOLDS = (25e-6, 15e-6, 12e-6, 23e-6)
T_READ = 3e-6
WINDOW_CYCLES = 12
EDGE = 50e-9


def schedule():
    """Stairs (start, stop), and the drive envelope as PWL points."""
    points = [(0.0, 0.0), (T_RISE_IN, I_SMALL), (T_SMALL, I_SMALL)]
    stairs = []
    t = T_SMALL
    for current, hold in zip(I_STAIRS, T_HOLDS):
        points += [(t + EDGE, current), (t + hold, current)]
        stairs.append((t, t + hold))
        t += hold
    return stairs, points


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def block_deck(includes, crystal_file=crystal.CRYSTAL_FILE):
    stairs, points = schedule()
    codes = " ".join(str(code) for code in CURVE_CODES)
    c0 = crystal.arm("real", crystal_file)["C0"]
    return f"""model blocks: Rn against amplitude, with the pins and the real DAC
.option num_threads=1
{includes}
.param code={CURVE_CODES[0]}

* supply, reference and code
Vdd vdd 0 {{vdd}}
Xref iref diaxtal_reference
Xcode code4 code3 code2 code1 code0 vdd 0 diaxtal_code_fixed code={{code}}

* macro and its output load
Xcore xt xtb iref code4 code3 code2 code1 code0 above clk_out vdd 0 diaxtal_core
Xload clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__clkbuf_4
Cwire clk_out 0 50f

* pins, the crystal's C0, and a sine current in place of the motional arm
Xpin1 xt board_xt diaxtal_pin
Xpin2 xtb board_xtb diaxtal_pin
Xc0 board_xt board_xtb diaxtal_crystal_open c0={c0:g}
Venvelope envelope 0 PWL({pwl(points)})
Bdrive board_xtb board_xt I = v(envelope)*sin(2*pi*{F_DRIVE:g}*time)

.save v(xt) v(board_xt) v(board_xtb) v(envelope)
.control
set wr_singlescale
set wr_vecnames

* A 2 ns step read Rn up to 1 ohm low near rk against 1 ns, which moved
* the amplitude at code 9 by 5 %.
foreach curve {codes}
  alterparam code = $curve
  reset
  destroy all
  option klu
  tran 1n {stairs[-1][1]:g}
  let ienv = v(envelope)
  wrdata rn_{{$curve}}.dat v(xt) v(board_xt) v(board_xtb) ienv
end
.endc
.end
"""


# Source peak to peak of the trip record: a rising and a falling ramp of
# 30 mV/us, the same pair at 10 mV/us, then a step down for the lag. XT is
# 3.5 % below the source, so the ramps span 0.39 to 1.02 V at XT, the
# threshold's range at the crossings with room for the lag of the fast ramps.
# An edge seen on a ramp is late by the ramp's slope times the detector's
# lag, so each trip is extended linearly from the two slopes to a slope of
# zero. The 2 ns step reads a trip about 1 % high against 1 ns (design notes,
# note 37).
TRIP_POINTS = ((0.0, 0.40), (5e-6, 0.40), (27e-6, 1.06), (49e-6, 0.40), (54e-6, 0.40), (120e-6, 1.06),
               (186e-6, 0.40), (186.05e-6, 1.06), (192e-6, 1.06), (192.05e-6, 0.40), (198e-6, 0.40))
TRIP_RAMPS = {"rise_fast": (5e-6, 27e-6), "fall_fast": (27e-6, 49e-6), "rise_slow": (54e-6, 120e-6),
              "fall_slow": (120e-6, 186e-6)}
TRIP_STEP = (192e-6, 198e-6)
R_SOURCE = 200.0
C_XT = 17.8e-12
C_AMPLIFIER = 0.4e-12


def source_gain():
    """XT peak to peak over source peak to peak through the pin's RC."""
    return 1.0 / abs(1 + 2j * math.pi * F_DRIVE * R_SOURCE * (C_XT + C_AMPLIFIER))


def mean_expression(means):
    """XT mean against the source envelope, held flat outside the table."""
    gain = source_gain()
    pairs = [(0.0, means[0][1])] + [(vpp / gain, mean) for vpp, mean in means] + [(10.0, means[-1][1])]
    return "pwl(v(envelope), " + ", ".join(f"{x:.5g}, {y:.5g}" for x, y in pairs) + ")"


def trip_deck(includes, means):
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

* XT through the pin's source impedance, amplitude scheduled, mean as in the
* Rn records at the same amplitude
Venvelope envelope 0 PWL({pwl(TRIP_POINTS)})
Bsrc src 0 V = {mean_expression(means)} + 0.5*v(envelope)*sin(2*pi*{F_DRIVE:g}*time)
Rsrc src xt {R_SOURCE:g}
Cxt  xt  0  {C_XT:g}
Camp xt  0  {C_AMPLIFIER:g}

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
  * Old plots go first, so a failed operating point cannot leave a stale current.
  destroy all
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


def rn_record(folder, code):
    """Time, drive current, voltage across the pins and XT of one Rn record."""
    table = waveform.read_table(Path(folder) / f"rn_{code}.dat")
    t = waveform.column(table, "time")
    across = waveform.column(table, "v(board_xt)") - waveform.column(table, "v(board_xtb)")
    drive = waveform.column(table, "ienv") * np.sin(2 * np.pi * F_DRIVE * t)
    return t, drive, across, waveform.column(table, "v(xt)")


def small_signal(record):
    """(XT peak to peak, Rn) on the small level, before the bias has moved."""
    rows = fundamentals(*record, T_SMALL - 1e-6, T_SMALL, cycles=4)
    return float(rows[:, 1].mean()), float(rows[:, 2].mean())


def stair_readings(record):
    """(XT peak to peak, Rn, XT mean) over the last microseconds of each stair."""
    t, drive, across, xt = record
    stairs, _ = schedule()
    if t[-1] < stairs[-1][1] * (1 - 1e-6):
        raise MeasureError(f"the record ends at {t[-1]:.4g} s, before its last stair")
    readings = []
    for _, stop in stairs:
        rows = fundamentals(t, drive, across, xt, stop - T_READ, stop)
        part, level = waveform.window(t, xt, stop - T_READ, stop)
        mean = waveform.mean_over_periods(part, level, 1.0 / F_DRIVE)
        readings.append((float(rows[:, 1].mean()), float(rows[:, 2].mean()), mean))
    amplitudes = [vpp for vpp, _, _ in readings]
    if not all(high > low for low, high in zip(amplitudes, amplitudes[1:])):
        raise MeasureError(f"stair amplitudes {amplitudes} do not rise")
    return readings


def lock_means(low, high, rk):
    """XT mean at each stair, at the DAC current where Rn equals rk.

    low and high are the stair readings at the lower and higher curve code.
    Beyond the curves the mean of the nearer one is taken.
    """
    means = []
    for (vpp_low, rn_low, mean_low), (vpp_high, rn_high, mean_high) in zip(low, high):
        if not rn_high > rn_low:
            raise MeasureError(f"Rn does not rise with the code at {vpp_low:.3f} V")
        share = min(max((rk - rn_low) / (rn_high - rn_low), 0.0), 1.0)
        means.append((0.5 * (vpp_low + vpp_high), mean_low + share * (mean_high - mean_low)))
    return means


def xt_means(folder, crystal_file=crystal.CRYSTAL_FILE):
    """Settled XT mean against amplitude from the Rn records, for the trip deck."""
    low, high = (stair_readings(rn_record(folder, code)) for code in CURVE_CODES)
    return lock_means(low, high, crystal.arm("real", crystal_file)["Rk"])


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
    curves = []
    small_vpp = []
    for code in CURVE_CODES:
        record = rn_record(folder, code)
        small = small_signal(record)
        readings = stair_readings(record)
        if not small[0] < readings[0][0]:
            raise MeasureError(f"code {code}: the small level at {small[0]:.3f} V is not below the stairs")
        grid = [small[0]] + [vpp for vpp, _, _ in readings]
        rn = [small[1]] + [value for _, value, _ in readings]
        curves.append((float(currents[code]), np.array(grid), np.array(rn)))
        small_vpp.append(small[0])
    rise, fall, lag = trip_parameters(folder)

    # XT peak volts per ampere of motional current, for the start amplitude
    return {
        "dac": currents,
        "curves": curves,
        "trip_rise": rise,
        "trip_fall": fall,
        "lag": lag,
        "volts_per_ampere": float(np.mean(small_vpp) / (2 * I_SMALL)),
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
