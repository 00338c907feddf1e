#!/usr/bin/env python3
"""Model sensitivity over supply and temperature"""

import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import agreement  # noqa: E402
import characterise  # noqa: E402
from characterise import SimulationError  # noqa: E402
from law import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

TEMPERATURES = (-40, 27, 105)
SUPPLIES = (1.08, 1.2, 1.32)
LEVELS = "-65:-40"
STEP = 0.2e-6
RESOLUTION_DB = 0.25


def point_name(temp, vdd):
    """-40 C and 1.08 V to m40c_1v08."""
    degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{degrees}c_{vdd:.2f}".replace(".", "v")


def bisect(wakes, low, high, resolution=RESOLUTION_DB):
    """Lowest power that wakes, to the resolution, between a level that does not and one that does.

    The loop runs a fixed count, found from the range and the resolution.
    """
    if not high > low or not resolution > 0:
        raise ValueError(f"bad range {low:g} to {high:g} dB")
    if wakes(low):
        raise MeasureError(f"the model wakes at {low:g} dBm, the lowest characterised level")
    if not wakes(high):
        raise MeasureError(f"the model does not wake at {high:g} dBm, the highest characterised level")
    for _ in range(math.ceil(math.log2((high - low) / resolution))):
        middle = (low + high) / 2
        if wakes(middle):
            high = middle
        else:
            low = middle
    return high


def spread(values):
    """Largest less smallest, and which ones they are."""
    if len(values) < 2:
        raise ValueError("a spread needs two values")
    names = sorted(values, key=values.get)
    return values[names[-1]] - values[names[0]], names[0], names[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model sensitivity spread over supply and temperature")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise SimulationError(f"{name} is not set: run under signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    root = os.environ["SIGNOFF_DIR"]
    levels = characterise.parse_levels(LEVELS)
    points = [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]

    # Characterise the nine points, staircases first since they take longest
    print(f"spread: nine staircases of {LEVELS} dBm and threshold runs, {args.jobs} at a time", flush=True)
    decks = []
    for point in points:
        folder = os.path.join(root, point_name(*point))
        decks.append((folder, "staircase.sp",
                      characterise.staircase_deck(header, netlist, levels, point, STEP), "staircase.txt"))
    for point in points:
        decks.append(characterise.threshold_run(os.path.join(root, point_name(*point)), header, netlist, point))
    characterise.run_decks(args.jobs, decks)

    # Fit each point and find its sensitivity
    program = agreement.wake_program(root)
    sensitivity = {}
    for temp, vdd in points:
        name = point_name(temp, vdd)
        folder = os.path.join(root, name)
        characterise.fit_folder(folder, levels, vdd, STEP)
        table = os.path.join(folder, "model.par")
        sensitivity[name] = bisect(lambda dbm: agreement.wakes(program, table, dbm), levels[0], levels[-1])
        print(f"sensitivity_{name}_dbm = {sensitivity[name]:.3f}", flush=True)

    width, lowest, highest = spread(sensitivity)
    print(f"spread: best at {lowest}, worst at {highest}")
    print(f"lowest_level_dbm = {levels[0]:g}")
    print(f"spread_db = {width:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, FitError, ValueError, OSError) as error:
        print(f"spread.py: {error}", file=sys.stderr)
        sys.exit(1)
