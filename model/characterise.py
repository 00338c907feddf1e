#!/usr/bin/env python3
"""Front-end model characterisation"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import time as clock

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import law  # noqa: E402
import measure  # noqa: E402
from law import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

CARRIER = 868e6
PERIOD = 1 / CARRIER

# The staircase steps 10 dB in the square-law region, where the law is a straight line, and 5 dB
# from -45 dBm, where the chain compresses. Each level is a quarter microsecond of carrier, the
# costliest part of the model's CPU time.
LEVELS = "-65,-55,-45,-40,-35,-30,-25,-15"
REST = 0.1e-6
STEP = 0.25e-6
RELEASE = 0.3e-6
EDGE = 5e-9
WINDOW_PERIODS = 43
MAX_STEP = "100p"

# threshold run, as the offset bench makes it, with a shorter rest
RAMP_START = 0.5e-6
RAMP_STOP = 16e-6
CLOCK_PERIOD = 125e-9


class SimulationError(Exception):
    pass


def parse_levels(text):
    """'-65:-15', '-65:-15:5' or '-65,-55,-45' to a rising list of levels in dBm."""
    if "," in text:
        try:
            levels = [float(part) for part in text.split(",")]
        except ValueError:
            raise ValueError(f"levels '{text}' are not numbers")
        if len(levels) < 2 or any(later <= earlier for earlier, later in zip(levels, levels[1:])):
            raise ValueError(f"levels '{text}' do not rise")
        return levels
    parts = text.split(":")
    if len(parts) not in (2, 3):
        raise ValueError(f"levels '{text}' are not FIRST:LAST or FIRST:LAST:STEP")
    first, last = float(parts[0]), float(parts[1])
    step = float(parts[2]) if len(parts) == 3 else 5.0
    if step <= 0 or last <= first:
        raise ValueError(f"levels '{text}' do not rise")
    count = int(round((last - first) / step))
    if abs(first + count * step - last) > 1e-9:
        raise ValueError(f"levels '{text}' do not reach the last level in whole steps")
    return [first + index * step for index in range(count + 1)]


def step_times(levels, step=STEP):
    """Start and end of each carrier step in the staircase."""
    return [(REST + index * step, REST + (index + 1) * step) for index in range(len(levels))]


def envelope_pwl(levels, step=STEP):
    """Envelope source for a staircase from the lowest level, relative to that level's EMF."""
    points = [(0.0, 0.0), (REST, 0.0)]
    for (start, end), level in zip(step_times(levels, step), levels):
        scale = 10 ** ((level - levels[0]) / 20)
        points += [(start + EDGE, scale), (end, scale)]
    points.append((points[-1][0] + EDGE, 0.0))
    return " ".join(f"{time:.6g} {value:.8g}" for time, value in points)


def point_lines(point):
    """Temperature and supply of a grid point, after the corner's own header."""
    if point is None:
        return ""
    temp, vdd = point
    return f".temp {temp:g}\n.param vdd={vdd:g}\n"


def chain_lines(comparator):
    lines = [
        "xchain rf_in iref rep sig bb_p bb_n vdd vdd vdd 0 chain",
        "xroutes bb_p bb_n 0 cmp_routes",
    ]
    if comparator:
        lines.append("xcmp bb_p bb_n clk rx vdd vdd 0 comparator")
    return "\n".join(lines) + "\n"


def staircase_deck(header, netlist, levels, point=None, step=STEP):
    stop = REST + len(levels) * step + RELEASE
    return f"""Lithe-Wake model staircase
.include {header}
{point_lines(point)}.include {netlist}
.include {ROOT}/benches/rfsource.inc
.include {ROOT}/spice/frontend.spice

* Integrate with the trapezoidal rule: at a 100 ps step Gear's damping takes about 0.4 dB off
* the carrier in the Q 15 match, and 0.9 dB off the detector output. Keep the tolerance of
* 1e-4: at ngspice's default of 1e-3 the error on the 1 V hold nodes is about 1 mV, more than the
* output at the lowest levels, and the fit failed at 105 C (design notes).
.option method=trap

* supply and reference
vdd vdd 0 {{vdd}}
iref vdd iref 10u

* carrier steps from {levels[0]:g} to {levels[-1]:g} dBm, then off for the release
venv env 0 pwl({envelope_pwl(levels, step)})
xsource env rf_in rfsource pdbm={levels[0]:g}

* chain up to the baseband stage, which loads the detector as in the front end
{chain_lines(comparator=False)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rep) v(sig) v(xchain.xdet.hold_rep) v(xchain.xdet.hold_sig) v(bb_p) v(bb_n)
tran 100p {stop:.6g} 0 {MAX_STEP}
wrdata staircase.txt v(rep) v(sig) v(xchain.xdet.hold_rep) v(xchain.xdet.hold_sig) v(bb_p) v(bb_n)
.endc
.end
"""


