#!/usr/bin/env python3
"""Figures of the supply-ripple bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import MeasureError, any_high, check_alive, mean_over, read_table, wake_flag  # noqa: E402

SETTLE = 1e-6
END = 10.5e-6


def rising_edges(time, clock, level, after):
    """Times at which the clock rises through level after the given instant."""
    keep = time >= after
    t, v = time[keep], clock[keep]
    above = v > level
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        edges.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return np.array(edges)


def ones_count(time, clock, rx, vdd, after, until):
    """Count the rising clock edges in a window at which rx reads 1, and the edges in all."""
    if until > time[-1]:
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {until:g} s")
    edges = rising_edges(time, clock, vdd / 2, after)
    edges = edges[edges <= until]
    if len(edges) == 0:
        raise MeasureError(f"no rising clock edge between {after:g} and {until:g} s")
    samples = np.interp(edges, time, rx)
    return int(np.sum(samples > vdd / 2)), len(edges)


def ripple_amplitude(time, values, start, stop):
    """Half the peak-to-peak swing over a window."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s does not fit the run")
    inside = values[(time >= start) & (time <= stop)]
    return float(np.max(inside) - np.min(inside)) / 2


def excursion(time, values, start, stop):
    """Highest value over a window, less the window's time average."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s does not fit the run")
    inside = values[(time >= start) & (time <= stop)]
    return float(np.max(inside)) - mean_over(time, values, start, stop)


def tone_amplitude(time, values, frequency, start, stop):
    """Amplitude of the component at one frequency, over the whole periods that fit the window."""
    periods = int(np.floor((stop - start) * frequency))
    if start < time[0] or stop > time[-1] or periods < 1:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no whole period or does not fit the run")
    grid = start + np.arange(64 * periods) / (64 * frequency)
    samples = np.interp(grid, time, values)
    phase = 2 * np.pi * frequency * grid
    cosine = 2 * np.mean(samples * np.cos(phase))
    sine = 2 * np.mean(samples * np.sin(phase))
    return float(np.hypot(cosine, sine))


def ripple_frequency(environment):
    text = environment.get("SIGNOFF_RIPPLE_MHZ")
    if text is None:
        raise MeasureError("SIGNOFF_RIPPLE_MHZ is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_RIPPLE_MHZ is not a number: {text}")
    if value <= 0:
        raise MeasureError(f"SIGNOFF_RIPPLE_MHZ must be positive, not {text}")
    return 1e6 * value


def carrier_flag(environment):
    text = environment.get("SIGNOFF_CARRIER")
    if text is None:
        raise MeasureError("SIGNOFF_CARRIER is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CARRIER is not a number: {text}")
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_CARRIER must be 0 or 1, not {text}")
    return int(value)


def figures(path, vdd, carrier, frequency):
    names = ["time", "v(wake)", "v(alive)", "v(rx)", "v(clk)", "v(vdd)", "v(xfe.rep)", "v(xfe.sig)"]
    table = read_table(path, names)
    time = table["time"]
    check_alive(time, table["v(alive)"], vdd, END)

    # supply at the pin: the ripple tone, and the whole swing with the clock's kicks
    result = {
        "pin_ripple_mv": 1e3 * tone_amplitude(time, table["v(vdd)"], frequency, SETTLE, END),
        "pin_swing_mv": 1e3 * ripple_amplitude(time, table["v(vdd)"], SETTLE, END),
    }

    # quiet receiver: every sample must be 0, and the detector difference stays under the threshold
    if carrier == 0:
        difference = table["v(xfe.rep)"] - table["v(xfe.sig)"]
        result["detector_rise_mv"] = 1e3 * excursion(time, difference, SETTLE, END)
        ones, samples = ones_count(time, table["v(clk)"], table["v(rx)"], vdd, SETTLE, END)
        result["ones"] = ones
        result["samples"] = samples
        result["wake"] = any_high(time, table["v(wake)"], vdd, END)

    # frame 0xF5: wake in its window
    else:
        result["wake"] = wake_flag(time, table["v(wake)"], vdd, 9.5e-6, END)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    carrier = carrier_flag(os.environ)
    frequency = ripple_frequency(os.environ)
    print(f"ripple.py: reading {folder}/ripple.txt, carrier {carrier}, ripple {frequency / 1e6:g} MHz",
          file=sys.stderr)
    for name, value in figures(os.path.join(folder, "ripple.txt"), vdd, carrier, frequency).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, ValueError) as error:
        print(f"ripple.py: {error}", file=sys.stderr)
        sys.exit(1)
