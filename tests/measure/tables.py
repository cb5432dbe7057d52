# ----------------------------------------------------------------------------
# tables.py    wrdata-style tables for the measurement tests
# ----------------------------------------------------------------------------

import numpy as np


def write_table(path, columns):
    """A file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{x:.12e}" for x in row) + "\n")
