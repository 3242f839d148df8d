# ----------------------------------------------------------------------------
# support.py    Runner and wrdata writer for the script tests
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                self.figures[name] = float(value)


def run(name, *arguments, environment=None):
    """Run scripts/NAME.py from the project's root, as signoff does."""
    process = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / f"{name}.py"), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
        env={**os.environ, **(environment or {})})
    return Result(process)


def write_wrdata(path, scale, *vectors):
    """Write vectors as wrdata does: the scale before each, complex as two columns."""
    with open(path, "w") as handle:
        for k in range(len(scale)):
            fields = []
            for vector in vectors:
                fields.append(scale[k])
                if np.iscomplexobj(vector):
                    fields += [vector[k].real, vector[k].imag]
                else:
                    fields.append(vector[k])
            handle.write("".join(f" {value:.8e}" for value in fields) + " \n")


def assert_fails(result, message):
    assert result.code != 0, result.stdout
    assert result.stdout == ""
    assert message in result.stderr, result.stderr
