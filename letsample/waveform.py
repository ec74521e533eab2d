"""Reading the waveforms that letsample's benches write.

The benches write ngspice `wrdata` tables with `wr_singlescale` and `wr_vecnames` set: one header
line of names (the first is `time`), then one row of numbers a time point. Lines before the header
that start with '#' are comments (the project's generated test cases carry one). Anything else is an
error, raised loudly: a missing file, a missing column, a short or unparsable row, a value that is
not finite, or a time axis that does not rise.
"""

import math
import os

import numpy as np


class WaveformError(Exception):
    """A waveform file that can't be read as a whole, clean table."""


def read_table(path, names=None, min_rows=2, axis="time"):
    """Return {name: numpy array} for a wrdata table; `names` must all be present."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path, encoding="ascii", errors="strict") as fh:
        try:
            lines = fh.read().splitlines()
        except UnicodeDecodeError as err:
            raise WaveformError(f"{path}: not a text table ({err})") from err
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    header = lines[0].split()
    if not header or header[0] != axis:
        raise WaveformError(f"{path}: the header does not start with '{axis}': {lines[0][:60]!r}")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}: repeated column names in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(f) for f in fields]
        except ValueError as err:
            raise WaveformError(f"{path}:{number}: not a number ({err})") from err
        if not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)
    table = {name: data[:, i] for i, name in enumerate(header)}
    if np.any(np.diff(table[axis]) < 0):
        raise WaveformError(f"{path}: the {axis} axis goes backwards")
    for name in names or []:
        if name not in table:
            raise WaveformError(f"{path}: no column {name!r} (has {', '.join(header)})")
    return table


def run_dir():
    """The folder of the current signoff run ($SIGNOFF_DIR), which must exist."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set: run this under signoff")
    if not os.path.isdir(folder):
        raise WaveformError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder
