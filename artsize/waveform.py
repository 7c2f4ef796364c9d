from pathlib import Path

import numpy as np


def read_wrdata(path, expected, names, error, zero_may_hold=False):
    """A transient as wrdata writes it with wr_singlescale and wr_vecnames, a header of the
    expected vector names and rows of numbers, as arrays by names. Anything missing, short or
    odd is refused. ngspice writes a vector that it did not save as one value on every row, so
    such a column is refused too, or only when it is not zero with zero_may_hold."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise error(f"{path}: cannot read the waveform ({failure.strerror})") from None
    if not lines:
        raise error(f"{path}: the waveform file is empty")
    header = lines[0].split()
    if [name.lower() for name in header] != list(expected):
        raise error(f"{path}: the header names {' '.join(header)[:120]}, not the transient's time and vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise error(f"{path}: line {number} has {len(words)} columns, not {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise error(f"{path}: line {number} is not all numbers") from None
    data = np.array(rows)
    if len(data) < 10:
        raise error(f"{path}: only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: the waveform holds a value that is not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise error(f"{path}: time does not rise on every row")
    for k, name in enumerate(names[1:], start=1):
        if np.all(data[:, k] == data[0, k]) and not (zero_may_hold and data[0, k] == 0):
            raise error(f"{path}: {name} holds {data[0, k]:g} on every row, so ngspice did not save it")
    return {name: data[:, k] for k, name in enumerate(names)}
