"""Readers for what ngspice writes."""

from pathlib import Path

import numpy as np


def read_wrdata(path, columns=None):
    """Return the columns of an ngspice wrdata file as float arrays.

    wrdata writes each vector as a pair (scale, value), so a file of n vectors has
    2n columns. A missing, empty or ragged file raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number line: {line!r}") from error
    if not rows:
        raise ValueError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: rows of unequal length")
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    if columns is not None and data.shape[0] != columns:
        raise ValueError(f"{path}: {data.shape[0]} columns, expected {columns}")
    return list(data)
