"""Waveforms that ngspice wrote with wrdata, under wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read(path, scale="time"):
    """Columns of a wrdata file by lower-case name, as written in its header.

    The first column must be `scale` (`time` for a transient, `v-sweep` or the swept source's name
    for a DC sweep). Raises WaveError on a missing or empty file, a header without `scale`, a repeated
    name, a row of the wrong length, a value that is not a finite number, or time that runs backwards.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    header = lines[0].lower().split() if lines else []
    if not header:
        raise WaveError(f"{path}: empty file")
    if header[0] != scale:
        raise WaveError(f"{path}: header starts with '{header[0]}', not '{scale}'")
    if len(set(header)) != len(header):
        raise WaveError(f"{path}: a name is repeated in the header")
    if not any(line.strip() for line in lines[1:]):
        raise WaveError(f"{path}: header but no rows")

    # Comments stay off, so a stray '#' line is an error rather than skipped.
    try:
        table = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from error
    if table.shape[1] != len(header):
        raise WaveError(f"{path}: {len(header)} names in the header but {table.shape[1]} values a row")
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 1
        raise WaveError(f"{path}: data row {row} holds a value that is not a finite number")
    if scale == "time" and np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards, so the file holds more than one run")

    return {name: table[:, column].copy() for column, name in enumerate(header)}


def window(waves, start=None, stop=None):
    """The samples with start <= time <= stop, as a new dict. None means the end of the data."""
    if "time" not in waves:
        raise WaveError("waveforms have no 'time'")
    time = np.asarray(waves["time"], dtype=float)
    if time.size < 2:
        raise WaveError("fewer than two samples")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop

    # wrdata prints nine significant digits, so the last time can read a hair short of tstop.
    slack = 1e-7 * (time[-1] - time[0])
    if not time[0] - slack <= start < stop <= time[-1] + slack:
        raise WaveError(f"window {start:g} to {stop:g} s is not inside the data ({time[0]:g} to {time[-1]:g} s)")

    keep = (time >= start - slack) & (time <= stop + slack)
    if np.count_nonzero(keep) < 2:
        raise WaveError(f"fewer than two samples from {start:g} to {stop:g} s")
    return {name: np.asarray(values)[keep] for name, values in waves.items()}
