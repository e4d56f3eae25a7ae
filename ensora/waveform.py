import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read(path, columns=()):
    """Read a table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    names = lines[0].split()
    if not names or _is_number(names[0]):
        raise WaveformError(f"{path}: the first line is not a header of column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}, line {number}: not finite")
        rows.append(row)
    if not rows:
        raise WaveformError(f"{path}: a header and no data")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise WaveformError(f"{path}: rows of different lengths {sorted(widths)}")
    table = np.array(rows)
    names = _expand_complex(names, table.shape[1], path)
    data = {name: table[:, index] for index, name in enumerate(names) if not name.endswith(".imag")}
    for name in names:
        if name.endswith(".imag"):
            real = name[: -len(".imag")]
            data[real] = table[:, names.index(real)] + 1j * table[:, names.index(name)]
    scale = names[0]
    if len(data[scale]) > 1 and not np.all(np.diff(data[scale].real) > 0):
        raise WaveformError(f"{path}: {scale} does not increase strictly")
    absent = [name for name in columns if name not in data]
    if absent:
        raise WaveformError(f"{path}: no column {', '.join(absent)}; there are {', '.join(names)}")
    return data


def _expand_complex(names, width, path):
    """wrdata writes a complex vector as two columns, real and imaginary, under the same name twice."""
    if len(names) != width:
        raise WaveformError(f"{path}: {len(names)} names for {width} columns")
    expanded = list(names)
    for index in range(1, len(names)):
        if names[index] == names[index - 1] and not expanded[index - 1].endswith(".imag"):
            expanded[index] = names[index] + ".imag"
    if len(set(expanded)) != len(expanded):
        raise WaveformError(f"{path}: a column name appears more than twice")
    return expanded


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
