"""Waveform files written by ngspice"""

import os
import pathlib

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return pathlib.Path(folder)


def load_table(path):
    """Read a wrdata file as a table of finite numbers, whatever its columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: the deck wrote no waveform")
    if not path.read_text().strip():
        raise MeasureError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a table of numbers: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not numbers")
    return data


def read(path, columns):
    """Read a wrdata file of (x, y) pairs and return x and the y columns as arrays."""
    data = load_table(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, expected {2 * columns} columns")
    x = data[:, 0]
    if np.any(np.diff(x) < 0):
        raise MeasureError(f"{path} does not rise in its first column")
    return x, [data[:, 2 * k + 1] for k in range(columns)]
