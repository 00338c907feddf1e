#!/usr/bin/env python3
"""Figures from the waveforms that the receiver benches write."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata table (wr_singlescale, wr_vecnames) and return its columns by name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name)]
    return table


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(instant, time, values))


def wake_flag(time, wake, vdd, low_until, high_at):
    """1 when wake stays below vdd/2 up to low_until and is above vdd/2 at high_at."""
    early = wake[time <= low_until]
    if len(early) == 0:
        raise MeasureError("no samples before the low window ends")
    stayed_low = float(np.max(early)) < vdd / 2
    high_late = value_at(time, wake, high_at) > vdd / 2
    return int(stayed_low and high_late)


def any_high(time, wake, vdd, until):
    """1 when wake rises above vdd/2 at any time up to until."""
    if until > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {until:g} s")
    return int(float(np.max(wake[time <= until])) > vdd / 2)


def check_alive(time, alive, vdd, at):
    """Fail unless the co-simulated logic reports that it runs."""
    if value_at(time, alive, at) < vdd / 2:
        raise MeasureError(f"the correlator co-simulation is not running at {at:g} s")


def first_crossing(time, signal, level, after, rising=True):
    """Time of the first crossing of level after the given instant, upward or downward."""
    keep = time >= after
    t, v = time[keep], signal[keep]
    if len(v) == 0:
        raise MeasureError(f"no samples after {after:g} s")
    beyond = v > level if rising else v < level
    if beyond[0]:
        side = "above" if rising else "below"
        raise MeasureError(f"the signal is already {side} {level:g} at {after:g} s")
    index = np.argmax(beyond)
    if not beyond[index]:
        raise MeasureError(f"no crossing of {level:g} after {after:g} s")
    t0, t1, v0, v1 = t[index - 1], t[index], v[index - 1], v[index]
    if t1 == t0:
        return float(t0)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def first_rise(time, signal, level, after):
    return first_crossing(time, signal, level, after, rising=True)


def rising_edges(time, signal, level):
    """Times of every upward crossing of level."""
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, signal, level):
    """Times of every downward crossing of level."""
    return rising_edges(time, -signal, -level)


def start_edge(time, difference, rx, clk, level=0.6, after=1e-6, period=125e-9):
    """Time from the start bit's crossing at the comparator input to the falling clock edge
    that decided the first 1; fails unless that edge is the first one after the crossing."""
    crossing = first_rise(time, difference, 0.0, after)
    edges = falling_edges(time, clk, level)
    edges = edges[edges > crossing]
    if len(edges) == 0:
        raise MeasureError(f"no falling clock edge after the crossing at {crossing:g} s")
    rx_rise = first_rise(time, rx, level, after)
    if not edges[0] < rx_rise < edges[0] + period / 2:
        raise MeasureError(f"the first 1 was not decided at the first edge after the crossing "
                           f"({edges[0]:g} s); rx rose at {rx_rise:g} s")
    return float(edges[0] - crossing)


def vote_margin(time, rx, clk, carrier_end, vote_sample, period=125e-9, level=0.6, after=1e-6):
    """Time from rx falling after the carrier to the first vote sample of the next bit.

    The correlator takes the first rising clock edge that sees rx high as sample 0 and votes a
    bit on samples 8n + 3 to 8n + 5, so vote_sample is the index of that bit's first vote.
    """
    rx_rise = first_rise(time, rx, level, after)
    edges = rising_edges(time, clk, level)
    edges = edges[edges > rx_rise]
    if len(edges) == 0:
        raise MeasureError(f"no rising clock edge after rx rises at {rx_rise:g} s")
    rx_fall = first_crossing(time, rx, level, carrier_end, rising=False)
    return float(edges[0] + vote_sample * period - rx_fall)


def mean_over(time, values, start, stop):
    """Time average over a window, for unevenly spaced samples."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s does not fit the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def ripple_by_period(time, values, start, stop, period):
    """Peak-to-peak swing within each whole period of the window."""
    if start < time[0] or stop > time[-1] or stop - start < period:
        raise MeasureError(f"window {start:g} to {stop:g} s does not fit the run")
    swings = []
    for begin in np.arange(start, stop - period / 2, period):
        end = min(begin + period, stop)
        inside = (time >= begin) & (time <= end)
        grid = np.concatenate(([begin], time[inside], [end]))
        samples = np.interp(grid, time, values)
        swings.append(float(np.max(samples) - np.min(samples)))
    return np.array(swings)


