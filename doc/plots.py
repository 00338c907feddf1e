#!/usr/bin/env python3
"""Datasheet plots from the figures of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import agreement  # noqa: E402
import law  # noqa: E402
import measure  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"temp_(-?[0-9.]+)_vdd_([0-9.]+)_sample_([0-9]+)$")
CHAIN = re.compile(r"^chain_m([0-9p]+)dbm_mv$")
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


def staircase_points(table_path):
    """Transistor levels that the characterisation wrote into a parameter table's comments."""
    levels, outputs = [], []
    for line in table_path.read_text().splitlines():
        fields = line.lstrip("#").split()
        if line.startswith("#") and len(fields) == 3:
            try:
                levels.append(float(fields[0]))
                outputs.append(float(fields[1]))
            except ValueError:
                continue
    if len(levels) < 5:
        raise PlotError(f"{table_path}: no staircase levels in its comments")
    return np.array(levels), np.array(outputs)


def plot_transfer(spec, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        folder = spec / "model" / corner
        found = figures(folder / "command.log")
        chain = sorted(
            (-float(match.group(1).replace("p", ".")), value)
            for name, value in found.items()
            for match in [CHAIN.match(name)]
            if match
        )
        expected = len(agreement.BELOW) + len(agreement.COMPARED)
        if len(chain) != expected:
            raise PlotError(f"{folder}: {len(chain)} chain levels, not {expected}")
        levels, outputs = staircase_points(folder / "model.par")
        parameters = law.read_table(str(folder / "model.par"))
        grid = np.linspace(-65.0, -15.0, 101)
        model = 1e3 * np.array([law.transfer_v(level, parameters) for level in grid])
        color = f"C{index}"
        axes.semilogy(grid, model, "-", color=color, linewidth=1, label=f"{corner} model")
        axes.semilogy(levels, outputs, ".", color=color, markersize=4)
        axes.semilogy([c[0] for c in chain], [c[1] for c in chain], "o", color=color,
                      markerfacecolor="none", markersize=5)
    axes.axhline(6.0, color="gray", linestyle=":", linewidth=1)
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("rep - sig (mV)")
    axes.set_title("Detector output: model (lines), staircase (dots), whole chain (circles)",
                   fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "detector_transfer.png")
    plt.close(figure)
    print(f"wrote {out / 'detector_transfer.png'}")


def plot_spread(spec, out):
    found = figures(spec / "spread" / "tt" / "command.log")
    temps, supplies = [-40, 27, 105], [1.08, 1.2, 1.32]
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, vdd in enumerate(supplies):
        values = []
        for temp in temps:
            degrees = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
            name = f"sensitivity_{degrees}c_{vdd:.2f}_dbm".replace(".", "v")
            if name not in found:
                raise PlotError(f"spread log: no {name}")
            values.append(found[name])
        axes.plot(temps, values, "o-", color=f"C{index}", label=f"{vdd:.2f} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("sensitivity (dBm)")
    axes.set_title(f"Model sensitivity at tt, spread {found['spread_db']:.2f} dB", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "sensitivity.png")
    plt.close(figure)
    print(f"wrote {out / 'sensitivity.png'}")


def plot_enable(spec, out):
    folder = spec / "enable" / "tt"
    columns = ["time", "v(en)", "v(ready)", "v(rx)", "v(xfe.rep)", "v(xfe.sig)", "i(vthd)", "i(vtnd)"]
    table = measure.read_table(str(folder / "enable.txt"), columns)
    time = table["time"]
    vdd = 1.2
    _, rise = measure.sleep_window(time, table["v(en)"], vdd)
    keep = (time > rise - 0.3e-6) & (time < rise + 1.5e-6)
    t = 1e6 * (time[keep] - rise)
    figure, axes = plt.subplots(4, 1, figsize=(5.0, 4.6), dpi=100, sharex=True)
    for row, (name, label) in enumerate((("v(en)", "en"), ("v(ready)", "ready"), ("v(rx)", "rx"))):
        axes[row].plot(t, table[name][keep], color="C0")
        axes[row].set_ylabel(label, rotation=0, labelpad=18)
        axes[row].set_ylim(-0.15 * vdd, 1.15 * vdd)
        axes[row].set_yticks([])
    difference = 1e3 * (table["v(xfe.rep)"] - table["v(xfe.sig)"])[keep]
    threshold = 1e6 * (table["i(vthd)"] - table["i(vtnd)"])[keep]
    axes[3].plot(t, np.clip(difference, -10, 10), color="C0", label="rep - sig (mV, clipped)")
    axes[3].plot(t, np.clip(10 * threshold, -1, 10), color="C1", label="threshold current x 10 (uA)")
    axes[3].legend(fontsize=7, loc="lower right")
    axes[3].set_xlabel("time from en rising (us)")
    axes[0].set_title("Enable at tt, no carrier", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "enable.png")
    plt.close(figure)
    print(f"wrote {out / 'enable.png'}")


def plot_listen(spec, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    periods = np.logspace(-4, -1, 61)
    for corner in CORNERS:
        found = figures(spec / "enable" / corner / "post.log")
        average = [measure.listen_average(1e-12 * found["rise_charge_pc"], measure.QUIET_SPAN,
                                          1e-3 * found["on_ma"], 1e-12 * found["fall_charge_pc"],
                                          measure.FALL_SPAN, 1e-6 * found["sleep_ua"], period=period)
                   for period in periods]
        axes.loglog(1e3 * periods, 1e6 * np.array(average), label=corner)
    axes.axhline(40.0, color="C3", linestyle="--", linewidth=1)
    axes.set_xlabel("listening period (ms), one 40 us window in each")
    axes.set_ylabel("average supply current (uA)")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "listen_current.png")
    plt.close(figure)
    print(f"wrote {out / 'listen_current.png'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plot_threshold(args.spec, args.out)
    plot_transfer(args.spec, args.out)
    plot_spread(args.spec, args.out)
    plot_enable(args.spec, args.out)
    plot_listen(args.spec, args.out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, law.FitError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        sys.exit(1)
