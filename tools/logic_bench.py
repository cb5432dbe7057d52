#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    calibrator around the model in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
SOURCES = ("benches/logic/diaxtal_logic_tb.sv", "rtl/diaxtal_model.sv", "rtl/diaxtal_calibrator.sv")
WORK = ROOT / "build" / "work" / "logic" / "run"

COUNTS = ("failures", "unknown_outputs")
COUNT_LINE = re.compile(r"^(\w+) = (\d+)$")
CASE_LINE = re.compile(r"^(PASS|FAIL) (\w+):")
END_LINE = re.compile(r"^logic bench: (\d+) cases run$")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Testbench log
# ----------------------------------------------------------------------------

def figures(log, status):
    """Counts printed by the testbench, or BenchError if the run is not whole."""
    if status != 0:
        raise BenchError(f"vvp exited with status {status}")
    counts = {}
    cases = 0
    ran = None
    for line in log.splitlines():
        line = line.strip()
        if CASE_LINE.match(line):
            cases += 1
            continue
        end = END_LINE.match(line)
        if end:
            if ran is not None:
                raise BenchError("the end line is printed twice")
            ran = int(end.group(1))
            continue
        if not any(line.startswith(name) for name in COUNTS):
            continue
        match = COUNT_LINE.match(line)
        if not match or match.group(1) not in COUNTS:
            raise BenchError(f"garbled count line: {line!r}")
        if ran is None:
            raise BenchError(f"{match.group(1)} is printed before the last case")
        if match.group(1) in counts:
            raise BenchError(f"{match.group(1)} is printed twice")
        counts[match.group(1)] = int(match.group(2))
    if ran is None:
        raise BenchError("the simulation ended before its last case")
    if ran != cases or cases == 0:
        raise BenchError(f"{cases} case results for {ran} cases run")
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError(f"the testbench printed no {', '.join(missing)}")
    return [(name, counts[name]) for name in COUNTS]


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "diaxtal_logic_tb.vvp"
    log = folder / "diaxtal_logic_tb.log"
    image.unlink(missing_ok=True)

    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)]
    compile_command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{result.stderr}")

    result = subprocess.run(["vvp", "-N", str(image), f"+cases={CASES}"],
                            capture_output=True, text=True, cwd=folder)
    log.write_text(result.stdout + result.stderr)
    try:
        counts = figures(result.stdout, result.returncode)
    except BenchError:
        print(result.stdout[-4000:] + result.stderr[-4000:], file=sys.stderr)
        raise
    for line in result.stdout.splitlines():
        if CASE_LINE.match(line):
            print(line)
    return counts


# ----------------------------------------------------------------------------
# Model parameter files
# ----------------------------------------------------------------------------

RK = 12.0
START_VPP = 1e-3
VOLTS_PER_AMP = 7.0e4
MARGIN = 8.0

SCALED_ARM = 31.8e-6
REAL_CRYSTAL = 24e-3
FAST_ARM = 0.6e-6

IDEAL_DAC = [code * 1e-6 for code in range(32)]
SKEWED_WEIGHTS = (1.0e-6, 1.98e-6, 4.05e-6, 7.9e-6, 16.4e-6)
SKEWED_DAC = [sum(weight for bit, weight in enumerate(SKEWED_WEIGHTS) if code >> bit & 1) for code in range(32)]

