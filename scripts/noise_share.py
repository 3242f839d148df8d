#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_share.py    Largest output-noise contributors and rppd thermal noise
# ----------------------------------------------------------------------------
# Reads noise_density.raw, the noise1 plot written by ngspice in ASCII, and
# integrates the squared density of each generator over the sweep, so that
# the contributions add in power to the output total. A device's own vector
# is the one whose name prefixes its generators (onoise_n.x1.xm1.nsg13_hv_pmos
# before onoise_n.x1.xm1.nsg13_hv_pmos_idid). The integrated totals that
# ngspice prints per device are not used: for OSDI devices they are listed
# against the wrong generator names.

import argparse
import math
import os
import re
import sys

import numpy as np

from wrdata import MeasureError, run_folder

RPPD_THERMAL = re.compile(r"^onoise_n\.\S+\.nr1_body thermal noise$")
TOTAL = "onoise_spectrum"
AGREEMENT = 0.02


def read_raw(path):
    """Return the names and a points-by-vectors array of an ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header")
    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: not a real-valued ASCII raw file")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4 or not fields[1].strip().isdigit():
            raise MeasureError(f"{path}: garbled variable line: {line[:60]}")
        names.append(fields[2])
    start = index + 1 + count
    if len(names) != count or start >= len(lines) or lines[start] != "Values:":
        raise MeasureError(f"{path}: variable list cut short")

    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number")
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point numbers out of order")
    data = table[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite density")
    return names, data


def measure(folder, top):
    names, data = read_raw(os.path.join(folder, "noise_density.raw"))
    if not names or names[0] != "frequency":
        raise MeasureError("the first vector is not frequency")
    frequency = data[:, 0]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency sweep is too short or not increasing")
    if TOTAL not in names:
        raise MeasureError(f"no {TOTAL} in the noise plot")

    def power(column):
        return float(np.trapezoid(data[:, column] ** 2, frequency))

    total = power(names.index(TOTAL))
    if total <= 0:
        raise MeasureError("the output noise is not positive")

    # one entry a device: its own vector where it has one
    generators = [name for name in names if name.startswith("onoise_") and name != TOTAL]
    devices = {}
    for column, name in enumerate(names):
        if name not in generators:
            continue
        owner = any(other != name and other.startswith(name + "_") for other in generators)
        covered = any(other != name and name.startswith(other + "_") for other in generators)
        if owner or not covered:
            devices[name[len("onoise_"):]] = power(column)
    share_sum = sum(devices.values())
    if abs(share_sum / total - 1) > AGREEMENT:
        raise MeasureError(f"contributors add to {math.sqrt(share_sum) * 1e6:.1f} uVrms "
                           f"against a total of {math.sqrt(total) * 1e6:.1f} uVrms")

    thermal = [power(column) for column, name in enumerate(names) if RPPD_THERMAL.match(name)]
    if not thermal:
        raise MeasureError("no rppd body thermal noise in the noise plot")
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:top]
    return math.sqrt(total), ranked, math.sqrt(sum(thermal))


def main():
    parser = argparse.ArgumentParser(description="noise contributors from noise_density.raw")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--top", type=int, default=8, help="contributors to list")
    arguments = parser.parse_args()
    try:
        total, ranked, rppd = measure(run_folder(arguments.folder), arguments.top)
    except MeasureError as error:
        sys.exit(f"noise_share: {error}")
    print(f"integrated output noise {total * 1e6:.1f} uVrms")
    for name, value in ranked:
        print(f"contributor {name}: {math.sqrt(value) * 1e6:.1f} uVrms, "
              f"{100 * value / total ** 2:.1f} % of the power")
    print(f"rppd_thermal_uvrms = {rppd * 1e6:.4g}")


if __name__ == "__main__":
    main()
