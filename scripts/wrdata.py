#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wrdata.py    Strict reader for ngspice wrdata files
# ----------------------------------------------------------------------------

import math
import os

import numpy as np


class MeasureError(Exception):
    pass


def run_folder(argument):
    folder = argument or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give it as an argument or set SIGNOFF_DIR")
    return folder


def read(folder, name, vectors, complex_values=False, min_points=3):
    """Return the scale and one array per vector of FOLDER/NAME.

    wrdata repeats the scale before every vector, so a real vector takes two
    columns (scale, value) and a complex one three (scale, real, imaginary).
    """
    path = os.path.join(folder, name)
    width = 3 if complex_values else 2
    columns = vectors * width

    # rows
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line.strip()[:60]}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: NaN or infinite value")
        rows.append(values)

    if len(rows) < min_points:
        raise MeasureError(f"{path}: {len(rows)} points, at least {min_points} needed")
    data = np.array(rows)

    # scale, once for all vectors
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, index * width], scale):
            raise MeasureError(f"{path}: scale of vector {index + 1} differs from the first")
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale is not strictly increasing")

    # values
    if complex_values:
        values = [data[:, i * 3 + 1] + 1j * data[:, i * 3 + 2] for i in range(vectors)]
    else:
        values = [data[:, i * 2 + 1] for i in range(vectors)]
    return scale, values


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
