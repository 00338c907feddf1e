"""Known answers for the front-end model, its fits and its benches."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import agreement  # noqa: E402
import characterise  # noqa: E402
import law  # noqa: E402
import spread  # noqa: E402
from law import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402
from tables import write_table  # noqa: E402

# a table close to the one fitted at tt
TABLE = {
    "chain_gain": 22.87,
    "chain_saturation_v": 0.3058,
    "chain_knee": 1.038,
    "detector_slope_v": 0.08554,
    "attack_tau_s": 39.5e-9,
    "release_tau_s": 28.0e-9,
    "output_tau_s": 7.8e-9,
    "baseband_gain": 13.7,
    "baseband_limit_v": 0.4009,
    "baseband_tau_s": 34.8e-9,
    "threshold_v": 6.1e-3,
}
LEVELS = np.arange(-65.0, -14.0, 5.0)



# Source and law
def test_source_emf():
    # -40 dBm is 0.1 uW, so 4 P R is 4e-5 V^2
    assert float(law.source_emf_v(-40)) == pytest.approx(6.3246e-3, rel=1e-4)
    assert float(law.source_emf_v(-20)) == pytest.approx(10 * 6.3246e-3, rel=1e-4)


def test_detector_law_limits():
    # square law for a small carrier, peak less the follower's drop for a large one
    assert float(law.detector_law_v(1e-3, 0.035)) == pytest.approx(1e-6 / (4 * 0.035), rel=1e-3)
    large = float(law.detector_law_v(1.0, 0.035))
    assert large == pytest.approx(1.0 - 0.0175 * math.log(2 * math.pi / 0.035), rel=1e-3)


def test_chain_compresses():
    small = float(law.chain_amplitude_v(1e-5, 20, 0.3, 1.0))
    assert small == pytest.approx(2e-4, rel=1e-6)
    assert float(law.chain_amplitude_v(1.0, 20, 0.3, 1.0)) < 0.3


# dB error and the worst of them
def test_error_sign_and_size():
    assert law.error_db([2.0], [1.0])[0] == pytest.approx(6.0206, abs=1e-4)
    assert law.error_db([1.0], [2.0])[0] == pytest.approx(-6.0206, abs=1e-4)


def test_worst_error_either_order():
    measured = np.array([10e-3, 20e-3])
    worst, index = law.worst_error_db(measured * [1.06, 0.90], measured)
    assert index == 1 and worst == pytest.approx(-20 * math.log10(0.90), abs=1e-6)
    worst, index = law.worst_error_db(measured * [0.90, 1.06], measured)
    assert index == 0 and worst == pytest.approx(-20 * math.log10(0.90), abs=1e-6)


@pytest.mark.parametrize("model, measured", [
    ([1.0, 0.0], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, -1.0]),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0], [1.0, 1.0]),
])
def test_error_rejects_bad_levels(model, measured):
    with pytest.raises(FitError):
        law.error_db(model, measured)


# Static fit
def test_fit_recovers_transfer_between_levels():
    measured = law.transfer_v(LEVELS, TABLE)
    values, errors = law.fit_law(LEVELS, measured)
    assert float(np.max(np.abs(errors))) < 0.01
    between = np.arange(-62.5, -15.0, 5.0)
    truth = law.transfer_v(between, TABLE)
    fitted = law.transfer_v(between, values)
    assert float(np.max(np.abs(law.error_db(fitted, truth)))) < 0.05


def test_fit_on_the_staircase_recovers_chain_levels():
    staircase = np.array(characterise.parse_levels(characterise.LEVELS))
    values, errors = law.fit_law(staircase, law.transfer_v(staircase, TABLE))
    assert float(np.max(np.abs(errors))) < 0.01
    chained = np.array(sorted(agreement.BELOW + agreement.COMPARED))
    fitted = law.transfer_v(chained, values)
    assert float(np.max(np.abs(law.error_db(fitted, law.transfer_v(chained, TABLE))))) < 0.05


def test_fit_follows_a_doubled_detector():
    measured = 2 * law.transfer_v(LEVELS, TABLE)
    values, _ = law.fit_law(LEVELS, measured)
    fitted = law.transfer_v(-47.5, values)
    assert fitted / law.transfer_v(-47.5, TABLE) == pytest.approx(2.0, rel=0.01)


def test_fit_rejects_bad_input():
    measured = law.transfer_v(LEVELS, TABLE)
    with pytest.raises(FitError):
        law.fit_law(LEVELS[:4], measured[:4])
    with pytest.raises(FitError):
        law.fit_law(LEVELS, np.where(LEVELS == -40, -1e-3, measured))
    with pytest.raises(FitError):
        law.fit_law(LEVELS[::-1], measured)
    with pytest.raises(FitError):
        law.fit_law(LEVELS, measured[:-1])


# Parameter table
def test_table_round_trip(tmp_path):
    path = tmp_path / "model.par"
    law.write_table(path, TABLE, ["a comment"])
    assert law.read_table(path) == pytest.approx(TABLE, rel=1e-8)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("chain_knee 1.038", "chain_knee 1.o38"),
    lambda text: text.replace("threshold_v", "threshold"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("output_tau_s")),
    lambda text: text.replace("chain_gain 22.87", "chain_gain 22.87 3"),
])
def test_table_garbled_fails(tmp_path, change):
    path = tmp_path / "model.par"
    law.write_table(path, TABLE)
    path.write_text(change(path.read_text()))
    with pytest.raises(FitError):
        law.read_table(path)


def test_table_missing_fails(tmp_path):
    with pytest.raises(FitError):
        law.read_table(tmp_path / "none.par")


# Levels
def test_parse_levels():
    assert characterise.parse_levels("-65:-15") == list(LEVELS)
    assert characterise.parse_levels("-65:-40") == [-65, -60, -55, -50, -45, -40]
    assert characterise.parse_levels("-65,-55,-47.5,-40") == [-65, -55, -47.5, -40]
    for text in ("-65", "-15:-65", "-65:-14", "a:b", "-65:-15:0", "-65,", "-55,-65", "-65,-65", "-65,x"):
        with pytest.raises(ValueError):
            characterise.parse_levels(text)


def test_staircase_covers_the_fitted_range():
    levels = characterise.parse_levels(characterise.LEVELS)
    assert levels[0] == -65 and levels[-1] == -15
    assert len(levels) >= 5


def test_chain_levels_mostly_off_the_staircase():
    staircase = characterise.parse_levels(agreement.CHARACTERISED)
    assert agreement.COMPARED[0] == -45 and agreement.COMPARED[-1] == -20
    off = [level for level in agreement.COMPARED if level not in staircase]
    assert 2 * len(off) >= len(agreement.COMPARED)
    assert min(agreement.BELOW) == -55 and max(agreement.BELOW) < -45


def test_names():
    assert agreement.level_name(-45) == "m45"
    assert agreement.level_name(-47.5) == "m47p5"
    assert spread.point_name(-40, 1.08) == "m40c_1v08"
    assert spread.point_name(27, 1.2) == "27c_1v20"
    assert spread.point_name(105, 1.32) == "105c_1v32"


# Staircase measurement
def staircase_table(levels, steady, step=characterise.STEP, ripple=5e-3):
    """rep - sig that settles at each step with a 20 ns attack, with carrier ripple on top."""
    stop = characterise.REST + len(levels) * step + characterise.RELEASE
    time = np.arange(0, stop, 10e-12)
    target = np.zeros_like(time)
    for (start, end), value in zip(characterise.step_times(levels, step), steady):
        target[(time >= start) & (time < end)] = value
    difference = np.empty_like(time)
    level = 0.0
    factor = math.exp(-10e-12 / 20e-9)
    for index, value in enumerate(target):
        level = value + (level - value) * factor
        difference[index] = level
    carrier = ripple * np.sin(2 * np.pi * characterise.CARRIER * time) * (target > 0)
    rep = 0.9 + np.zeros_like(time)
    return {
        "time": time,
        "v(rep)": rep,
        "v(sig)": rep - difference - carrier,
        "v(xchain.xdet.hold_rep)": rep,
        "v(xchain.xdet.hold_sig)": rep - difference - 2 * carrier,
        "v(bb_p)": 0.6 + 0.2 * np.tanh(10 * (difference - 5e-3) / 0.4),
        "v(bb_n)": 0.6 - 0.2 * np.tanh(10 * (difference - 5e-3) / 0.4),
    }


def test_staircase_levels_known_answer():
    levels = [-65, -60, -55, -50, -45]
    steady = np.array([0.2e-3, 0.6e-3, 1.9e-3, 5.9e-3, 17.4e-3])
    table = staircase_table(levels, steady)
    rest, found = characterise.staircase_levels(table, levels)
    assert rest["output"] == pytest.approx(0.0, abs=1e-6)
    assert found["output"] == pytest.approx(steady, rel=2e-3, abs=1e-6)
    assert found["hold"] == pytest.approx(steady, rel=2e-3, abs=1e-6)


def test_staircase_short_run_fails():
    levels = [-65, -60, -55, -50, -45]
    table = staircase_table(levels, np.array([0.2e-3, 0.6e-3, 1.9e-3, 5.9e-3, 17.4e-3]))
    keep = table["time"] < characterise.REST + 3 * characterise.STEP
    with pytest.raises(MeasureError):
        characterise.staircase_levels({name: values[keep] for name, values in table.items()}, levels)


def test_baseband_fit_known_answer():
    output = np.array([0.2e-3, 0.6e-3, 1.9e-3, 5.9e-3, 17.4e-3, 45e-3])
    values = law_baseband(output, 14.0, 0.4, 6e-3)
    found = characterise.fit_baseband(output, values, law_baseband(np.array([0.0]), 14.0, 0.4, 6e-3)[0])
    assert found["baseband_gain"] == pytest.approx(14.0, rel=0.02)
    assert found["baseband_limit_v"] == pytest.approx(0.4, rel=0.02)
    assert found["baseband_centre_v"] == pytest.approx(6e-3, rel=0.02)


def law_baseband(output, gain, limit, centre):
    return np.array([law.baseband_static_v(value, gain, limit, centre) for value in output])


@pytest.mark.parametrize("levels", [[-65, -60, -55, -50, -45], characterise.parse_levels(characterise.LEVELS)])
def test_dynamics_recover_time_constants(levels):
    steady = law.transfer_v(np.array(levels, dtype=float), TABLE)
    stop = characterise.REST + len(levels) * characterise.STEP + characterise.RELEASE
    time = np.arange(0, stop, 0.5e-9)
    target = np.zeros_like(time)
    for (start, end), value in zip(characterise.step_times(levels), steady):
        target[(time >= start) & (time < end)] = value
    hold = law.detector_response(time, target, 0.0, TABLE["detector_slope_v"], 40e-9, 80e-9)
    output = law.lowpass_response(time, hold, 8e-9)
    static = law_baseband(output, TABLE["baseband_gain"], TABLE["baseband_limit_v"], 6e-3)
    baseband = law.lowpass_response(time, static, 35e-9)
    rep = 0.9 + np.zeros_like(time)
    table = {"time": time, "v(rep)": rep, "v(sig)": rep - output, "v(xchain.xdet.hold_rep)": rep,
             "v(xchain.xdet.hold_sig)": rep - hold, "v(bb_p)": rep + baseband / 2, "v(bb_n)": rep - baseband / 2}
    parameters = dict(TABLE, baseband_centre_v=6e-3)
    found = characterise.fit_dynamics(table, levels, {"hold": steady}, parameters)
    assert found["attack_tau_s"] == pytest.approx(40e-9, rel=0.1)
    assert found["release_tau_s"] == pytest.approx(80e-9, rel=0.1)
    assert found["output_tau_s"] == pytest.approx(8e-9, rel=0.15)
    assert found["baseband_tau_s"] == pytest.approx(35e-9, rel=0.15)


# Threshold run
def threshold_table(trip_v, vdd=1.2, slope=2.3e3):
    """rep - sig ramps from the ramp start; rx rises after the first falling clock edge past the trip."""
    time = np.arange(0, 6e-6, 1e-9)
    difference = slope * np.maximum(time - characterise.RAMP_START, 0)
    crossing = characterise.RAMP_START + trip_v / slope
    edges = np.arange(63.5e-9, 6e-6, 125e-9)
    decision = edges[edges > crossing][0] + 2e-9
    rx = np.where(time >= decision, vdd, 0.0)
    rep = 0.95 + np.zeros_like(time)
    return {"time": time, "v(rep)": rep, "v(sig)": rep - difference, "v(rx)": rx}


def test_threshold_midway_between_decisions():
    for trip in (3e-3, 6e-3, 9e-3):
        # the decision lags by up to one clock, which is 0.29 mV of ramp
        assert characterise.threshold_v(threshold_table(trip), 1.2) == pytest.approx(trip, abs=0.16e-3)


def test_threshold_without_decision_fails():
    table = threshold_table(6e-3)
    table["v(rx)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        characterise.threshold_v(table, 1.2)


# Whole-chain run
def test_chain_levels_known_answer(tmp_path):
    levels = [-45, -40, -35]
    steady = np.array([17e-3, 45e-3, 90e-3])
    stop = characterise.REST + len(levels) * agreement.CHAIN_STEP + agreement.CHAIN_RELEASE
    time = np.arange(0, stop + 1e-9, 20e-12)
    difference = np.zeros_like(time)
    for (start, end), value in zip(characterise.step_times(levels, agreement.CHAIN_STEP), steady):
        inside = (time >= start) & (time < end)
        difference[inside] = value + 4e-3 * np.sin(2 * np.pi * characterise.CARRIER * time[inside])
    path = tmp_path / "chain.txt"
    write_table(path, {"time": time, "v(xfe.rep)": 1.0 + difference, "v(xfe.sig)": np.ones_like(time)})
    found, _, _ = agreement.chain_levels(path, levels)
    assert found == pytest.approx(steady, rel=1e-3)
    write_table(path, {"time": time[:1000], "v(xfe.rep)": 1.0 + difference[:1000],
                       "v(xfe.sig)": np.ones(1000)})
    with pytest.raises(MeasureError):
        agreement.chain_levels(path, levels)


def test_chain_release_known_answer():
    # 0.3 V falling at 1.5 V/us from 2 us crosses 6 mV at 2.196 us
    time = np.arange(0, 3e-6, 1e-9)
    difference = np.where(time < 2e-6, 0.3, np.clip(0.3 - 1.5e6 * (time - 2e-6), 0.0, None))
    assert agreement.chain_release(time, difference, 2e-6, 6e-3) == pytest.approx(0.196e-6, abs=2e-9)
    higher = np.where(time < 2e-6, 0.6, np.clip(0.6 - 1.5e6 * (time - 2e-6), 0.0, None))
    assert agreement.chain_release(time, higher, 2e-6, 6e-3) == pytest.approx(0.396e-6, abs=2e-9)
    with pytest.raises(MeasureError):
        agreement.chain_release(time, np.full_like(time, 0.3), 2e-6, 6e-3)


def test_parse_release():
    text = "level_dbm -20.000 output_mv 300\nrelease_dbm -20.000 release_ns 212.0\n"
    assert agreement.parse_release(text, -20.0) == pytest.approx(212e-9)
    with pytest.raises(MeasureError):
        agreement.parse_release(text, -25.0)
    with pytest.raises(MeasureError):
        agreement.parse_release("release_dbm -20.000 release_ns -1.0\n", -20.0)
    with pytest.raises(MeasureError):
        agreement.parse_release("release_dbm -20.000 release_ns x\n", -20.0)


def test_parse_transfer_and_wake():
    text = "level_dbm -45.000 output_mv 17.3\nlevel_dbm -40.000 output_mv 44.8\n"
    assert agreement.parse_transfer(text, [-45, -40]) == pytest.approx([17.3e-3, 44.8e-3])
    with pytest.raises(MeasureError):
        agreement.parse_transfer(text, [-45, -40, -35])
    with pytest.raises(MeasureError):
        agreement.parse_transfer("level_dbm -45.000 output_mv x\n", [-45])
    assert agreement.parse_wake("x\nwake = 1\n") == 1
    assert agreement.parse_wake("wake = 0\n") == 0
    with pytest.raises(MeasureError):
        agreement.parse_wake("wake = \n")


# Bisection and spread
def test_bisect_finds_the_step():
    calls = []

    def wakes(dbm):
        calls.append(dbm)
        return dbm >= -49.3

    found = spread.bisect(wakes, -65, -40)
    assert -49.3 <= found <= -49.3 + 0.25
    assert len(calls) == 2 + 7


def test_bisect_fails_outside_range():
    with pytest.raises(MeasureError):
        spread.bisect(lambda dbm: True, -65, -40)
    with pytest.raises(MeasureError):
        spread.bisect(lambda dbm: False, -65, -40)


def test_spread_either_order():
    assert spread.spread({"cold": -51.0, "hot": -47.0}) == (4.0, "cold", "hot")
    assert spread.spread({"hot": -47.0, "cold": -51.0}) == (4.0, "cold", "hot")
    with pytest.raises(ValueError):
        spread.spread({"one": -50.0})


# SystemVerilog model
def compile_bench(tmp_path, bench, extra=()):
    program = str(tmp_path / f"{bench}.vvp")
    sources = [os.path.join(ROOT, "model", "frontend.sv"), *extra, os.path.join(ROOT, "model", f"{bench}.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", program, *sources], check=True)
    return program


def run(program, *arguments):
    return subprocess.run(["vvp", "-n", program, *arguments], capture_output=True, text=True)


def test_model_transfer_matches_its_law(tmp_path):
    table = tmp_path / "model.par"
    law.write_table(table, TABLE)
    program = compile_bench(tmp_path, "transfer_tb")
    result = run(program, f"+parameters={table}", "+first=-65", "+last=-15", "+step=5")
    assert result.returncode == 0
    found = agreement.parse_transfer(result.stdout, list(LEVELS))
    assert found == pytest.approx(law.transfer_v(LEVELS, TABLE), rel=1e-4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("chain_knee 1.038", "chain_knee 1.o38"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("attack_tau_s")),
    lambda text: text.replace("threshold_v", "threshold"),
    lambda text: text + "chain_gain 10\n",
    lambda text: text.replace("release_tau_s 2.8e-08", "release_tau_s -2.8e-08"),
])
def test_model_garbled_table_fails(tmp_path, change):
    table = tmp_path / "model.par"
    law.write_table(table, TABLE)
    table.write_text(change(table.read_text()) + "\n")
    program = compile_bench(tmp_path, "transfer_tb")
    result = run(program, f"+parameters={table}", "+first=-45", "+last=-45", "+step=5")
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "level_dbm" not in result.stdout


def test_model_missing_table_fails(tmp_path):
    program = compile_bench(tmp_path, "transfer_tb")
    for arguments in ([f"+parameters={tmp_path / 'none.par'}"], []):
        result = run(program, *arguments, "+first=-45", "+last=-45", "+step=5")
        assert "FATAL" in result.stdout + result.stderr
        assert "level_dbm" not in result.stdout


def test_model_wakes_above_its_threshold_only(tmp_path):
    program = compile_bench(tmp_path, "wake_tb", [os.path.join(ROOT, "rtl", "correlator.sv")])
    table = tmp_path / "model.par"
    law.write_table(table, TABLE)
    sensitivity = -49.8
    for dbm, expected in ((-45, 1), (-49, 1), (-51, 0), (-60, 0)):
        assert agreement.parse_wake(run(program, f"+parameters={table}", f"+dbm={dbm}").stdout) == expected, \
            f"{dbm} dBm against a sensitivity near {sensitivity} dBm"
    law.write_table(table, dict(TABLE, threshold_v=60e-3))
    assert agreement.parse_wake(run(program, f"+parameters={table}", "+dbm=-45").stdout) == 0


# Deck runner
RC_DECK = """rc step
v1 in 0 pulse(0 1 1n 1n 1n 1 2)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
tran 10p 20n
wrdata {table} v(out)
.endc
.end
"""


def test_run_ngspice_times_a_deck(tmp_path):
    wall, cpu = characterise.run_ngspice(str(tmp_path), "rc.sp", RC_DECK.format(table="rc.txt"), "rc.txt")
    assert (tmp_path / "rc.txt").is_file()
    assert 0 < cpu <= wall + 0.05


def test_run_ngspice_fails_without_its_table(tmp_path):
    with pytest.raises(characterise.SimulationError):
        characterise.run_ngspice(str(tmp_path), "rc.sp", RC_DECK.format(table="other.txt"), "rc.txt")
    with pytest.raises(characterise.SimulationError):
        characterise.run_ngspice(str(tmp_path), "rc.sp", "broken\nr1 a\n.end\n", "rc.txt")


def test_run_timed_gives_exit_code_and_cpu(tmp_path):
    code, cpu = characterise.run_timed([sys.executable, "-c", "sum(range(10000000))"], str(tmp_path),
                                       str(tmp_path / "busy.log"))
    assert code == 0 and cpu > 0.05
    code, _ = characterise.run_timed([sys.executable, "-c", "raise SystemExit(3)"], str(tmp_path),
                                     str(tmp_path / "exit.log"))
    assert code == 3
