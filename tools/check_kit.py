#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_kit.py    process kit and corner checks before a run
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "diaxtal.limits.toml"
KIT_FILES = ("libs.tech/combined/sky130.lib.spice", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def corner_names(path=LIMITS):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def check(environ, corner=None, limits=LIMITS):
    """Return the list of problems; empty when the kit and corner can be used."""
    problems = []
    root = environ.get("PDK_ROOT")
    kit = environ.get("PDK", "sky130A")
    if not root:
        problems.append("PDK_ROOT is not set")
    elif not Path(root).is_dir():
        problems.append(f"PDK_ROOT {root} is not a folder")
    elif not (Path(root) / kit).is_dir():
        problems.append(f"kit {kit} is not under {root}; this macro needs sky130A")
    else:
        for name in KIT_FILES:
            if not (Path(root) / kit / name).is_file():
                problems.append(f"kit {kit} lacks {name}")
    if corner is not None:
        names = corner_names(limits)
        if corner not in names:
            problems.append(f"corner {corner} is not one of {', '.join(names)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the process kit and corner before a run.")
    parser.add_argument("--corner")
    args = parser.parse_args(argv)
    problems = check(os.environ, args.corner)
    for problem in problems:
        print(f"check_kit: {problem}", file=sys.stderr)
    return 2 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
