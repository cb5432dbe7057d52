# ----------------------------------------------------------------------------
# crystal.py    motional arms of the bench crystals
# ----------------------------------------------------------------------------

import re
from pathlib import Path

CRYSTAL_FILE = Path(__file__).resolve().parents[2] / "benches" / "conditions" / "crystal.spice"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def arm(name, path=CRYSTAL_FILE):
    """Lk, Ck, rk and C0 of subcircuit diaxtal_crystal_NAME, read from the bench file."""
    text = Path(path).read_text()
    block = re.search(rf"^\.subckt diaxtal_crystal_{name}\b(.*?)^\.ends", text, re.M | re.S)
    if not block:
        raise ValueError(f"no crystal {name} in {path}")
    values = {}
    for line in block.group(1).splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] in ("Lk", "Ck", "Rk", "C0"):
            values[parts[0]] = spice_number(parts[3])
    if set(values) != {"Lk", "Ck", "Rk", "C0"}:
        raise ValueError(f"crystal {name} lacks one of Lk Ck Rk C0: {values}")
    return values
