#!/usr/bin/env python3
"""Datasheet plots from the figures of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"temp_(-?[0-9.]+)_vdd_([0-9.]+)_sample_([0-9]+)$")
CORNERS = ["tt", "slow", "slow_cold", "fast"]


class PlotError(Exception):
    pass


def figures(path):
    """Every 'name = number' line of a log."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def threshold_samples(spec):
    """Threshold of every mismatch sample, by supply and temperature point."""
    points = {}
    for folder in sorted((spec / "offset").iterdir()):
        match = SAMPLE.search(folder.name)
        if not match:
            continue
        temp, vdd = float(match.group(1)), float(match.group(2))
        value = figures(folder / "post.log").get("threshold_mv")
        if value is None:
            raise PlotError(f"{folder}: no threshold_mv")
        points.setdefault((temp, vdd), []).append(value)
    if len(points) != 4:
        raise PlotError(f"{spec}/offset: {len(points)} supply and temperature points, not 4")
    return points


def plot_threshold(spec, out):
    points = threshold_samples(spec)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, ((temp, vdd), values) in enumerate(sorted(points.items())):
        axes.plot([index] * len(values), values, "o", markersize=3, alpha=0.6, color="C0")
        mean = sum(values) / len(values)
        sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
        axes.errorbar(index + 0.25, mean, yerr=3 * sigma, fmt="s", color="C1", capsize=4)
    axes.axhline(2.0, color="C3", linestyle="--", linewidth=1)
    axes.axhline(10.0, color="C3", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(points)))
    axes.set_xticklabels([f"{temp:g} C\n{vdd:g} V" for temp, vdd in sorted(points)])
    axes.set_ylabel("threshold (mV)")
    axes.set_title("Slicing threshold, 30 samples and mean +/- 3 sigma", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "threshold.png")
    plt.close(figure)
    print(f"wrote {out / 'threshold.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_threshold(args.spec, args.out)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
