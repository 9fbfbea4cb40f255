"""Reading ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

from . import MeasureError


def read_wrdata(path, names, complex_values=False):
    """Columns of a wrdata file as arrays, keyed by the scale ("x") and each vector name.

    wrdata writes the scale before every vector, and the real and imaginary parts of an AC vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != width * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {width * len(names)}")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    scale = table[:, 0]
    for index in range(1, len(names)):
        if not np.allclose(table[:, width * index], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the vectors do not share one scale")
    found = {"x": scale}
    for index, name in enumerate(names):
        column = width * index + 1
        found[name] = table[:, column] + 1j * table[:, column + 1] if complex_values else table[:, column]
    return found