def threshold_deck(header, netlist, point=None, careful=False):
    return f"""Lithe-Wake model threshold
.include {header}
{point_lines(point)}.include {netlist}
.include {ROOT}/benches/rfsource.inc
.include {ROOT}/spice/frontend.spice

* supply, reference and clock
vdd vdd 0 {{vdd}}
iref vdd iref 10u
vclock clock_source 0 pulse(0 {{vdd}} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* chain with the comparator, source connected and silent
venv env 0 0
xsource env rf_in rfsource pdbm=-40
{chain_lines(comparator=True)}
* slow pull on the signal output through 1 Mohm, as the offset bench pulls
bpull pull 0 v=v(rep)-0.06e6*max(time-{RAMP_START:g}, 0)
rpull sig pull 1meg
{".option chgtol=1e-16" if careful else ""}

* stop once rx has risen during the ramp
barmed armed 0 v=(time > {RAMP_START:g}) ? v(rx) : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rep) v(sig) v(rx) v(armed)
stop when v(armed) > 0.9
tran 1n {RAMP_STOP:g} 0 5n
wrdata threshold.txt v(rep) v(sig) v(rx)
.endc
.end
"""


def run_timed(command, folder, log):
    """Run a command into a log; returns its exit code and its own CPU seconds."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_ngspice(folder, deck_name, text, output, fallback=None):
    """Run one deck in its folder; fails on an error, a missing table or a short run.

    A deck with a fallback text is run once more with it after a failure. Returns the wall and
    CPU seconds of all attempts.
    """
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, deck_name)
    log = os.path.join(folder, deck_name.replace(".sp", ".log"))
    table = os.path.join(folder, output)
    start = clock.time()
    cpu = 0.0
    for attempt in (text, fallback):
        if attempt is None:
            break
        with open(deck, "w") as handle:
            handle.write(attempt)
        if os.path.exists(table):
            os.remove(table)
        code, seconds = run_timed(["ngspice", "-b", deck_name], folder, log)
        cpu += seconds
        with open(log) as handle:
            problems = [line for line in handle.read().splitlines()
                        if "rror" in line or "timestep too small" in line or "aborted" in line]
        if code == 0 and not problems and os.path.isfile(table):
            return clock.time() - start, cpu
        detail = problems[0] if problems else f"exit {code}"
        if attempt is text and fallback is not None:
            print(f"characterise: {deck} failed ({detail}), running it again with its fallback options",
                  flush=True)
    raise SimulationError(f"{deck}: {detail} (see {log})")


def run_decks(jobs, decks):
    """Run (folder, name, text, output[, fallback]) decks, at most jobs at once; fails if any fails.

    Returns the wall and CPU seconds of each deck by its folder and name.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_ngspice, *deck): deck for deck in decks}
        failures = []
        seconds = {}
        for future in concurrent.futures.as_completed(futures):
            folder, name = futures[future][:2]
            try:
                seconds[(folder, name)] = future.result()
                wall, cpu = seconds[(folder, name)]
                print(f"characterise: {os.path.join(folder, name)} ran in {wall:.0f} s, {cpu:.0f} s of CPU",
                      flush=True)
            except SimulationError as error:
                failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
    return seconds


def threshold_run(folder, header, netlist, point=None):
    """Threshold deck, with the offset bench's charge tolerance as its fallback."""
    return (folder, "threshold.sp", threshold_deck(header, netlist, point), "threshold.txt",
            threshold_deck(header, netlist, point, careful=True))


# Measurements

def window_mean(time, values, end):
    """Mean over the whole carrier periods that end at the given instant."""
    return measure.mean_over(time, values, end - WINDOW_PERIODS * PERIOD, end)


