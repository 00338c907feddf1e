#!/usr/bin/env python3
"""Detector step for a fixed carrier, from the detector_alone bench."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def carrier_step_mv(path):
    """rep - sig over the last 0.4 us of the 1 to 2 us carrier, less its level before, in mV."""
    table = measure.read_table(path, ["time", "v(rep)", "v(sig)"])
    step, _ = measure.burst_step(table["time"], table["v(rep)"] - table["v(sig)"])
    return 1e3 * step


def main(folder):
    print(f"vdiff_mv = {carrier_step_mv(os.path.join(folder, 'detector_alone.txt')):.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except (measure.MeasureError, ValueError) as error:
        print(f"carrier.py: {error}", file=sys.stderr)
        sys.exit(1)
