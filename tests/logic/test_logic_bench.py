# ----------------------------------------------------------------------------
# test_logic_bench.py    counts read from the logic testbench's log
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tools import logic_bench  # noqa: E402

WHOLE = """PASS lock_low: expected 31 15 7 3 7 5 4 5 5, done at cycle 288 | seen 31 15 7 3 7 5 4 5 5 5 5
FAIL r3_code_8: expected 31 15 7 15 11 9 8 8, done at cycle 256 | seen 31 15 7 7 7 7 7 7
    wait 4 held code 7, expected 15
logic bench: 2 cases run
failures = 1
unknown_outputs = 0
"""


def log_without(text):
    return "".join(line + "\n" for line in WHOLE.splitlines() if not line.startswith(text))


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def test_whole_log():
    assert logic_bench.figures(WHOLE, 0) == [("failures", 1), ("unknown_outputs", 0)]


def test_vvp_messages_are_ignored():
    text = "VCD info: nothing\n" + WHOLE + "benches/logic/diaxtal_logic_tb.sv:500: $finish called at 9 (1ps)\n"
    assert logic_bench.figures(text, 0) == [("failures", 1), ("unknown_outputs", 0)]


# ----------------------------------------------------------------------------
# Runs that give no figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("status", [1, -11, 139])
def test_crash(status):
    with pytest.raises(logic_bench.BenchError, match="status"):
        logic_bench.figures(WHOLE, status)


@pytest.mark.parametrize("count", ["failures", "unknown_outputs"])
def test_missing_count(count):
    with pytest.raises(logic_bench.BenchError, match=f"no {count}"):
        logic_bench.figures(log_without(count), 0)


@pytest.mark.parametrize("line", ["failures = x1", "failures = -1", "failures=0", "unknown_outputs = 0.5",
                                  "failures = 0 cases"])
def test_garbled_count(line):
    text = WHOLE.replace("failures = 1", line)
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.figures(text, 0)


def test_repeated_count():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.figures(WHOLE + "failures = 0\n", 0)


def test_ended_early():
    text = WHOLE.split("logic bench:")[0]
    with pytest.raises(logic_bench.BenchError, match="ended before"):
        logic_bench.figures(text, 0)


def test_count_before_last_case():
    text = "failures = 0\n" + log_without("failures")
    with pytest.raises(logic_bench.BenchError, match="before the last case"):
        logic_bench.figures(text, 0)


def test_lost_case_result():
    with pytest.raises(logic_bench.BenchError, match="1 case results for 2"):
        logic_bench.figures(log_without("PASS"), 0)


def test_compile_failure(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken;\n  initial $display(\n")
    monkeypatch.setattr(logic_bench, "SOURCES", (str(broken),))
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.run(tmp_path / "run")


def test_no_figures_on_failure(tmp_path, monkeypatch, capsys):
    def crash(folder):
        raise logic_bench.BenchError("vvp exited with status -11")
    monkeypatch.setattr(logic_bench, "run", crash)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main(["logic_bench.py"]) == 1
    assert " = " not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(logic_bench.MODELS))
def test_model_file_is_current(name):
    assert (logic_bench.CASES / f"{name}.model").read_text() == logic_bench.model_text(name)