def ripple_pp(time, values, start, stop, period):
    """Typical peak-to-peak swing in one period: the median, which passes over a rare clock kick."""
    return float(np.median(ripple_by_period(time, values, start, stop, period)))


def kick_pp(time, values, start, stop, period):
    """Largest peak-to-peak swing in any one period, clock kicks included."""
    return float(np.max(ripple_by_period(time, values, start, stop, period)))


def threshold_mv(time, difference, rx, vdd, rest_at, ramp_start):
    """Detector difference at the first 1 decision, less its value at rest, in mV."""
    rise = first_rise(time, rx, vdd / 2, ramp_start)
    return 1e3 * (value_at(time, difference, rise) - value_at(time, difference, rest_at))


CARRIER = 868.3e6
THRESHOLD = 6e-3


def detector_difference(path):
    table = read_table(path, ["time", "v(xfe.rep)", "v(xfe.sig)"])
    return table["time"], table["v(xfe.rep)"] - table["v(xfe.sig)"]


def burst_step(time, difference):
    """rep - sig over the last 0.4 us of the 1 to 2 us burst, less its level before the burst."""
    rest = mean_over(time, difference, 0.6e-6, 1.0e-6)
    return mean_over(time, difference, 1.6e-6, 2.0e-6) - rest, rest


def detector_figures(path):
    time, difference = detector_difference(path)
    step, _ = burst_step(time, difference)
    if step <= 0:
        raise MeasureError(f"the detector output fell by {-1e3 * step:.3f} mV during the burst")
    return {
        "vdiff_mv": 1e3 * step,
        "ripple_mv": 1e3 * ripple_pp(time, difference, 1.6e-6, 2.0e-6, 1 / CARRIER),
        "kick_mv": 1e3 * kick_pp(time, difference, 1.6e-6, 2.0e-6, 1 / CARRIER),
    }


def release_time(time, difference, carrier_end, rest_window=(0.6e-6, 1.0e-6)):
    """Time from the carrier's end until rep - sig falls back within THRESHOLD of its rest level."""
    rest = mean_over(time, difference, *rest_window)
    return first_crossing(time, difference, rest + THRESHOLD, carrier_end, rising=False) - carrier_end


# enable
SLEEP_LEAST = 5e-6
QUIET_SPAN = 3e-6
DIFFERENCE_TOLERANCE = 0.5e-3
THRESHOLD_TOLERANCE = 0.05
CLOCK_PERIOD = 125e-9
LISTEN_WINDOW = 40e-6
LISTEN_PERIOD = 1e-3
FALL_SPAN = 1e-6


def sleep_window(time, en, vdd):
    """Times at which en falls and rises again; fails unless it sleeps at least SLEEP_LEAST."""
    falls = falling_edges(time, en, vdd / 2)
    if len(falls) == 0:
        raise MeasureError("en never falls")
    rises = rising_edges(time, en, vdd / 2)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise MeasureError("en never rises after it falls")
    if rises[0] - falls[0] < SLEEP_LEAST:
        raise MeasureError(f"the sleep lasts {1e6 * (rises[0] - falls[0]):.2f} us, under {1e6 * SLEEP_LEAST:g} us")
    return float(falls[0]), float(rises[0])


def sleep_current(time, supply, wake, margin=50e-9):
    """Mean supply current over the last microsecond of sleep, ending margin before en rises;
    fails unless it has settled, that is unless the microsecond before gives the same within
    20 % and 10 nA."""
    last = mean_over(time, supply, wake - margin - 1e-6, wake - margin)
    before = mean_over(time, supply, wake - margin - 2e-6, wake - margin - 1e-6)
    if abs(before - last) > 0.2 * abs(last) + 10e-9:
        raise MeasureError(f"the sleep current has not settled: {1e6 * before:.4f} uA, then {1e6 * last:.4f} uA")
    return last


def decisions_high(time, rx, clk, start, stop, vdd):
    """Number of decisions at 1 between start and stop: rx read at each rising clock edge, while
    the comparator's latch holds the decision of the falling edge before."""
    if stop > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {stop:g} s")
    edges = rising_edges(time, clk, vdd / 2)
    edges = edges[(edges > start) & (edges <= stop)]
    if len(edges) == 0:
        raise MeasureError(f"no rising clock edge between {start:g} and {stop:g} s")
    return int(np.sum(np.interp(edges, time, rx) > vdd / 2))


