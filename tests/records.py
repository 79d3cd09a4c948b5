"""Bench records for the tests: wrdata files written, and printed figures read back."""

import numpy as np


def write_wrdata(path, time, *vectors, fmt="%.12e"):
    """A file in wrdata's layout, the scale before every vector."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt=fmt)


def figures(text):
    """The figures a post printed; any other line fails the split."""
    values = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
