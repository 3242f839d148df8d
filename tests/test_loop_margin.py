# ----------------------------------------------------------------------------
# test_loop_margin.py    Phase and gain margins on known loop gains
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
SCRIPT = os.path.join(HERE, "..", "scripts", "loop_margin.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import loop_margin  # noqa: E402


def write(folder, frequency, *gains, name="loop.dat"):
    with open(os.path.join(folder, name), "w") as handle:
        for k, f in enumerate(frequency):
            handle.write("".join(f" {f:.9e}  {g[k].real:.9e}  {g[k].imag:.9e}" for g in gains) + "\n")


def run(folder, *arguments):
    return subprocess.run([sys.executable, SCRIPT, str(folder), *arguments],
                          capture_output=True, text=True)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in output.splitlines() if " = " in line}


FREQUENCY = np.logspace(3, 9, 601)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin(tmp_path):
    # 1000 / (1 + s/1k)(1 + s/1M): crossing near 0.79 MHz, margin 51.8 degrees
    loop = two_pole(1000.0, 1e3, 1e6)
    write(tmp_path, FREQUENCY, loop)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    magnitude = np.abs(loop)
    k = np.argmin(np.abs(magnitude - 1))
    expected = 180 + np.degrees(np.angle(loop[k]))
    assert found["phase_margin_deg"] == pytest.approx(expected, abs=0.5)
    assert found["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)
    assert found["loop_crossing_mhz"] == pytest.approx(0.786, rel=0.02)
    # two poles never reach 180 degrees: no gain margin, and a line says so
    assert "gain_margin_db" not in found
    assert "so no gain margin" in result.stdout


def three_pole(gain, pole):
    return gain / (1 + 1j * FREQUENCY / pole) ** 3


def test_three_pole_gain_margin(tmp_path):
    # 4 / (1 + s/1M)^3: 180 degrees at sqrt(3) MHz, where |T| = 4/8, so 6.02 dB
    write(tmp_path, FREQUENCY, three_pole(4.0, 1e6))
    found = figures(run(tmp_path).stdout)
    assert found["gain_margin_db"] == pytest.approx(20 * np.log10(2), abs=0.05)
    # unity near 1.23 MHz, 3 atan(1.233) = 152.9 degrees of lag
    assert found["phase_margin_deg"] == pytest.approx(27.1, abs=0.3)


@pytest.mark.parametrize("order", [(2.0, 4.0), (4.0, 2.0)])
def test_named_loops_give_the_least_in_either_order(tmp_path, order):
    write(tmp_path, FREQUENCY, three_pole(order[0], 1e6), three_pole(order[1], 1e6), name="trim.dat")
    result = run(tmp_path, "--data", "trim.dat", "--loops", "vbp,vbn")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["vbp_gain_margin_db"] == pytest.approx(20 * np.log10(8 / order[0]), abs=0.05)
    assert found["vbn_gain_margin_db"] == pytest.approx(20 * np.log10(8 / order[1]), abs=0.05)
    assert found["gain_margin_db"] == pytest.approx(20 * np.log10(2), abs=0.05)
    assert found["phase_margin_deg"] == pytest.approx(27.1, abs=0.3)


def test_named_loops_need_every_vector(tmp_path):
    write(tmp_path, FREQUENCY, three_pole(4.0, 1e6), name="trim.dat")
    assert run(tmp_path, "--data", "trim.dat", "--loops", "vbp,vbn").returncode != 0


def test_least_of_two_crossings_in_either_order():
    f = np.array([1e3, 2e3, 3e3, 4e3, 5e3])
    low_first = np.array([2, 0.5, 2, 0.5, 0.4]) * np.exp(1j * np.radians([-90, -90, -150, -150, -150]))
    found = sorted(loop_margin.margins(f, low_first))
    assert [round(m) for m, _ in found] == [30, 90]
    high_first = np.array([2, 0.5, 2, 0.5, 0.4]) * np.exp(1j * np.radians([-150, -150, -90, -90, -90]))
    assert round(min(loop_margin.margins(f, high_first))[0]) == 30


def test_inverted_loop_fails_the_margin(tmp_path):
    # a sign slip adds 180 degrees: the margin must come out negative, not pass
    write(tmp_path, FREQUENCY, -two_pole(1000.0, 1e3, 1e6))
    found = figures(run(tmp_path).stdout)
    assert found["phase_margin_deg"] == pytest.approx(51.8 - 180, abs=0.5)


def test_no_crossing_fails(tmp_path):
    write(tmp_path, FREQUENCY, two_pole(0.5, 1e3, 1e6))
    assert run(tmp_path).returncode != 0


def test_missing_and_garbled_files_fail(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "loop.dat").write_text("1e3 0.5\nnot numbers here\n")
    assert run(tmp_path).returncode != 0
