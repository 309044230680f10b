# ============================================================================
# droq/waveform.py : reading ngspice wrdata tables
# ============================================================================

import numpy as np


class MeasurementError(Exception):
    """A waveform that cannot give a trustworthy figure."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file into a time vector and named columns.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2 n columns whose time columns must agree.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error

    if table.shape[1] != 2 * len(names):
        raise MeasurementError(
            f"{path} has {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    if table.shape[0] < 16:
        raise MeasurementError(f"{path} has only {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds values that are not finite")

    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.allclose(table[:, column], time, rtol=0, atol=1e-15):
            raise MeasurementError(f"{path} has time columns that disagree")

    # drop repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time[keep]) <= 0):
        raise MeasurementError(f"{path} has time running backwards")

    signals = {name: table[keep, 2 * index + 1] for index, name in enumerate(names)}
    return time[keep], signals


def resample(time, values, step):
    """Resample a waveform on a uniform grid of the given step."""
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)
