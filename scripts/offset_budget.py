#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_budget.py    LP offset sigma by device, from sensitivities
# ----------------------------------------------------------------------------
"""Steps the threshold and the mobility factor of every MOSFET of copquad's
analog cells in turn, takes the LP shift of each step from one operating
point, and weights it with the kit's mismatch sigma for the device's area."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

# kit mismatch: sigma of delvto in V um, of factuo in 1 um, over sqrt(W L)
MISMATCH = {
    "nmos": (0.007, 0.005),
    "pmos": (0.0045, 0.004),
}
VT_STEP = 1e-3
U_STEP = 0.01

# cell, its instances in copquad_core
INSTANCES = [
    ("cfoa",          ["xa1", "xa2", "xa3", "xa4"]),
    ("follower_trim", ["xtrim"]),
    ("bias_gen",      ["xbias"]),
]

DEVICE = re.compile(r"^(X\S+)\s.*\ssg13_hv_(nmos|pmos)\s.*\bw=([0-9.]+)u\s+l=([0-9.]+)u", re.I)
FIGURE = re.compile(r"^(\S+) = (\S+)$")


# ============================================================================
# Devices
# ============================================================================
def devices(netlist):
    """(instance, type, w_um, l_um) of every sg13_hv MOSFET of a subcircuit."""
    found = []
    for line in netlist.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, kind, width, length = match.groups()
            found.append((name.lower(), kind.lower(), float(width), float(length)))
    if not found:
        raise ValueError("no sg13_hv MOSFET in the netlist")
    return found


def sigma(kind, width, length):
    """Sigma of delvto (V) and of factuo for one device."""
    vt, mobility = MISMATCH[kind]
    root = math.sqrt(width * length)
    return vt / root, mobility / root


# ============================================================================
# Deck
# ============================================================================
def deck(entries):
    """ngspice deck that prints one LP shift for each step of each device."""
    lines = [
        "offset_budget: LP shift per device mismatch step",
        ".include spice/copquad.spice",
        ".include benches/harness.spice",
        "XDUT vin vmid lp bp hp notch en_l hold_l ap_l trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 rdy_l vdd vddl 0 copquad",
        ".option num_threads=1 reltol=1e-4",
        "VIN  vin_src  0  {vdd/2}",
        "VEN  en_src   0  {vddl}",
        "VHLD hold_src 0  0",
        ".control",
        "op",
        "let base = v(lp) - v(vmid)",
        "set base = $&base",
        "print base",
    ]
    for index, (path, kind, _, _) in enumerate(entries):
        model = f"@n.xdut.xcore.{path}.nsg13_hv_{kind}"
        for parameter, step, rest in (("delvto", VT_STEP, 0), ("factuo", 1 + U_STEP, 1)):
            lines += [
                f"alter {model}[{parameter}] = {step}",
                "op",
                f"let s{index}_{parameter} = v(lp) - v(vmid) - $base",
                f"print s{index}_{parameter}",
                f"alter {model}[{parameter}] = {rest}",
            ]
    lines += ["op", "let check = v(lp) - v(vmid) - $base", "print check", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(text, count):
    """LP shifts from the run's log: (delvto, factuo) for each device, in V."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"garbled figure: {line.strip()}")
    if "check" not in figures:
        raise ValueError("the log ends before the final check")
    if abs(figures["check"]) > 1e-6:
        raise ValueError(f"LP did not return after the steps: {figures['check']:.3g} V")
    shifts = []
    for index in range(count):
        try:
            shifts.append((figures[f"s{index}_delvto"], figures[f"s{index}_factuo"]))
        except KeyError as error:
            raise ValueError(f"no figure {error.args[0]} in the log")
    return shifts


def budget(entries, shifts):
    """Rows (path, kind, w, l, sigma_lp_vt_mv, sigma_lp_u_mv, total_mv),
    largest first, and the root sum of squares in mV."""
    rows = []
    for (path, kind, width, length), (vt_shift, u_shift) in zip(entries, shifts):
        sigma_vt, sigma_u = sigma(kind, width, length)
        from_vt = abs(vt_shift / VT_STEP) * sigma_vt * 1e3
        from_u = abs(u_shift / U_STEP) * sigma_u * 1e3
        rows.append((path, kind, width, length, from_vt, from_u, math.hypot(from_vt, from_u)))
    rows.sort(key=lambda row: -row[-1])
    total = math.sqrt(sum(row[-1] ** 2 for row in rows))
    return rows, total


def schematic_config(text):
    """The biquad's configuration with the CFOA on its schematic netlist, whose
    device names the budget reports. Mismatch of a device split into units
    adds up to that of the whole device, so the budget holds for the drawn
    CFOA too."""
    block = re.compile(r'^\[\[cell\]\]\nname\s*=\s*"cfoa"\n(?:[^\n]+\n)*', re.M)
    stripped, count = block.subn("", text)
    if count > 1:
        raise ValueError("more than one [[cell]] entry for cfoa")
    return stripped


# ============================================================================
# Run
# ============================================================================
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/offset_budget")
    parser.add_argument("--top", type=int, default=15)
    args = parser.parse_args()

    entries = []
    for cell, instances in INSTANCES:
        netlist = Path(f"build/spice/{cell}.spice").read_text()
        for instance in instances:
            entries += [(f"{instance}.{name}", kind, w, l) for name, kind, w, l in devices(netlist)]

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "offset_budget.sp").write_text(deck(entries))
    (out / "config.toml").write_text(
        schematic_config(Path("signoff/copquad.toml").read_text())
        + f'\n[[bench]]\nname = "offset_budget"\ndeck = "{out}/offset_budget.sp"\n')
    command = ["signoff", "sim", str(out / "config.toml"), "offset_budget",
               "--corner", args.corner, "--samples", "0", "--out", str(out / "run")]
    result = subprocess.run(command, capture_output=True, text=True)
    logs = sorted((out / "run").glob("spec/offset_budget/*/run.log"))
    if result.returncode != 0 or len(logs) != 1:
        sys.exit(f"offset_budget: signoff sim failed\n{result.stdout}{result.stderr}")

    rows, total = budget(entries, read_log(logs[0].read_text(), len(entries)))
    print(f"LP offset sigma from {len(rows)} devices at {args.corner}: {total:.2f} mV")
    print(f"{'device':28} {'type':4} {'W um':>7} {'L um':>5} {'Vt mV':>7} {'u mV':>7} {'total mV':>8} {'share':>6}")
    for path, kind, width, length, from_vt, from_u, both in rows[:args.top]:
        print(f"{path:28} {kind:4} {width:7.2f} {length:5.2f} {from_vt:7.2f} {from_u:7.2f} "
              f"{both:8.2f} {both ** 2 / total ** 2:6.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
