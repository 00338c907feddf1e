"""Known answers for the supply-ripple figures."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "robustness"))
import ripple  # noqa: E402
from measure import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.2
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "robustness", "ripple.py")


def clock(time, delay=0.0):
    """8 MHz clock, high for the first half of each period after the delay."""
    phase = np.mod(time - delay, 125e-9)
    return np.where((time >= delay) & (phase < 62.5e-9), VDD, 0.0)


def rx_high_between(time, spans):
    rx = np.zeros_like(time)
    for start, stop in spans:
        rx = np.where((time >= start) & (time < stop), VDD, rx)
    return rx



def write_run(folder, rx, wake, amplitude=20e-3, alive=True):
    """A 25 MHz tone of the given amplitude on vdd, with a 50 mV kick at every rising clock edge,
    and 2 mV of the tone on rep - sig about 0.9 V."""
    time = np.arange(0, 10.6e-6, 1e-9)
    kicks = np.where(np.mod(time, 125e-9) < 2e-9, 50e-3, 0.0)
    tone = np.sin(2 * np.pi * 25e6 * time)
    write_table(folder / "ripple.txt", {
        "time": time,
        "v(wake)": wake(time),
        "v(alive)": np.full_like(time, VDD if alive else 0.0),
        "v(rx)": rx(time),
        "v(clk)": clock(time),
        "v(vdd)": VDD + amplitude * tone - kicks,
        "v(xfe.rep)": 0.95 + 2e-3 * tone,
        "v(xfe.sig)": np.full_like(time, 0.05),
    })


def run_script(folder, carrier="0", megahertz="25"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    for name, value in (("SIGNOFF_CARRIER", carrier), ("SIGNOFF_RIPPLE_MHZ", megahertz)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = value
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


# clock edges and 1 samples
def test_rising_edges_known_answer():
    time = np.arange(0, 1e-6, 1e-9)
    edges = ripple.rising_edges(time, clock(time, 10e-9), VDD / 2, 0.2e-6)
    # edges at 10 + 125 k ns; the step lies between samples, so the crossing is interpolated
    assert len(edges) == 6
    assert edges[0] == pytest.approx(259.5e-9, abs=1e-9)
    assert np.diff(edges) == pytest.approx(np.full(5, 125e-9), abs=1e-12)


def test_ones_count_known_answer():
    time = np.arange(0, 4e-6, 1e-9)
    # rx high over three rising edges (1.125, 1.25 and 1.375 us) and low elsewhere
    rx = rx_high_between(time, [(1.1e-6, 1.4e-6)])
    ones, samples = ripple.ones_count(time, clock(time), rx, VDD, 1e-6, 3e-6)
    assert ones == 3
    assert samples == 16


def test_ones_before_settling_are_not_counted():
    time = np.arange(0, 4e-6, 1e-9)
    rx = rx_high_between(time, [(0.2e-6, 0.9e-6)])
    assert ripple.ones_count(time, clock(time), rx, VDD, 1e-6, 3e-6)[0] == 0


def test_ones_count_reads_rx_at_the_rising_edge_only():
    time = np.arange(0, 4e-6, 1e-9)
    # high while the clock is high or low but away from its rising edges
    rx = rx_high_between(time, [(1.13e-6, 1.24e-6), (2.01e-6, 2.12e-6)])
    assert ripple.ones_count(time, clock(time), rx, VDD, 1e-6, 3e-6)[0] == 0


def test_ones_count_needs_a_clock():
    time = np.arange(0, 4e-6, 1e-9)
    with pytest.raises(MeasureError):
        ripple.ones_count(time, np.zeros_like(time), np.zeros_like(time), VDD, 1e-6, 3e-6)


def test_ones_count_needs_the_whole_window():
    time = np.arange(0, 2e-6, 1e-9)
    with pytest.raises(MeasureError):
        ripple.ones_count(time, clock(time), np.zeros_like(time), VDD, 1e-6, 3e-6)


# supply ripple at the pin
def test_ripple_amplitude_known_answer():
    time = np.arange(0, 1e-6, 0.1e-9)
    values = VDD + 30e-3 * np.sin(2 * np.pi * 500e6 * time)
    assert ripple.ripple_amplitude(time, values, 0.1e-6, 0.9e-6) == pytest.approx(30e-3, rel=1e-3)


def test_ripple_window_outside_run_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        ripple.ripple_amplitude(time, time, 0.5e-6, 1.5e-6)


def test_excursion_counts_the_rise_only():
    time = np.arange(0, 2e-6, 0.1e-9)
    values = 0.9 + 3e-3 * np.sin(2 * np.pi * 30e6 * time)
    assert ripple.excursion(time, values, 0.2e-6, 1.8e-6) == pytest.approx(3e-3, rel=0.01)
    dip = np.where((time > 1e-6) & (time < 1.001e-6), -50e-3, 0.0)
    assert ripple.excursion(time, values + dip, 0.2e-6, 1.8e-6) == pytest.approx(3e-3, rel=0.02)
    assert ripple.excursion(time, 1.8 - values, 0.2e-6, 1.8e-6) == pytest.approx(3e-3, rel=0.01)
    with pytest.raises(MeasureError):
        ripple.excursion(time, values, 1.5e-6, 2.5e-6)


def test_tone_amplitude_takes_its_own_frequency_only():
    time = np.arange(0, 2e-6, 0.05e-9)
    tone = 30e-3 * np.sin(2 * np.pi * 100e6 * time + 0.7)
    other = 60e-3 * np.sin(2 * np.pi * 30e6 * time)
    values = VDD + tone + other
    assert ripple.tone_amplitude(time, values, 100e6, 0.2e-6, 1.9e-6) == pytest.approx(30e-3, rel=0.02)
    assert ripple.tone_amplitude(time, values, 30e6, 0.2e-6, 1.9e-6) == pytest.approx(60e-3, rel=0.02)


def test_tone_amplitude_needs_a_whole_period():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError):
        ripple.tone_amplitude(time, time, 30e6, 0.5e-6, 0.52e-6)
    with pytest.raises(MeasureError):
        ripple.tone_amplitude(time, time, 30e6, 0.5e-6, 1.5e-6)


# bench parameters
def test_ripple_frequency():
    assert ripple.ripple_frequency({"SIGNOFF_RIPPLE_MHZ": "500.0"}) == pytest.approx(500e6)
    for text in ("0", "-30", "fast"):
        with pytest.raises(MeasureError):
            ripple.ripple_frequency({"SIGNOFF_RIPPLE_MHZ": text})
    with pytest.raises(MeasureError):
        ripple.ripple_frequency({})


def test_carrier_flag():
    assert ripple.carrier_flag({"SIGNOFF_CARRIER": "0.0"}) == 0
    assert ripple.carrier_flag({"SIGNOFF_CARRIER": "1"}) == 1
    for text in ("2", "one", ""):
        with pytest.raises(MeasureError):
            ripple.carrier_flag({"SIGNOFF_CARRIER": text})
    with pytest.raises(MeasureError):
        ripple.carrier_flag({})


# the command
def test_command_quiet_run(tmp_path):
    write_run(tmp_path, lambda t: rx_high_between(t, [(2.1e-6, 2.3e-6)]), lambda t: np.zeros_like(t))
    figures = printed(run_script(tmp_path, "0"))
    assert figures["ones"] == 2
    assert figures["samples"] == 76
    assert figures["wake"] == 0
    # The kicks add little at 25 MHz but set the swing. One lands on a trough of the tone
    # (t = 750 ns), so the supply spans +20 to -70 mV.
    assert figures["pin_ripple_mv"] == pytest.approx(20.0, abs=0.3)
    assert figures["pin_swing_mv"] == pytest.approx(45.0, abs=0.5)
    assert figures["detector_rise_mv"] == pytest.approx(2.0, abs=0.02)


def test_command_quiet_run_reports_a_false_wake(tmp_path):
    write_run(tmp_path, lambda t: np.zeros_like(t), lambda t: np.where(t > 6e-6, VDD, 0.0))
    assert printed(run_script(tmp_path, "0"))["wake"] == 1


def test_command_frame_run(tmp_path):
    write_run(tmp_path, lambda t: np.zeros_like(t), lambda t: np.where(t > 9.8e-6, VDD, 0.0))
    figures = printed(run_script(tmp_path, "1"))
    assert figures["wake"] == 1
    assert "ones" not in figures
    assert "detector_rise_mv" not in figures


def test_command_frame_run_with_early_wake(tmp_path):
    write_run(tmp_path, lambda t: np.zeros_like(t), lambda t: np.where(t > 9.0e-6, VDD, 0.0))
    assert printed(run_script(tmp_path, "1"))["wake"] == 0


def test_command_fails_when_logic_is_dead(tmp_path):
    write_run(tmp_path, lambda t: np.zeros_like(t), lambda t: np.zeros_like(t), alive=False)
    result = run_script(tmp_path, "0")
    assert result.returncode != 0
    assert "not running" in result.stderr


def test_command_fails_without_carrier_or_data(tmp_path):
    assert run_script(tmp_path, "0").returncode != 0
    write_run(tmp_path, lambda t: np.zeros_like(t), lambda t: np.zeros_like(t))
    result = run_script(tmp_path, None)
    assert result.returncode != 0
    assert "SIGNOFF_CARRIER" in result.stderr
    result = run_script(tmp_path, "0", None)
    assert result.returncode != 0
    assert "SIGNOFF_RIPPLE_MHZ" in result.stderr


def test_command_fails_on_a_garbled_table(tmp_path):
    names = "time v(wake) v(alive) v(rx) v(clk) v(vdd) v(xfe.rep) v(xfe.sig)"
    (tmp_path / "ripple.txt").write_text(names + "\n0 0 0 0 0 0 0 0\n1e-9 0 0 x 0 0 0 0\n")
    result = run_script(tmp_path, "0")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    (tmp_path / "ripple.txt").write_text(names.replace(" v(xfe.sig)", "") + "\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    result = run_script(tmp_path, "0")
    assert result.returncode != 0
    assert "no column v(xfe.sig)" in result.stderr
