"""Known answers for the bench measurements."""

import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from tables import write_table  # noqa: E402

VDD = 1.2


def step(time, at, low=0.0, high=VDD):
    return np.where(time >= at, high, low)



# wake windows
def test_wake_in_window_is_one():
    time = np.linspace(0, 11e-6, 1101)
    assert measure.wake_flag(time, step(time, 9.8e-6), VDD, 9.5e-6, 10.5e-6) == 1


def test_early_wake_is_zero():
    time = np.linspace(0, 11e-6, 1101)
    assert measure.wake_flag(time, step(time, 9.2e-6), VDD, 9.5e-6, 10.5e-6) == 0


def test_late_or_missing_wake_is_zero():
    time = np.linspace(0, 11e-6, 1101)
    assert measure.wake_flag(time, step(time, 10.6e-6), VDD, 9.5e-6, 10.5e-6) == 0
    assert measure.wake_flag(time, np.zeros_like(time), VDD, 9.5e-6, 10.5e-6) == 0


def test_glitch_before_window_is_zero():
    time = np.linspace(0, 11e-6, 1101)
    wake = step(time, 9.8e-6) + np.where((time > 3e-6) & (time < 3.1e-6), VDD, 0.0)
    assert measure.wake_flag(time, wake, VDD, 9.5e-6, 10.5e-6) == 0


def test_any_high():
    time = np.linspace(0, 11e-6, 1101)
    assert measure.any_high(time, np.zeros_like(time), VDD, 10.5e-6) == 0
    assert measure.any_high(time, step(time, 10e-6), VDD, 10.5e-6) == 1
    assert measure.any_high(time, step(time, 10.8e-6), VDD, 10.5e-6) == 0


