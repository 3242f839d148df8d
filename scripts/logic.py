#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    Sequencer wake bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

WAKE_BENCH = "tb/copquad_seq_tb.sv"
RESET_BENCH = "tb/copquad_seq_reset_tb.sv"
RTL = "rtl/copquad_seq.sv"
MODEL = "model/copquad_model.sv"
TIME_LIMIT_S = 300

# an error line fails the run whatever the exit code of vvp
RUNTIME_ERROR = re.compile(r"^(ERROR|VVP error|internal error|Error)\b", re.MULTILINE)


class LogicError(Exception):
    pass


def run_tool(command, what):
    try:
        process = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise LogicError(f"{what}: {command[0]} not found")
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: {command[0]} ran past {TIME_LIMIT_S} s")
    if process.returncode != 0:
        detail = (process.stderr or process.stdout).strip().splitlines()[:5]
        raise LogicError(f"{what}: {command[0]} exited with {process.returncode}: "
                         + " / ".join(detail))
    return process.stdout + process.stderr


def simulate(name, sources, folder):
    """Compile SOURCES with Icarus, run them and return the log."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{name}: no file {source}")

    program = folder / f"{name}.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(program), *map(str, sources)], name)
    log = run_tool(["vvp", "-n", str(program)], name)
    (folder / f"{name}.log").write_text(log)

    error = RUNTIME_ERROR.search(log)
    if error:
        line = log[error.start():].splitlines()[0]
        raise LogicError(f"{name}: simulator error: {line}")
    return log


def figure(log, name, what):
    """The one value that the bench printed as logic.NAME."""
    values = re.findall(rf"^logic\.{name} = (\d+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"{what}: {len(values)} lines 'logic.{name} = N', expected exactly one")
    return int(values[0])


def measure(arguments):
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    if arguments.only in (None, "reset"):
        log = simulate("reset", [arguments.reset_bench, arguments.rtl], folder)
        figures["unknown_outputs"] = figure(log, "unknown_outputs", "reset")
        figures["unknown_state"] = figure(log, "unknown_state", "reset")
        sys.stderr.write(log)

    if arguments.only in (None, "wake"):
        log = simulate("wake", [arguments.wake_bench, arguments.rtl, arguments.model], folder)
        figures["failures"] = figure(log, "failures", "wake")
        sys.stderr.write(log)

    return figures


def main():
    parser = argparse.ArgumentParser(description="sequencer wake bench and reset test")
    parser.add_argument("--model", default=MODEL, help=f"model source (default {MODEL})")
    parser.add_argument("--rtl", default=RTL, help=f"sequencer source (default {RTL})")
    parser.add_argument("--wake-bench", default=WAKE_BENCH, help=argparse.SUPPRESS)
    parser.add_argument("--reset-bench", default=RESET_BENCH, help=argparse.SUPPRESS)
    parser.add_argument("--only", choices=["wake", "reset"], help="run one of the two")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/logic",
                        help="run folder (default $SIGNOFF_DIR, else build/logic)")
    arguments = parser.parse_args()

    try:
        figures = measure(arguments)
    except LogicError as error:
        sys.exit(f"logic: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