# Trips are given as (code, fraction): the settled amplitude of that code
# plus the fraction of the step to the next code.
MODELS = {
    "lock_low":      ("Lock at code 5 on the scaled arm", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN, (4, 0.5), (4, 0.3)),
    "lock_middle":   ("Lock at code 12 on the scaled arm", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN, (11, 0.5), (11, 0.3)),
    "lock_high":     ("Lock at code 28 with a skewed DAC", SCALED_ARM, 1e-6, SKEWED_DAC, MARGIN, (27, 0.5), (27, 0.3)),
    "no_start":      ("Crystal that never starts", SCALED_ARM, 1e-6, IDEAL_DAC, 0.8, (9, 0.5), (9, 0.5)),
    "r3_code_8":     ("Threshold 0.1 LSB above code 7", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN, (7, 0.1), (7, 0.1)),
    "r3_code_16":    ("Threshold 0.1 LSB above code 15", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN, (15, 0.1), (15, 0.1)),
    "r3_code_17":    ("Threshold 0.1 LSB above code 16", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN, (16, 0.1), (16, 0.1)),
    "r11_code_9":    ("Threshold one LSB above r3_code_8", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN, (8, 0.1), (8, 0.1)),
    "wait_shortest": ("Lock at code 10 with a fast envelope", FAST_ARM, 20e-9, IDEAL_DAC, MARGIN, (9, 0.5), (9, 0.3)),
    "wait_longest":  ("Lock at code 11 on the real crystal", REAL_CRYSTAL, 1e-6, IDEAL_DAC, MARGIN, (10, 0.5), (10, 0.3)),
    "check_raise":   ("Hysteresis that raises the code at the check", SCALED_ARM, 1e-6, IDEAL_DAC, MARGIN,
                      (13, 0.5), (12, 0.5)),
    "check_raise_fast": ("Check raise with a fast envelope", FAST_ARM, 20e-9, IDEAL_DAC, MARGIN,
                         (13, 0.5), (12, 0.5)),
}


def numbers(values, per_line):
    rows = [values[index:index + per_line] for index in range(0, len(values), per_line)]
    return "".join("    " + " ".join(f"{value:.10g}" for value in row) + "\n" for row in rows)


def model_text(name):
    title, lk, lag, dac, margin, rise, fall = MODELS[name]
    amplitude = [VOLTS_PER_AMP * current for current in dac]
    top = dac[31]

    def trip(code, fraction):
        return amplitude[code] + fraction * (amplitude[code + 1] - amplitude[code])

    # Rn at full scale is margin * rk up to the amplitude where rk K I / A
    # falls below it, then rk K I / A at the amplitude of every code above.
    if margin > 1.0:
        floor = VOLTS_PER_AMP * top / margin
        points = [(floor, margin * RK)]
        points += [(amplitude[code], RK * top / dac[code]) for code in range(32) if amplitude[code] > floor]
    else:
        points = [(amplitude[1], margin * RK), (amplitude[31], margin * RK)]
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ValueError(f"{name}: curve amplitudes do not rise")

    text = "# " + "-" * 76 + "\n"
    text += f"# {name}.model    {title}\n"
    text += "# " + "-" * 76 + "\n\n"
    text += "# Written by tools/logic_bench.py --write-cases. Rn at a current I is\n"
    text += f"# I / I(31) times the full-scale curve, which is {margin:g} rk at small\n"
    if margin > 1.0:
        text += "# amplitude and rk K I(31) / A above, with K = 0.07 V per uA. Code c\n"
        text += "# therefore settles at K I(c) with the time constant 2 Lk / rk.\n\n"
    else:
        text += "# amplitude and above, so no code starts the crystal.\n\n"
    text += f"lk        {lk:.10g}\n"
    text += f"rk        {RK:.10g}\n"
    text += f"start     {START_VPP:.10g}\n"
    text += f"trip_rise {trip(*rise):.10g}\n"
    text += f"trip_fall {trip(*fall):.10g}\n"
    text += f"lag       {lag:.10g}\n\n"
    text += "dac\n" + numbers(dac, 8) + "\n"
    text += f"curve 0 2\n    {points[0][0]:.10g} 0 {points[-1][0]:.10g} 0\n\n"
    text += f"curve {top:.10g} {len(points)}\n"
    text += "".join(f"    {vpp:.10g} {rn:.10g}\n" for vpp, rn in points)
    return text


def write_cases():
    CASES.mkdir(parents=True, exist_ok=True)
    for name in MODELS:
        (CASES / f"{name}.model").write_text(model_text(name))


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="calibrator around the model in Icarus")
    parser.add_argument("--write-cases", action="store_true", help="rewrite the model files of the cases")
    options = parser.parse_args(argv[1:])
    if options.write_cases:
        write_cases()
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", WORK))
    try:
        counts = run(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in counts:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
