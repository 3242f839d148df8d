#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fingers.py    Merges parallel MOS fingers of an extracted netlist
# ----------------------------------------------------------------------------
# Usage: fingers.py EXTRACTED OUT
# Magic writes each finger of a drawn device as a MOSFET of its own. With the
# CFOA's 187 fingers in each of four positions, ngspice found no operating
# point of the released biquad at ss and -40 C, while the same circuit with
# its fingers merged converged at once. Fingers on the same gate, bulk, pair
# of diffusion nets, width and length become one device with ng fingers, and
# each junction area and perimeter stays on the net it was extracted on.
# Every other line is copied unchanged.

import re
import sys

MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
JUNCTION = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    if match.group(2) == "meg":
        return float(match.group(1)) * 1e6
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parse_device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for token in fields[6:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise NetlistError(f"{name}: '{token}' is not a parameter")
        params[key.lower()] = value
    for key in ("w", "l") + JUNCTION:
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    if number(params.pop("m", "1")) != 1:
        raise NetlistError(f"{name}: m is not 1")
    fingers = int(number(params.pop("ng", "1")))
    width = number(params.pop("w"))
    areas = {key: number(params.pop(key)) for key in JUNCTION}
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "fingers": fingers, "width": width / fingers,
            "length": number(params.pop("l")), "areas": areas, "other": params}


def merge(devices):
    """Group parallel fingers; return merged devices in the order first seen."""
    groups = {}
    for device in devices:
        key = (device["model"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])),
               round(device["width"] * 1e9), round(device["length"] * 1e9))
        groups.setdefault(key, []).append(device)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        drain, source = first["drain"], first["source"]
        areas = dict.fromkeys(JUNCTION, 0.0)
        for device in fingers:
            if device["other"] != first["other"]:
                raise NetlistError(f"{device['name']} and {first['name']} differ in "
                                   "parameters other than size")
            # keep each area on its own net, whichever way round the finger was written
            flipped = device["drain"] != drain
            areas["ad"] += device["areas"]["as" if flipped else "ad"]
            areas["pd"] += device["areas"]["ps" if flipped else "pd"]
            areas["as"] += device["areas"]["ad" if flipped else "as"]
            areas["ps"] += device["areas"]["pd" if flipped else "ps"]
        count = sum(device["fingers"] for device in fingers)
        merged.append(dict(first, fingers=count, areas=areas))
    return merged


def format_device(device):
    fields = [device["name"], device["drain"], device["gate"], device["source"], device["bulk"],
              device["model"],
              f"w={device['width'] * device['fingers'] * 1e6:.6g}u",
              f"l={device['length'] * 1e6:.6g}u",
              f"ng={device['fingers']}"]
    areas = device["areas"]
    fields += [f"{key}={areas[key] * 1e12:.6g}p" for key in ("as", "ad")]
    fields += [f"{key}={areas[key] * 1e6:.6g}u" for key in ("ps", "pd")]
    fields += [f"{key}={value}" for key, value in device["other"].items()]
    return " ".join(fields)


def rewrite(lines):
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    start = next((i for i, line in enumerate(lines) if re.match(r"\.subckt\s", line, re.I)), None)
    if start is None:
        raise NetlistError("no subcircuit")
    end = next((i for i in range(start, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
    if end is None:
        raise NetlistError("subcircuit has no .ends")

    devices, rest = [], []
    for line in lines[start + 1:end]:
        device = parse_device(line) if line[:1] in "Xx" else None
        if device:
            devices.append(device)
        else:
            rest.append(line)
    if not devices:
        raise NetlistError("no MOSFET in the subcircuit")
    merged = [format_device(device) for device in merge(devices)]
    return lines[:start + 1] + merged + rest + lines[end:], len(devices), len(merged)


def main():
    if len(sys.argv) != 3:
        print("usage: fingers.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source, target = sys.argv[1:]
    try:
        with open(source) as handle:
            lines = handle.read().splitlines()
        lines, before, after = rewrite(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers.py: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"fingers.py: {before} fingers merged into {after} devices", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