def sliding_envelope(time, values, grid):
    """Mean over one carrier period ending at each grid instant."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (np.interp(grid, time, integral) - np.interp(grid - PERIOD, time, integral)) / PERIOD


def staircase_levels(table, levels, step=STEP):
    """Rest level and detector step per level, for rep - sig, the hold nodes and the baseband."""
    time = table["time"]
    if time[-1] < REST + len(levels) * step + RELEASE * 0.99:
        raise MeasureError(f"the staircase stops at {time[-1]:g} s")
    output = table["v(rep)"] - table["v(sig)"]
    hold = table["v(xchain.xdet.hold_rep)"] - table["v(xchain.xdet.hold_sig)"]
    baseband = table["v(bb_p)"] - table["v(bb_n)"]
    rest = {name: window_mean(time, values, REST)
            for name, values in (("output", output), ("hold", hold), ("baseband", baseband))}
    steps = {"output": [], "hold": [], "baseband": []}
    for _, end in step_times(levels, step):
        steps["output"].append(window_mean(time, output, end) - rest["output"])
        steps["hold"].append(window_mean(time, hold, end) - rest["hold"])
        steps["baseband"].append(window_mean(time, baseband, end))
    return rest, {name: np.array(values) for name, values in steps.items()}


def threshold_v(table, vdd):
    """Static trip point of the ramp run, in V.

    The first 1 decision comes up to one clock period after the ramp crosses the trip point, so
    the threshold is taken midway between that decision and the one before it.
    """
    time = table["time"]
    difference = table["v(rep)"] - table["v(sig)"]
    first_one = 1e-3 * measure.threshold_mv(time, difference, table["v(rx)"], vdd,
                                            RAMP_START - 0.1e-6, RAMP_START)
    rise = measure.first_rise(time, table["v(rx)"], vdd / 2, RAMP_START)
    if rise - CLOCK_PERIOD < RAMP_START:
        raise MeasureError("rx rose within one clock period of the ramp start")
    rest = measure.value_at(time, difference, RAMP_START - 0.1e-6)
    last_zero = measure.value_at(time, difference, rise - CLOCK_PERIOD) - rest
    return (first_one + last_zero) / 2


def fit_dynamics(table, levels, steady, parameters, step=STEP):
    """Attack, release, output and baseband time constants from the staircase envelopes."""
    time = table["time"]
    grid = np.arange(REST + PERIOD, time[-1], 1e-9)
    rest, _ = staircase_levels(table, levels, step)
    hold_difference = table["v(xchain.xdet.hold_rep)"] - table["v(xchain.xdet.hold_sig)"]
    hold = sliding_envelope(time, hold_difference, grid) - rest["hold"]
    output = sliding_envelope(time, table["v(rep)"] - table["v(sig)"], grid) - rest["output"]
    baseband = sliding_envelope(time, table["v(bb_p)"] - table["v(bb_n)"], grid)

    # the steady target that each instant's carrier holds, delayed by half a period as the envelope is
    target = np.zeros_like(grid)
    for (start, end), level in zip(step_times(levels, step), steady["hold"]):
        target[(grid - PERIOD / 2 >= start) & (grid - PERIOD / 2 < end)] = level
    slope = parameters["detector_slope_v"]
    rising = grid < REST + len(levels) * step
    falling = ~rising

    def attack_cost(tau):
        model = law.detector_response(grid, target, 0.0, slope, tau, 1e-9)
        return float(np.mean((model[rising] - hold[rising]) ** 2))

    attack = law.golden_search(attack_cost, 1e-10, 1e-6)

    def release_cost(tau):
        model = law.detector_response(grid, target, 0.0, slope, attack, tau)
        return float(np.mean((model[falling] - hold[falling]) ** 2))

    release = law.golden_search(release_cost, 1e-10, 1e-5)

    def output_cost(tau):
        model = law.lowpass_response(grid, hold, tau)
        return float(np.mean((model - output) ** 2))

    output_tau = law.golden_search(output_cost, 1e-11, 1e-6)

    gain, limit = parameters["baseband_gain"], parameters["baseband_limit_v"]
    centre = parameters["baseband_centre_v"]
    static = np.array([law.baseband_static_v(value, gain, limit, centre) for value in output])

    def baseband_cost(tau):
        model = law.lowpass_response(grid, static, tau)
        return float(np.mean((model - baseband) ** 2))

    baseband_tau = law.golden_search(baseband_cost, 1e-11, 1e-6)
    return {"attack_tau_s": attack, "release_tau_s": release, "output_tau_s": output_tau,
            "baseband_tau_s": baseband_tau}


def fit_baseband(output, baseband, rest_baseband):
    """Gain, limit and centre of the baseband stage, from its output at each level and at rest.

    For each trial limit, atanh(baseband / limit) is fitted by a line in the detector output
    over the levels well inside the limit, and the limit with the least error over all levels
    is kept.
    """
    output = np.concatenate(([0.0], output))
    baseband = np.concatenate(([rest_baseband], baseband))
    largest = float(np.max(np.abs(baseband)))
    best = None
    for limit in largest * np.geomspace(0.98, 2.0, 200):
        ratio = baseband / limit
        usable = np.abs(ratio) < 0.9
        if usable.sum() < 2:
            continue
        slope, intercept = np.polyfit(output[usable], np.arctanh(ratio[usable]), 1)
        cost = float(np.mean((limit * np.tanh(slope * output + intercept) - baseband) ** 2))
        if best is None or cost < best[0]:
            best = (cost, limit, slope, intercept)
    if best is None:
        raise FitError("fewer than two baseband levels lie inside its limit")
    _, limit, slope, intercept = best
    if slope <= 0:
        raise FitError("the baseband output does not rise with the detector output")
    return {"baseband_gain": float(slope * limit), "baseband_limit_v": float(limit),
            "baseband_centre_v": float(-intercept / slope)}


def characterise(folder, header, netlist, levels, vdd, point=None, jobs=2, step=STEP):
    """Simulate, fit and write folder/model.par; returns the parameters and the measurements."""
    os.makedirs(folder, exist_ok=True)
    seconds = run_decks(jobs, [
        (folder, "staircase.sp", staircase_deck(header, netlist, levels, point, step), "staircase.txt"),
        threshold_run(folder, header, netlist, point),
    ])
    return fit_folder(folder, levels, vdd, step), seconds


def fit_folder(folder, levels, vdd, step=STEP):
    columns = ["time", "v(rep)", "v(sig)", "v(xchain.xdet.hold_rep)", "v(xchain.xdet.hold_sig)",
               "v(bb_p)", "v(bb_n)"]
    table = measure.read_table(os.path.join(folder, "staircase.txt"), columns)
    rest, steady = staircase_levels(table, levels, step)
    parameters, errors = law.fit_law(levels, steady["output"])
    parameters.update(fit_baseband(steady["output"], steady["baseband"], rest["baseband"]))
    parameters.update(fit_dynamics(table, levels, steady, parameters, step))
    threshold_table = measure.read_table(os.path.join(folder, "threshold.txt"),
                                         ["time", "v(rep)", "v(sig)", "v(rx)"])
    parameters["threshold_v"] = threshold_v(threshold_table, vdd)
    comments = [f"fitted from a staircase of {levels[0]:g} to {levels[-1]:g} dBm",
                "level_dbm output_mv fit_error_db"]
    comments += [f"{level:g} {1e3 * value:.4f} {error:+.3f}"
                 for level, value, error in zip(levels, steady["output"], errors)]
    law.write_table(os.path.join(folder, "model.par"), parameters, comments)
    return {"parameters": parameters, "levels": levels, "output_v": steady["output"],
            "fit_error_db": errors, "rest": rest}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the front-end model")
    parser.add_argument("--levels", default=LEVELS, help="FIRST:LAST[:STEP] or a list with commas, in dBm")
    parser.add_argument("--out", required=True, help="folder for the decks and model.par")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=None, help="supply, default the corner's")
    parser.add_argument("--temp", type=float, default=None, help="temperature, default the corner's")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step", type=float, default=STEP, help="staircase step in s")
    args = parser.parse_args(argv)

    if not args.header or not args.netlist:
        raise SimulationError("no header or netlist: run under signoff or give --header and --netlist")
    for path in (args.header, args.netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: no such file")
    levels = parse_levels(args.levels)
    point = None
    if args.vdd is not None or args.temp is not None:
        if args.vdd is None or args.temp is None:
            raise SimulationError("--vdd and --temp go together")
        point = (args.temp, args.vdd)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise SimulationError("no supply: set SIGNOFF_VDD or give --vdd")

    folder = os.path.abspath(args.out)
    header, netlist = os.path.abspath(args.header), os.path.abspath(args.netlist)
    print(f"characterise: staircase {levels[0]:g} to {levels[-1]:g} dBm in {folder}", flush=True)
    result, _ = characterise(folder, header, netlist, levels, vdd, point, args.jobs, args.step)
    for name in law.NAMES:
        print(f"characterise: {name} {result['parameters'][name]:.6g}")
    print(f"characterise: wrote {os.path.join(folder, 'model.par')}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, FitError, ValueError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        sys.exit(1)