def settle_time(time, values, start, tolerance, final_span=2 * CLOCK_PERIOD):
    """Time after start at which values last lie outside tolerance of their final value, the
    mean over the run's last final_span."""
    final = mean_over(time, values, time[-1] - final_span, time[-1])
    after = time >= start
    outside = np.abs(values[after] - final) > tolerance
    if outside[-1]:
        raise MeasureError("the run ends outside the tolerance of its own final value")
    if not np.any(outside):
        return 0.0
    return float(time[after][np.nonzero(outside)[0][-1] + 1] - start)


def period_means(time, values, start, stop, period=CLOCK_PERIOD):
    """Mean over each clock period from start, which removes the clock's kicks."""
    count = int(round((stop - start) / period))
    if count < 1:
        raise MeasureError(f"no whole period between {start:g} and {stop:g} s")
    return np.array([mean_over(time, values, start + k * period, start + (k + 1) * period)
                     for k in range(count)])


def settle_periods(means, fraction, period=CLOCK_PERIOD, final_count=4):
    """Time from the first period at which every later period mean lies within fraction of the
    final value, the mean of the last final_count periods."""
    if len(means) <= final_count:
        raise MeasureError(f"{len(means)} periods, too few to judge settling")
    final = float(np.mean(means[-final_count:]))
    if final == 0:
        raise MeasureError("the final value is zero")
    outside = np.abs(means - final) > fraction * abs(final)
    if not np.any(outside):
        return 0.0
    return float((np.nonzero(outside)[0][-1] + 1) * period)


def listen_average(rise_charge, rise_span, on_current, fall_charge, fall_span, sleep,
                   window=LISTEN_WINDOW, period=LISTEN_PERIOD):
    """Average supply current of a listening window in each period: the charge of en's rise
    over rise_span, the on current for the rest of the window, the charge of en's fall over
    fall_span, and the sleep current for the rest of the period."""
    if not rise_span <= window <= period - fall_span:
        raise MeasureError(f"a {1e6 * window:g} us window does not fit a {1e6 * period:g} us period")
    charge = (rise_charge + on_current * (window - rise_span) + fall_charge
              + sleep * (period - window - fall_span))
    return charge / period


def enable_figures(path, vdd):
    columns = ["time", "v(rx)", "v(clk)", "v(en)", "v(ready)", "i(vdd)",
               "v(xfe.rep)", "v(xfe.sig)", "i(vthd)", "i(vtnd)"]
    table = read_table(path, columns)
    time = table["time"]
    fall, rise = sleep_window(time, table["v(en)"], vdd)
    end = rise + QUIET_SPAN
    if time[-1] < end:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {end:g} s")
    supply = -table["i(vdd)"]
    sleep = sleep_current(time, supply, rise)

    # decisions and readiness after en rises
    ready_delay = first_rise(time, table["v(ready)"], vdd / 2, rise) - rise
    ones = decisions_high(time, table["v(rx)"], table["v(clk)"], rise, end, vdd)
    difference = table["v(xfe.rep)"] - table["v(xfe.sig)"]
    difference_settle = settle_time(time, difference, rise, DIFFERENCE_TOLERANCE)
    threshold = table["i(vthd)"] - table["i(vtnd)"]
    means = period_means(time, threshold, rise, end)
    threshold_settle = settle_periods(means, THRESHOLD_TOLERANCE)

    # supply charge of the two edges and the on current
    on_current = mean_over(time, supply, end - 1e-6, end)
    rise_charge = mean_over(time, supply, rise, end) * QUIET_SPAN
    fall_charge = mean_over(time, supply, fall, fall + FALL_SPAN) * FALL_SPAN
    listen = listen_average(rise_charge, QUIET_SPAN, on_current, fall_charge, FALL_SPAN, sleep)
    return {
        "rx_ones": ones,
        "ready_us": 1e6 * max(difference_settle, threshold_settle),
        "difference_settle_us": 1e6 * difference_settle,
        "threshold_settle_us": 1e6 * threshold_settle,
        "threshold_ua": 1e6 * float(np.mean(means[-4:])),
        "ready_delay_ns": 1e9 * ready_delay,
        "sleep_ua": 1e6 * sleep,
        "on_ma": 1e3 * on_current,
        "rise_charge_pc": 1e12 * rise_charge,
        "fall_charge_pc": 1e12 * fall_charge,
        "listen_ua": 1e6 * listen,
    }


