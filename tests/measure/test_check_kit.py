# ----------------------------------------------------------------------------
# test_check_kit.py    kit and corner errors before a run
# ----------------------------------------------------------------------------

import os

from tools import check_kit


def environment(**values):
    base = {"PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "PDK": "sky130A"}
    base.update(values)
    return {key: value for key, value in base.items() if value is not None}


def test_installed_kit_passes():
    assert check_kit.check(environment(), "tt") == []


def test_missing_pdk_root():
    problems = check_kit.check(environment(PDK_ROOT=None))
    assert problems == ["PDK_ROOT is not set"]


def test_pdk_root_not_a_folder(tmp_path):
    problems = check_kit.check(environment(PDK_ROOT=str(tmp_path / "none")))
    assert len(problems) == 1 and "not a folder" in problems[0]


def test_wrong_kit_name():
    problems = check_kit.check(environment(PDK="nokit"))
    assert len(problems) == 1 and "kit nokit" in problems[0]


def test_kit_without_models(tmp_path):
    (tmp_path / "nokit").mkdir()
    problems = check_kit.check(environment(PDK_ROOT=str(tmp_path), PDK="nokit"))
    assert len(problems) == 2 and all("lacks" in problem for problem in problems)


def test_unknown_corner():
    problems = check_kit.check(environment(), "slow_hot")
    assert len(problems) == 1 and "corner slow_hot" in problems[0]


def test_every_locked_corner_is_known():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert check_kit.check(environment(), corner) == []