def test_short_run_fails():
    time = np.linspace(0, 9e-6, 901)
    with pytest.raises(measure.MeasureError):
        measure.any_high(time, np.zeros_like(time), VDD, 10.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.wake_flag(time, np.zeros_like(time), VDD, 9.5e-6, 10.5e-6)


# threshold
def test_threshold_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    difference = np.where(time < 2e-6, 0.5e-3, 0.5e-3 + (time - 2e-6) * 1e3)  # 1 mV/us ramp
    rx = step(time, 8.0e-6)
    assert measure.threshold_mv(time, difference, rx, VDD, 1.9e-6, 2e-6) == pytest.approx(6.0, abs=0.01)


def test_threshold_sign_follows_the_difference():
    time = np.linspace(0, 10e-6, 10001)
    difference = np.where(time < 2e-6, 0.0, -(time - 2e-6) * 1e3)
    rx = step(time, 5.0e-6)
    assert measure.threshold_mv(time, difference, rx, VDD, 1.9e-6, 2e-6) == pytest.approx(-3.0, abs=0.01)


def test_threshold_needs_rx_low_at_ramp_start():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.threshold_mv(time, time * 0, np.full_like(time, VDD), VDD, 1.9e-6, 2e-6)


def test_threshold_needs_a_decision():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.threshold_mv(time, time * 0, np.zeros_like(time), VDD, 1.9e-6, 2e-6)


# mean current
def test_mean_over_uneven_steps():
    time = np.array([0.0, 1e-6, 1.1e-6, 2e-6, 2.9e-6, 3e-6, 4e-6])
    current = np.array([0.0, 1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 0.0])
    # linear pieces: 1.0-1.1 at 1 mA, 1.1-2.0 ramps 1 to 3, 2.0-2.9 at 3, 2.9-3.0 ramps 3 to 1
    expected = (0.1 * 1 + 0.9 * 2 + 0.9 * 3 + 0.1 * 2) / 2.0 * 1e-3
    assert measure.mean_over(time, current, 1e-6, 3e-6) == pytest.approx(expected, rel=1e-9)


def test_mean_window_outside_run_fails():
    time = np.linspace(0, 2e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, time, 1e-6, 3e-6)


# table reading and the command
def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.txt"), ["time"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "frame.txt"
    path.write_text("time v(wake)\n0 0\n1e-6 zero\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "v(wake)"])
    path.write_text("time v(wake)\n0 0\n1e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "v(wake)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "frame.txt"
    path.write_text("time v(rx)\n0 0\n1e-6 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path), ["time", "v(wake)"])


def run_command(tmp_path, bench):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "measure.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, script, bench], env=environment, capture_output=True, text=True)


def frame_columns(time, wake_at, fall=0.2e-6, rise=5.22e-6):
    en = VDD - step(time, fall) + step(time, rise)
    ready = VDD - step(time, fall + 0.2e-6) + step(time, rise + 0.15e-6)
    supply = np.where((time > fall) & (time < rise), -0.1e-6, -0.78e-3)
    return {"time": time, "v(wake)": step(time, wake_at), "v(alive)": step(time, 0.4e-6),
            "v(en)": en, "v(ready)": ready, "i(vdd)": supply}


def test_command_prints_frame_figures(tmp_path):
    time = np.linspace(0, 15.8e-6, 15801)
    write_table(tmp_path / "frame.txt", frame_columns(time, 15.1e-6))
    result = run_command(tmp_path, "frame")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.split("\n")
    assert "wake = 1" in lines and "enable_wake = 1" in lines
    assert "sleep_ua = 0.1000" in lines
    assert "ready_delay_ns = 150.0000" in lines


def test_frame_wake_before_window_is_zero(tmp_path):
    time = np.linspace(0, 15.8e-6, 15801)
    write_table(tmp_path / "frame.txt", frame_columns(time, 14.5e-6))
    result = run_command(tmp_path, "frame")
    assert result.returncode == 0, result.stderr
    assert "enable_wake = 0" in result.stdout.split("\n")


def test_frame_short_sleep_fails(tmp_path):
    time = np.linspace(0, 15.8e-6, 15801)
    write_table(tmp_path / "frame.txt", frame_columns(time, 15.1e-6, fall=1.0e-6))
    result = run_command(tmp_path, "frame")
    assert result.returncode != 0
    assert "sleep lasts" in result.stderr


# enable
def test_sleep_window_known_answer():
    time = np.linspace(0, 10e-6, 10001)
    en = VDD - step(time, 0.2e-6) + step(time, 5.5e-6)
    assert measure.sleep_window(time, en, VDD) == pytest.approx((0.2e-6, 5.5e-6), abs=2e-9)


def test_sleep_current_must_settle():
    time = np.linspace(0, 6e-6, 6001)
    settled = np.full_like(time, 0.2e-6)
    assert measure.sleep_current(time, settled, 5e-6) == pytest.approx(0.2e-6)
    assert measure.sleep_current(time, -settled, 5e-6) == pytest.approx(-0.2e-6)
    falling = 1e-6 * np.exp(-time / 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.sleep_current(time, falling, 4e-6)


def clock_wave(time, period=125e-9):
    return np.where((time % period) < period / 2, VDD, 0.0)


def test_decisions_high_counts_each_held_decision():
    time = np.linspace(0, 2e-6, 200001)
    rx = np.where((time > 0.5e-6) & (time < 0.8e-6), VDD, 0.0)
    # rising edges at 0.625 and 0.75 us fall inside the 0.5 to 0.8 us pulse
    assert measure.decisions_high(time, rx, clock_wave(time), 0.1e-6, 1.9e-6, VDD) == 2
    assert measure.decisions_high(time, rx, clock_wave(time), 0.9e-6, 1.9e-6, VDD) == 0


def test_decisions_high_needs_the_whole_span():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.decisions_high(time, time * 0, clock_wave(time), 0.1e-6, 2.5e-6, VDD)


def test_settle_time_known_answer_both_signs():
    time = np.linspace(0, 3e-6, 30001)
    for sign in (1.0, -1.0):
        values = sign * 10e-3 * np.exp(-time / 0.1e-6)
        # 10 mV decays to 0.5 mV after 0.1 us * ln(20)
        assert measure.settle_time(time, values, 0.0, 0.5e-3) == pytest.approx(0.1e-6 * np.log(20), abs=2e-9)


def test_settle_time_fails_if_the_end_is_outside():
    time = np.linspace(0, 3e-6, 3001)
    ramp = time * 1e4
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, ramp, 0.0, 0.5e-3)


def test_settle_periods_takes_the_last_period_outside():
    means = np.array([0.5, 0.8, 0.97, 1.1, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.settle_periods(means, 0.05, period=1.0) == 4.0
    assert measure.settle_periods(-means, 0.05, period=1.0) == 4.0
    assert measure.settle_periods(means[::-1], 0.05, period=1.0) == 9.0


def test_period_means_remove_a_kick():
    time = np.linspace(0, 1e-6, 100001)
    values = np.full_like(time, 1e-6) + np.where(np.abs(time - 0.2e-6) < 1e-9, 1e-5, 0.0)
    means = measure.period_means(time, values, 0.0, 1e-6)
    assert len(means) == 8
    assert means[1] == pytest.approx(1e-6 + 1e-5 * 2e-9 / 125e-9, rel=0.02)
    assert means[3] == pytest.approx(1e-6, rel=1e-6)


def test_listen_average_known_answer():
    # 40 us of 0.8 mA in each 1 ms, and 0.1 uA asleep
    average = measure.listen_average(0.8e-3 * 3e-6, 3e-6, 0.8e-3, 0.1e-6 * 1e-6, 1e-6, 0.1e-6)
    assert average == pytest.approx(0.8e-3 * 0.04 + 0.1e-6 * 0.96, rel=1e-9)


def test_listen_window_must_fit():
    with pytest.raises(measure.MeasureError):
        measure.listen_average(0.0, 3e-6, 1e-3, 0.0, 1e-6, 0.0, window=2e-6)


def enable_columns(time, rx_pulse=None, sleep=-0.1e-6, threshold_tau=0.1e-6):
    rise = 5.22e-6
    en = VDD - step(time, 0.2e-6) + step(time, rise)
    ready = VDD - step(time, 0.4e-6) + step(time, rise + 0.15e-6)
    supply = np.where((time > 0.2e-6) & (time < rise), sleep, -0.8e-3)
    rx = np.zeros_like(time) if rx_pulse is None else np.where((time > rx_pulse[0]) & (time < rx_pulse[1]), VDD, 0.0)
    settle = np.where(time > rise, np.exp(-(time - rise) / 0.1e-6), 0.0)
    return {"time": time, "v(rx)": rx, "v(clk)": clock_wave(time), "v(en)": en, "v(ready)": ready,
            "i(vdd)": supply,
            "v(xfe.rep)": 1.0 + 10e-3 * settle, "v(xfe.sig)": np.full_like(time, 1.0),
            "i(vthd)": np.full_like(time, 0.68e-6) - 0.2e-6 * settle ** (0.1e-6 / threshold_tau),
            "i(vtnd)": np.full_like(time, 0.25e-6)}


def test_command_prints_enable_figures(tmp_path):
    time = np.linspace(0, 8.3e-6, 83001)
    write_table(tmp_path / "enable.txt", enable_columns(time))
    result = run_command(tmp_path, "enable")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert figures["rx_ones"] == "0"
    # rep - sig: 10 mV decaying with 0.1 us reaches 0.5 mV after 0.3 us
    assert float(figures["difference_settle_us"]) == pytest.approx(0.3, abs=0.005)
    # the net threshold current of 0.43 uA starts 0.2 uA low with 0.1 us, and its mean over the
    # second period (1.25 to 2.5 time constants) is still 0.033 uA low, over 5 %
    assert float(figures["threshold_settle_us"]) == pytest.approx(0.25, abs=1e-6)
    assert float(figures["threshold_ua"]) == pytest.approx(0.43, abs=1e-3)
    assert float(figures["ready_us"]) == pytest.approx(0.3, abs=0.005)
    assert float(figures["sleep_ua"]) == pytest.approx(0.1, abs=1e-4)
    assert float(figures["listen_ua"]) == pytest.approx(0.8e3 * 0.04 + 0.1 * 0.959, rel=2e-3)


def test_ready_takes_the_later_of_the_two(tmp_path):
    time = np.linspace(0, 8.3e-6, 83001)
    write_table(tmp_path / "enable.txt", enable_columns(time, threshold_tau=0.3e-6))
    result = run_command(tmp_path, "enable")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().split("\n"))
    assert float(figures["difference_settle_us"]) == pytest.approx(0.3, abs=0.005)
    assert float(figures["threshold_settle_us"]) > 0.5
    assert figures["ready_us"] == figures["threshold_settle_us"]


def test_enable_counts_a_false_decision(tmp_path):
    time = np.linspace(0, 8.3e-6, 83001)
    write_table(tmp_path / "enable.txt", enable_columns(time, rx_pulse=(6.0e-6, 6.3e-6)))
    result = run_command(tmp_path, "enable")
    assert result.returncode == 0, result.stderr
    assert "rx_ones = 2" in result.stdout.split("\n")


def test_enable_fails_on_unsettled_sleep(tmp_path):
    time = np.linspace(0, 8.3e-6, 83001)
    columns = enable_columns(time)
    columns["i(vdd)"] = np.where((time > 0.2e-6) & (time < 5.22e-6), -1e-6 * time / 5e-6, -0.8e-3)
    write_table(tmp_path / "enable.txt", columns)
    result = run_command(tmp_path, "enable")
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_command_fails_when_logic_is_dead(tmp_path):
    time = np.linspace(0, 10.6e-6, 1061)
    zeros = np.zeros_like(time)
    write_table(tmp_path / "wrong.txt", {"time": time, "v(wake)": zeros, "v(alive)": zeros,
                                         "v(rx)": zeros, "v(clk)": zeros, "v(xfe.bb_p)": zeros,
                                         "v(xfe.bb_n)": zeros, "v(xfe.rep)": zeros, "v(xfe.sig)": zeros})
    result = run_command(tmp_path, "wrong")
    assert result.returncode != 0
    assert "not running" in result.stderr


def clock(time, delay, period=125e-9):
    """0 to 1.2 V square wave whose rising edges fall at delay + k period."""
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def test_vote_margin_known_answer():
    # rx rises at 1.03 us, so sample 0 is the edge at 1.07 us; vote 35 at 5.445 us
    time = np.arange(0, 10.6e-6, 1e-9)
    rx = step(time, 1.03e-6) - step(time, 5.2e-6)
    margin = measure.vote_margin(time, rx, clock(time, 0.07e-6), 5.005e-6, 35)
    assert margin == pytest.approx(0.245e-6, abs=2e-9)


def test_vote_margin_shrinks_with_a_later_release():
    time = np.arange(0, 10.6e-6, 1e-9)
    early = step(time, 1.03e-6) - step(time, 5.2e-6)
    late = step(time, 1.03e-6) - step(time, 5.4e-6)
    clk = clock(time, 0.07e-6)
    assert measure.vote_margin(time, early, clk, 5.005e-6, 35) - measure.vote_margin(
        time, late, clk, 5.005e-6, 35) == pytest.approx(0.2e-6, abs=2e-9)


def test_vote_margin_needs_rx_to_fall():
    time = np.arange(0, 10.6e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.vote_margin(time, step(time, 1.03e-6), clock(time, 0.07e-6), 5.005e-6, 35)


def test_start_edge_known_answer():
    # falling edges at 1.0075 + k 0.125 us; the inputs cross at 1.0045 us and rx rises at 1.02 us
    time = np.arange(0, 3e-6, 0.5e-9)
    clk = clock(time, 0.07e-6)
    difference = np.where(time > 1.0045e-6, 0.1, -0.1)
    rx = step(time, 1.02e-6)
    assert measure.start_edge(time, difference, rx, clk) == pytest.approx(3e-9, abs=1e-9)


def test_start_edge_fails_one_clock_late():
    time = np.arange(0, 3e-6, 0.5e-9)
    clk = clock(time, 0.07e-6)
    difference = np.where(time > 1.0045e-6, 0.1, -0.1)
    with pytest.raises(measure.MeasureError):
        measure.start_edge(time, difference, step(time, 1.145e-6), clk)


def test_command_prints_wrong_figures(tmp_path):
    time = np.arange(0, 10.6e-6, 1e-9)
    rx = step(time, 1.03e-6) - step(time, 5.2e-6)
    difference = np.where(time > 1.0045e-6, 0.1, -0.1)
    columns = {"time": time, "v(wake)": np.zeros_like(time), "v(alive)": step(time, 0.4e-6), "v(rx)": rx,
               "v(clk)": clock(time, 0.07e-6), "v(xfe.bb_p)": difference, "v(xfe.bb_n)": np.zeros_like(time),
               "v(xfe.rep)": 0.95 + release_waveform(time, 2e6), "v(xfe.sig)": np.full_like(time, 0.95)}
    write_table(tmp_path / "wrong.txt", columns)
    result = run_command(tmp_path, "wrong")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:5] == ["wake = 0", "start_edge_ns = 3.00", "release_to_vote_ns = 245.00",
                                             "rx_release_ns = 194.50", "release_ns = 197.00"]

    # a wrong bench without the detector's outputs fails
    del columns["v(xfe.rep)"]
    write_table(tmp_path / "wrong.txt", columns)
    assert run_command(tmp_path, "wrong").returncode != 0


def test_command_prints_wrong_all_figures(tmp_path):
    time = np.arange(0, 10.6e-6, 1e-9)
    rx = step(time, 1.03e-6) - step(time, 5.2e-6)
    difference = np.where(time > 1.0045e-6, 0.1, -0.1)
    write_table(tmp_path / "wrong_all.txt", {"time": time, "v(wake)": step(time, 9.9e-6),
                                             "v(alive)": step(time, 0.4e-6), "v(rx)": rx,
                                             "v(clk)": clock(time, 0.07e-6), "v(xfe.bb_p)": difference,
                                             "v(xfe.bb_n)": np.zeros_like(time)})
    result = run_command(tmp_path, "wrong_all")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["wake = 1", "start_edge_ns = 3.00"]


def test_command_prints_current_with_sign(tmp_path):
    time = np.linspace(0, 3.5e-6, 351)
    write_table(tmp_path / "current.txt", {"time": time, "i(vdd)": np.full_like(time, -0.8e-3)})
    result = run_command(tmp_path, "current")
    assert result.returncode == 0
    assert result.stdout.strip() == "idd_ma = 0.80000"


# detector: burst step and ripple, and the release read in the wrong bench
CARRIER_PERIOD = 1 / 868.3e6


def detector_waveform(time, step, ripple):
    """rep - sig less its 0.95 V rest: a step during 1 to 2 us with carrier ripple."""
    carrier = 0.5 * ripple * np.sin(2 * np.pi * time / CARRIER_PERIOD)
    return np.where((time > 1.0e-6) & (time < 2.0e-6), step + carrier, 0.0)


def release_waveform(time, release_slope, end=5.0e-6):
    """rep - sig less its rest: 0.4 V of strong carrier from 1.005 us to end, then a linear fall."""
    after = np.clip(0.4 - release_slope * (time - end), 0.0, None)
    return np.where(time > end, after, np.where(time > 1.005e-6, 0.4, 0.0))


def test_ripple_known_answer():
    time = np.linspace(0, 1e-6, 20001)
    values = 0.3 + 2e-3 * np.sin(2 * np.pi * time / CARRIER_PERIOD)
    assert measure.ripple_pp(time, values, 0.2e-6, 0.8e-6, CARRIER_PERIOD) == pytest.approx(4e-3, rel=0.01)
    assert measure.kick_pp(time, values, 0.2e-6, 0.8e-6, CARRIER_PERIOD) == pytest.approx(4e-3, rel=0.01)


def test_ripple_passes_over_a_kick_that_the_kick_figure_takes():
    time = np.linspace(0, 1e-6, 20001)
    values = 1e-3 * np.sin(2 * np.pi * time / CARRIER_PERIOD)
    kick = np.where((time > 0.5e-6) & (time < 0.5005e-6), 5e-3, 0.0)
    assert measure.ripple_pp(time, values + kick, 0.2e-6, 0.8e-6, CARRIER_PERIOD) == pytest.approx(2e-3, rel=0.02)
    # the kick rides on the sine, so the period that holds it swings 6 to 7 mV
    assert 6e-3 <= measure.kick_pp(time, values + kick, 0.2e-6, 0.8e-6, CARRIER_PERIOD) <= 7.01e-3


def test_kick_takes_the_worst_period_in_either_order():
    time = np.linspace(0, 1e-6, 20001)
    small = 1e-3 * np.sin(2 * np.pi * time / CARRIER_PERIOD)
    large = 3e-3 * np.sin(2 * np.pi * time / CARRIER_PERIOD)
    first = np.where(time < 0.5e-6, large, small)
    second = np.where(time < 0.5e-6, small, large)
    for values in (first, second):
        assert measure.kick_pp(time, values, 0.2e-6, 0.8e-6, CARRIER_PERIOD) == pytest.approx(6e-3, rel=0.01)


def test_ripple_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_pp(time, time, 0.5e-6, 1.5e-6, CARRIER_PERIOD)


def test_falling_crossing():
    time = np.linspace(0, 1e-6, 1001)
    values = 1.0 - time * 1e6
    assert measure.first_crossing(time, values, 0.25, 0.1e-6, rising=False) == pytest.approx(0.75e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(time, values, 0.95, 0.1e-6, rising=False)


def write_detector(folder, step, ripple=0.0):
    time = np.arange(0, 2.05e-6, 20e-12)
    rep = 0.95 + detector_waveform(time, step, ripple)
    write_table(folder / "detector.txt", {"time": time, "v(xfe.rep)": rep,
                                          "v(xfe.sig)": np.full_like(time, 0.95)})


def detector_figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_command_detector_figures(tmp_path):
    write_detector(tmp_path, 50e-3, ripple=2e-3)
    figures = detector_figures(run_command(tmp_path, "detector"))
    assert set(figures) == {"vdiff_mv", "ripple_mv", "kick_mv"}
    assert figures["vdiff_mv"] == pytest.approx(50.0, abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["kick_mv"] == pytest.approx(2.0, abs=0.05)


def test_command_detector_fails_on_a_falling_output(tmp_path):
    write_detector(tmp_path, -20e-3)
    assert run_command(tmp_path, "detector").returncode != 0


def test_command_detector_fails_on_a_short_run(tmp_path):
    time = np.arange(0, 1.5e-6, 20e-12)
    write_table(tmp_path / "detector.txt", {"time": time, "v(xfe.rep)": np.full_like(time, 0.96),
                                            "v(xfe.sig)": np.full_like(time, 0.95)})
    result = run_command(tmp_path, "detector")
    assert result.returncode != 0
    assert "does not fit" in result.stderr


def test_release_known_answer():
    # 0.4 V falling at 2 V/us reaches 6 mV above rest 197 ns after the carrier ends
    time = np.arange(0, 6e-6, 1e-9)
    output = 0.95 + release_waveform(time, 2e6)
    assert 1e9 * measure.release_time(time, output, 5.0e-6) == pytest.approx(197.0, abs=1.0)


def test_release_is_slower_for_a_slower_fall():
    time = np.arange(0, 7e-6, 1e-9)
    fast = measure.release_time(time, release_waveform(time, 2e6), 5.0e-6)
    slow = measure.release_time(time, release_waveform(time, 1e6), 5.0e-6)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_release_fails_when_the_output_never_falls():
    time = np.arange(0, 6e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.release_time(time, np.where(time > 1e-6, 0.4, 0.0), 5.0e-6)


def test_command_fails_without_data(tmp_path):
    result = run_command(tmp_path, "frame")
    assert result.returncode != 0
    assert "no such file" in result.stderr