def frame_figures(path, vdd):
    """The frame run, whose settle starts at en's rise after a sleep: wake, and the sleep's own
    figures; enable_wake is the same flag, read once the sleep is shown to have happened."""
    table = read_table(path, ["time", "v(wake)", "v(alive)", "v(en)", "v(ready)", "i(vdd)"])
    time = table["time"]
    fall, rise = sleep_window(time, table["v(en)"], vdd)
    check_alive(time, table["v(alive)"], vdd, rise + 9.5e-6)
    ready = table["v(ready)"]
    if float(np.max(ready[(time > fall + CLOCK_PERIOD * 2.5) & (time < rise)])) > vdd / 2:
        raise MeasureError("ready stays high while en is low")
    wake = wake_flag(time, table["v(wake)"], vdd, rise + 9.5e-6, rise + 10.5e-6)
    return {
        "wake": wake,
        "enable_wake": wake,
        "sleep_ua": 1e6 * sleep_current(time, -table["i(vdd)"], rise),
        "ready_delay_ns": 1e9 * (first_rise(time, ready, vdd / 2, rise) - rise),
    }


def main(argv):
    if len(argv) != 2:
        raise MeasureError("usage: measure.py frame|enable|wrong|wrong_all|detector|offset|current")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    path = os.path.join(folder, f"{bench}.txt")

    # frame and wrong address
    if bench == "frame":
        figures = frame_figures(path, vdd)
        print(f"wake = {figures.pop('wake')}")
        print(f"enable_wake = {figures.pop('enable_wake')}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    elif bench == "enable":
        figures = enable_figures(path, vdd)
        print(f"rx_ones = {figures.pop('rx_ones')}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    elif bench in ("wrong", "wrong_all"):
        columns = ["time", "v(wake)", "v(alive)", "v(rx)", "v(clk)", "v(xfe.bb_p)", "v(xfe.bb_n)"]
        if bench == "wrong":
            columns += ["v(xfe.rep)", "v(xfe.sig)"]
        table = read_table(path, columns)
        time, rx, clk = table["time"], table["v(rx)"], table["v(clk)"]
        check_alive(time, table["v(alive)"], vdd, 10.5e-6)
        print(f"wake = {any_high(time, table['v(wake)'], vdd, 10.5e-6)}")

        # first 1 at the earliest edge
        difference = table["v(xfe.bb_p)"] - table["v(xfe.bb_n)"]
        print(f"start_edge_ns = {1e9 * start_edge(time, difference, rx, clk):.2f}")

        # frame 0xE0: bit 4, the first 0, is voted from sample 35
        if bench == "wrong":
            print(f"release_to_vote_ns = {1e9 * vote_margin(time, rx, clk, 5.005e-6, 35):.2f}")
            rx_release = first_crossing(time, rx, 0.6, 5.005e-6, rising=False) - 5.005e-6
            print(f"rx_release_ns = {1e9 * rx_release:.2f}")

            # detector release after the last -20 dBm bit
            output = table["v(xfe.rep)"] - table["v(xfe.sig)"]
            print(f"release_ns = {1e9 * release_time(time, output, 5.0e-6):.2f}")

    # detector output and ripple
    elif bench == "detector":
        figures = detector_figures(path)
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")

    # slicing threshold
    elif bench == "offset":
        table = read_table(path, ["time", "v(rep)", "v(sig)", "v(rx)"])
        difference = table["v(rep)"] - table["v(sig)"]
        value = threshold_mv(table["time"], difference, table["v(rx)"], vdd, 0.525e-6, 0.625e-6)
        print(f"threshold_mv = {value:.4f}")

    # supply current while listening
    elif bench == "current":
        table = read_table(path, ["time", "i(vdd)"])
        supply = -table["i(vdd)"]
        print(f"idd_ma = {1e3 * mean_over(table['time'], supply, 1e-6, 3e-6):.5f}")
    else:
        raise MeasureError(f"unknown bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
