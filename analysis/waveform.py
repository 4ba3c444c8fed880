# ============================================================================
# waveform.py    Reading ngspice wrdata tables
# ============================================================================
import os
import sys

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if len(header) < 2:
        raise WaveformError(f"{path}: no column names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: expected {len(header)} columns and at least 10 rows")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time is not monotonic")

    # ngspice writes two points at one time at a breakpoint; keep the later one, so
    # that slopes and interpolation never divide by a zero time step
    later = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[later]
    return {name: data[:, column] for column, name in enumerate(header)}


def window_mean(time, value, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g}..{stop:g} s outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def run_post(name, filename, figures):
    """Print the figures that figures(wave) computes from the bench's table, as
    'name = value' lines, one line for each value of a list; exit non-zero on a
    missing or unreadable table."""
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), filename)
    try:
        results = figures(read_table(path))
    except (WaveformError, KeyError) as error:
        sys.exit(f"{name}: {error}")
    for key, value in results.items():
        for each in np.atleast_1d(value):
            print(f"{key} = {each:.6g}")
