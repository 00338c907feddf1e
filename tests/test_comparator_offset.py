"""Known answers for the comparator trip-point study."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_offset as study  # noqa: E402
import measure  # noqa: E402

VDD = 1.2
PERIOD = study.PERIOD
START = study.RAMP_START


def waveforms(trip_at, slope, delay=3e-9, rising=True, stop=4e-6):
    """Ramp from -10 mV (or +10 mV falling), clock and an rx that follows the ramp's sign."""
    time = np.arange(0, stop, 0.5e-9)
    sign = 1 if rising else -1
    ramp = -sign * 10e-3 + sign * slope * np.maximum(time - START, 0)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < 62.5e-9, VDD, 0.0)
    edges = np.arange(62.5e-9, stop, PERIOD)
    decided = [e for e in edges if sign * (np.interp(e, time, ramp) - trip_at) > 0]
    rx = np.zeros_like(time) if rising else np.full_like(time, VDD)
    if decided:
        rx = np.where(time >= decided[0] + delay, VDD - rx, rx)
    return time, ramp, clock, rx


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack([columns[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


NETLIST = """* comparator under test
.subckt comparator inp inn clk rx vdd vss
xinp di1 inp tail vss sg13_lv_nmos w=6u l=1u ; pair
xinn di2 inn tail vss sg13_lv_nmos w=6u l=1u
xlatn1 on op di1 vss sg13_lv_nmos w=2u l=0.5u
xlatn2 op on di2 vss sg13_lv_nmos w=2u l=0.5u
xwop op vss cparasitic c=2f
.ends comparator
"""


# trip point
def test_rising_trip_known_answer():
    time, ramp, clock, rx = waveforms(3e-3, 8e3)
    value, delay = study.trip(time, ramp, clock, rx, VDD, START)
    assert value == pytest.approx(3e-3, abs=0.5e-3)
    assert delay == pytest.approx(3e-9, abs=0.5e-9)


def test_trip_sign_follows_the_ramp():
    time, ramp, clock, rx = waveforms(-4e-3, 8e3)
    value, _ = study.trip(time, ramp, clock, rx, VDD, START)
    assert value == pytest.approx(-4e-3, abs=0.5e-3)


def test_falling_trip_known_answer():
    time, ramp, clock, rx = waveforms(2e-3, 8e3, rising=False)
    value, _ = study.trip(time, ramp, clock, rx, VDD, START, rising=False)
    assert value == pytest.approx(2e-3, abs=0.5e-3)


def test_rx_high_at_ramp_start_fails():
    time, ramp, clock, rx = waveforms(-20e-3, 8e3)
    with pytest.raises(measure.MeasureError):
        study.trip(time, ramp, clock, rx, VDD, START)


def test_no_decision_fails():
    time, ramp, clock, rx = waveforms(50e-3, 8e3)
    with pytest.raises(measure.MeasureError):
        study.trip(time, ramp, clock, rx, VDD, START)


def test_falling_edges():
    time = np.linspace(0, 1e-6, 10001)
    clock = np.where(np.mod(time, PERIOD) < 62.5e-9, VDD, 0.0)
    edges = study.falling_edges(time, clock, VDD / 2)
    assert len(edges) == 8
    assert edges[0] == pytest.approx(62.5e-9, abs=0.2e-9)
    assert np.diff(edges) == pytest.approx(np.full(7, PERIOD), abs=0.2e-9)


# run tables
def test_read_trip_from_table(tmp_path):
    time, ramp, clock, rx = waveforms(1e-3, 8e3)
    current = np.full_like(time, -5e-6)
    path = tmp_path / "trip.txt"
    inputs = np.full_like(time, 1.0)
    write_table(path, {"time": time, "v(ramp)": ramp, "v(clk)": clock, "v(rx)": rx, "v(inp)": inputs,
                       "v(inn)": inputs, "i(vdd)": current})
    value, _, supply = study.read_trip(str(path), VDD, True)
    assert value == pytest.approx(1e-3, abs=0.5e-3)
    assert supply == pytest.approx(5e-6, rel=1e-3)


def test_failed_operating_point_fails(tmp_path):
    time, ramp, clock, rx = waveforms(1e-3, 8e3)
    path = tmp_path / "trip.txt"
    write_table(path, {"time": time, "v(ramp)": ramp, "v(clk)": clock, "v(rx)": rx,
                       "v(inp)": np.full_like(time, -3e14), "v(inn)": np.full_like(time, 1.0),
                       "i(vdd)": np.full_like(time, -5e-6)})
    with pytest.raises(study.OperatingPointError):
        study.read_trip(str(path), VDD, True)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        study.read_trip(str(tmp_path / "none.txt"), VDD, True)
    path = tmp_path / "trip.txt"
    path.write_text("time v(ramp) v(clk) v(rx) i(vdd)\n0 0 0 0 0\n1e-9 0 zero 0 0\n")
    with pytest.raises(measure.MeasureError):
        study.read_trip(str(path), VDD, True)
    path.write_text("time v(ramp) v(rx)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(measure.MeasureError):
        study.read_trip(str(path), VDD, True)


# statistics
def test_statistics_known_answer():
    mean, sigma = study.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2910, abs=1e-4)


def test_statistics_needs_two_finite_values():
    with pytest.raises(measure.MeasureError):
        study.statistics([1.0])
    with pytest.raises(measure.MeasureError):
        study.statistics([1.0, float("nan")])


def test_worst_in_both_orders():
    assert study.worst([1.0, -3.0]) == -3.0
    assert study.worst([-3.0, 1.0]) == -3.0
    assert study.worst([2.0, -0.5]) == 2.0
    assert study.worst([-0.5, 2.0]) == 2.0


# mismatch groups
def test_matched_copy_marks_only_other_devices():
    copy = study.matched_copy(NETLIST, {"xinp", "xinn"})
    lines = {line.split()[0]: line for line in copy.splitlines() if line.startswith("x")}
    assert "mm_ok=0" not in lines["xinp"]
    assert "mm_ok=0" not in lines["xinn"]
    assert "mm_ok=0" in lines["xlatn1"].split(";")[0]
    assert "mm_ok=0" not in lines["xwop"]


def test_groups_cover_the_netlist():
    members = study.group_members(NETLIST)
    assert members["input pair"] == ["xinp", "xinn"]
    assert members["latch nmos"] == ["xlatn1", "xlatn2"]
    assert members["all"] == ["xinp", "xinn", "xlatn1", "xlatn2"]


def test_device_in_no_group_fails():
    with pytest.raises(measure.MeasureError):
        study.group_members(NETLIST.replace("xlatn2", "xstray"))
    with pytest.raises(measure.MeasureError):
        study.group_members("* empty\n.subckt other a b\n.ends other\n")


# extracted netlists
EXTRACTED = """* comparator, extracted by Magic
.subckt comparator inp inn clk rx vdd vss
X0 di1 inp tail vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=3u l=1u pre_layout=0
X1 tail inp di1 vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=3u l=1u pre_layout=0
X2 tail inn di2 vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=6u l=1u pre_layout=0
X3 di1 op on vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.5u pre_layout=0
X4 di2 on op vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.5u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=2.72p pd=16.68u as=0 ps=0 w=3u l=1u pre_layout=0
Cw0 di1 vss 1.2e-15
.ends comparator
"""

SCHEMATIC = NETLIST.replace("xinp di1 inp tail vss sg13_lv_nmos w=6u l=1u",
                            "xinp di1 inp tail vss sg13_lv_nmos w=6u l=1u ng=2")


def test_spice_values():
    assert study.value("0.5u") == pytest.approx(0.5e-6)
    assert study.value("2.72p") == pytest.approx(2.72e-12)
    assert study.value("16") == pytest.approx(16.0)
    with pytest.raises(measure.MeasureError):
        study.value("8x")


def test_extracted_fingers_take_their_schematic_names():
    names = study.extracted_names(EXTRACTED, SCHEMATIC)
    assert names == {"x0": "xinp", "x1": "xinp", "x2": "xinn", "x3": "xlatn1", "x4": "xlatn2", "x5": None}


def test_extracted_groups():
    members = study.group_members(EXTRACTED, SCHEMATIC)
    assert members["input pair"] == ["x0", "x1", "x2"]
    assert members["latch nmos"] == ["x3", "x4"]
    assert members["all"] == ["x0", "x1", "x2", "x3", "x4", "x5"]


def test_extracted_device_not_in_schematic_fails():
    # a finger of the wrong width, and a device on a net the schematic does not give it
    with pytest.raises(measure.MeasureError):
        study.group_members(EXTRACTED.replace("w=6u l=1u pre", "w=5u l=1u pre"), SCHEMATIC)
    with pytest.raises(measure.MeasureError):
        study.group_members(EXTRACTED.replace("X3 di1 op on", "X3 di1 op tail"), SCHEMATIC)
    with pytest.raises(measure.MeasureError):
        study.group_members(EXTRACTED.replace(" l=0.5u pre", " pre"), SCHEMATIC)


def test_extracted_copy_keeps_mismatch_on_the_group():
    members = study.group_members(EXTRACTED, SCHEMATIC)
    copy = study.matched_copy(EXTRACTED, set(members["input pair"]))
    lines = {line.split()[0]: line for line in copy.splitlines() if line.startswith(("X", "C"))}
    assert "mm_ok=0" not in lines["X0"] and "mm_ok=0" not in lines["X2"]
    assert lines["X3"].endswith("mm_ok=0") and lines["X5"].endswith("mm_ok=0")
    assert "mm_ok=0" not in lines["Cw0"]
