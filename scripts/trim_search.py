#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_search.py    fo trim code search at a corner, as at test
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import biquad_ac
from model_bench import BenchError, compose, corner_from_environment, note, run, values
from wrdata import MeasureError, print_figures

TARGET_MHZ = 1.0
BITS = 5
SEARCH_TEMP = 27
TEMPERATURES = (-40, 85)
NOISE_TEMP = 85


class SearchError(Exception):
    pass


# ============================================================================
# Search
# ============================================================================

def search(fo_of, target, bits=BITS):
    """Code whose fo lies nearest the target, and every fo that was simulated.

    Successive approximation finds the last code on the near side of the
    target, starting from code 0, and the next code is compared with it,
    because the approximation alone can end a whole step away. fo may rise
    or fall with the code, but every simulated fo must be monotonic in it.
    """
    top = 2 ** bits - 1
    seen = {}

    def fo(code):
        if code not in seen:
            seen[code] = fo_of(code)
        return seen[code]

    falling = fo(0) > fo(top)
    if fo(0) == fo(top):
        raise SearchError(f"fo is {fo(0):.6g} at both code 0 and code {top}")

    def before_target(code):
        return fo(code) >= target if falling else fo(code) <= target

    last = -1
    if before_target(0):
        last = 0
        for bit in reversed(range(bits)):
            trial = last | 1 << bit
            if before_target(trial):
                last = trial

    candidates = [code for code in (last, last + 1) if 0 <= code <= top]
    best = min(candidates, key=lambda code: abs(fo(code) - target))
    check_monotonic(seen, falling)
    return best, seen


def check_monotonic(seen, falling):
    codes = sorted(seen)
    for low, high in zip(codes, codes[1:]):
        step = seen[high] - seen[low]
        if (step >= 0) if falling else (step <= 0):
            raise SearchError(f"fo is not monotonic in the code: {seen[low]:.6g} at code {low}, "
                              f"{seen[high]:.6g} at code {high}")


# ============================================================================
# Simulations
# ============================================================================

def header_at(header, temperature, folder):
    """Copy of the corner's header at another temperature."""
    text = Path(header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature}", text, flags=re.M | re.I)
    if count != 1:
        raise BenchError(f"{header}: expected one .temp line, found {count}")
    path = folder / f"header_{temperature}.spice"
    path.write_text(text)
    return str(path)


def simulate(bench, folder, header, netlist, code):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(compose(bench, header, netlist, code=code))
    return run(["ngspice", "-b", str(deck)], folder, "run.log")


def ac(corner, code, temperature):
    folder = corner["folder"] / f"ac_code{code}_{temperature}"
    header = header_at(corner["header"], temperature, corner["folder"])
    simulate("benches/biquad_ac.sp", folder, header, corner["netlist"], code)
    figures = biquad_ac.measure(folder)
    note(f"code {code} at {temperature} C: fo {figures['lp_fo_mhz']:.5f} MHz, Q {figures['bp_q']:.4f}")
    return figures


def noise(corner, code, temperature):
    folder = corner["folder"] / f"noise_code{code}_{temperature}"
    header = header_at(corner["header"], temperature, corner["folder"])
    text = simulate("benches/noise.sp", folder, header, corner["netlist"], code)
    return values(text, ["lp_noise_uvrms"], "noise")["lp_noise_uvrms"]


def bench(corner):
    results = {}

    def fo_at_search_temp(code):
        results[code] = ac(corner, code, SEARCH_TEMP)
        return results[code]["lp_fo_mhz"]

    code, seen = search(fo_at_search_temp, TARGET_MHZ)
    over_temperature = [results[code]] + [ac(corner, code, temperature) for temperature in TEMPERATURES]
    fo = [figures["lp_fo_mhz"] for figures in over_temperature]
    q = [figures["bp_q"] for figures in over_temperature]
    return {
        "code":             code,
        "fo_27c_mhz":       results[code]["lp_fo_mhz"],
        "fo_low_mhz":       min(fo),
        "fo_high_mhz":      max(fo),
        "q_low":            min(q),
        "q_high":           max(q),
        "noise_85c_uvrms":  noise(corner, code, NOISE_TEMP),
        "codes_simulated":  len(seen),
    }


def main():
    argparse.ArgumentParser(description="fo trim code search through the SIGNOFF_ environment").parse_args()
    try:
        figures = bench(corner_from_environment())
    except (BenchError, MeasureError, SearchError, OSError) as error:
        sys.exit(f"trim_search: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
