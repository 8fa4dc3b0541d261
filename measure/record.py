"""Reading the waveform records that the benches write with ngspice's wrdata."""

import sys

import numpy as np


class RecordError(Exception):
    pass


def read(path, columns):
    """The record as a (rows, len(columns)) array, after checking its header names the columns.

    The benches write with `set wr_singlescale` and `set wr_vecnames`, so the first line holds the
    vector names and every other line the same number of numbers.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise RecordError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    if header != [name.lower() for name in columns]:
        raise RecordError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(columns)!r}")
    rows = lines[1:]
    if not rows:
        raise RecordError(f"{path} has a header and no data")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise RecordError(f"{path}: a line that is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise RecordError(f"{path}: lines of unequal length")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: the sweep column goes backwards")
    return data


def fail(message):
    """Stop a measurement with no figure printed."""
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
