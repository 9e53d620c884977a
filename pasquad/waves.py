"""Readers of ngspice output: wrdata columns and printed figures."""

import re
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice `wrdata` file, one time axis per vector, as {name: (t, v)}."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: waveform holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_figures(text, names):
    """Values printed as `name = number`; every name must appear, the last one counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return {name: found[name] for name in names}
