"""Known answers for the fixed-carrier detector figure."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import carrier  # noqa: E402
import measure  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "carrier.py")


def write_burst(path, step, names=("time", "v(rep)", "v(sig)")):
    time = np.arange(0, 2.05e-6, 0.1e-9)
    burst = (time >= 1e-6) * (step + 5e-3 * np.sin(2 * np.pi * 868e6 * time))
    columns = [time, 0.95 + burst, np.full_like(time, 0.93)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# burst step
def test_step_known_answer(tmp_path):
    path = tmp_path / "detector_alone.txt"
    write_burst(path, 20e-3)
    assert carrier.carrier_step_mv(str(path)) == pytest.approx(20.0, abs=0.1)


def test_step_sign_follows_rep_minus_sig(tmp_path):
    path = tmp_path / "detector_alone.txt"
    write_burst(path, 20e-3, names=("time", "v(sig)", "v(rep)"))
    assert carrier.carrier_step_mv(str(path)) == pytest.approx(-20.0, abs=0.1)


# bad input
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        carrier.carrier_step_mv(str(tmp_path / "none.txt"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "detector_alone.txt"
    write_burst(path, 20e-3)
    lines = path.read_text().splitlines()
    lines[500] = "1.0e-7 oops 0.93"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        carrier.carrier_step_mv(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "detector_alone.txt"
    write_burst(path, 20e-3, names=("time", "v(rep)", "v(other)"))
    with pytest.raises(measure.MeasureError):
        carrier.carrier_step_mv(str(path))


# command
def test_command_prints_the_step(tmp_path):
    write_burst(tmp_path / "detector_alone.txt", 20e-3)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"vdiff_mv"}
    assert float(figures["vdiff_mv"]) == pytest.approx(20.0, abs=0.1)


def test_command_fails_without_the_run(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
