#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_share.py    Largest output-noise contributors and rppd thermal noise
# ----------------------------------------------------------------------------
# Reads noise_totals.txt, the integrated noise2 plot as ngspice prints it
# ("name = value" a line). Each device's own total is the entry named
# onoise_total_<device> with no suffix. The rppd check sums, in power, the
# body thermal noise of every r3_cmc element (nr1 inside the kit's rppd).

import argparse
import math
import os
import re
import sys

from wrdata import MeasureError, run_folder

DEVICE = re.compile(r"^onoise_total_(n\.\S+?\.n(?:sg13_hv_[np]mos|sg13_lv_[np]mos|r1))$")
RPPD_THERMAL = re.compile(r"^onoise_total_n\.\S+\.nr1_body thermal noise$")


def read(folder):
    path = os.path.join(folder, "noise_totals.txt")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    entries = {}
    for number, line in enumerate(lines, 1):
        name, equals, value = line.rpartition(" = ")
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not equals or not math.isfinite(number_value) or number_value < 0:
            raise MeasureError(f"{path} line {number}: not 'name = value': {line[:60]}")
        entries[name.strip()] = number_value
    if "onoise_total" not in entries:
        raise MeasureError(f"{path}: no onoise_total")
    return entries


def measure(folder, top):
    entries = read(folder)
    total = entries["onoise_total"]
    if total <= 0:
        raise MeasureError("onoise_total is not positive")
    devices = {m.group(1): v for k, v in entries.items() if (m := DEVICE.match(k))}
    thermal = [v for k, v in entries.items() if RPPD_THERMAL.match(k)]
    if not devices:
        raise MeasureError("no device totals in the noise plot")
    if not thermal:
        raise MeasureError("no rppd body thermal noise in the noise plot")
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)[:top]
    return total, ranked, math.sqrt(sum(v * v for v in thermal))


def main():
    parser = argparse.ArgumentParser(description="noise contributors from noise_totals.txt")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--top", type=int, default=8, help="contributors to list")
    arguments = parser.parse_args()
    try:
        total, ranked, rppd = measure(run_folder(arguments.folder), arguments.top)
    except MeasureError as error:
        sys.exit(f"noise_share: {error}")
    for name, value in ranked:
        print(f"contributor {name}: {value * 1e6:.1f} uVrms, {100 * (value / total) ** 2:.1f} % of the power")
    print(f"rppd_thermal_uvrms = {rppd * 1e6:.4g}")


if __name__ == "__main__":
    main()
