#!/usr/bin/env python3
"""Model against transistors at one corner"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import characterise  # noqa: E402
import law  # noqa: E402
import measure  # noqa: E402
from characterise import SimulationError  # noqa: E402
from law import FitError  # noqa: E402
from measure import MeasureError  # noqa: E402

CHARACTERISED = characterise.LEVELS
CHAIN_STEP = 0.25e-6
CHAIN_RELEASE = 0.3e-6
WAKE_DBM = -45.0

# The row's levels lie mostly between the points of the fitted staircase, so that the comparison
# reads the law and not the fit's own residual. The levels below -45 dBm reach the sensitivities
# that the spread bench finds, and are printed, not judged.
COMPARED = [-45.0, -42.5, -37.5, -32.5, -27.5, -22.5, -20.0]
BELOW = [-55.0, -50.0]
MODEL_GRID = (-55.0, -20.0, 2.5)


def level_name(level):
    """-45 to m45, -47.5 to m47p5."""
    text = f"{abs(level):g}".replace(".", "p")
    return ("m" if level < 0 else "") + text


def chain_deck(levels):
    stop = characterise.REST + len(levels) * CHAIN_STEP + CHAIN_RELEASE
    return f"""Lithe-Wake whole chain transfer
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/frontend.spice
.include {ROOT}/benches/rfsource.inc

* same integration as the characterisation staircase
.option method=trap

* supply, reference and clock
vdd vdd 0 {{vdd}}
iref vdd iref 10u
vclock clock_source 0 pulse(0 {{vdd}} 0 2n 2n 60.5n 125n)
rclock clock_source clk 1k

* carrier steps from {levels[0]:g} to {levels[-1]:g} dBm
venv env 0 pwl({characterise.envelope_pwl(levels, CHAIN_STEP)})
xsource env rf_in rfsource pdbm={levels[0]:g}
xfe rf_in iref clk vdd vdd rx vdd 0 frontend

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xfe.rep) v(xfe.sig)
tran 100p {stop:.6g} 0 {characterise.MAX_STEP}
wrdata chain.txt v(xfe.rep) v(xfe.sig)
.endc
.end
"""


def chain_levels(path, levels):
    """rep - sig per level of the whole-chain run, less its rest level, in V."""
    table = measure.read_table(path, ["time", "v(xfe.rep)", "v(xfe.sig)"])
    time = table["time"]
    if time[-1] < (characterise.REST + len(levels) * CHAIN_STEP + CHAIN_RELEASE) * 0.999:
        raise MeasureError(f"{path}: the run stops at {time[-1]:g} s")
    difference = table["v(xfe.rep)"] - table["v(xfe.sig)"]
    rest = characterise.window_mean(time, difference, characterise.REST)
    steps = np.array([characterise.window_mean(time, difference, end) - rest
                      for _, end in characterise.step_times(levels, CHAIN_STEP)])
    return steps, time, difference - rest


def chain_release(time, difference, carrier_end, threshold):
    """Time from the carrier's end until rep - sig, less its rest level, falls below threshold."""
    return measure.first_crossing(time, difference, threshold, carrier_end, rising=False) - carrier_end


def compile_model(folder, name, sources):
    target = os.path.join(folder, f"{name}.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog {name}: {result.stderr.strip()}")
    return target


def run_vvp(program, arguments):
    result = subprocess.run(["vvp", "-n", program] + arguments, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "FATAL" in result.stderr:
        raise SimulationError(f"vvp {os.path.basename(program)}: {(result.stdout + result.stderr).strip()}")
    return result.stdout


def parse_release(text, level):
    """Model release time after a level, from the transfer bench's lines, in s."""
    for line in text.splitlines():
        if not line.startswith("release_dbm"):
            continue
        match = re.match(r"^release_dbm (\S+) release_ns (\S+)$", line.strip())
        try:
            if round(float(match.group(1)), 3) == round(level, 3):
                release = 1e-9 * float(match.group(2))
                if release < 0:
                    raise MeasureError(f"the model did not release below the threshold after {level:g} dBm")
                return release
        except (AttributeError, ValueError):
            raise MeasureError(f"garbled line from the transfer bench: {line.strip()}")
    raise MeasureError(f"the model gave no release after {level:g} dBm")


def parse_transfer(text, levels):
    """Model output per level from the transfer bench's lines; fails on a missing level."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("level_dbm"):
            continue
        match = re.match(r"^level_dbm (\S+) output_mv (\S+)$", line.strip())
        try:
            found[round(float(match.group(1)), 3)] = 1e-3 * float(match.group(2))
        except (AttributeError, ValueError):
            raise MeasureError(f"garbled line from the transfer bench: {line.strip()}")
    missing = [level for level in levels if round(level, 3) not in found]
    if missing:
        raise MeasureError(f"the model gave no output at {', '.join(f'{level:g}' for level in missing)} dBm")
    return np.array([found[round(level, 3)] for level in levels])


def parse_wake(text):
    match = re.search(r"^wake = ([01])$", text, re.MULTILINE)
    if not match:
        raise MeasureError("the wake bench printed no wake figure")
    return int(match.group(1))


def model_transfer(folder, parameters_path, grid):
    """The transfer bench's printout over a grid of first, last and step in dBm."""
    program = compile_model(folder, "transfer", [os.path.join(HERE, "frontend.sv"),
                                                 os.path.join(HERE, "transfer_tb.sv")])
    first, last, step = grid
    return run_vvp(program, [f"+parameters={parameters_path}", f"+first={first:g}",
                             f"+last={last:g}", f"+step={step:g}"])


def wake_program(folder):
    return compile_model(folder, "wake", [os.path.join(HERE, "frontend.sv"),
                                          os.path.join(ROOT, "rtl", "correlator.sv"),
                                          os.path.join(HERE, "wake_tb.sv")])


def wakes(program, parameters_path, dbm, period_ns=125.0):
    return parse_wake(run_vvp(program, [f"+parameters={parameters_path}", f"+dbm={dbm:.4f}",
                                        f"+period={period_ns:g}"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the front-end model with transistors")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise SimulationError(f"{name} is not set: run under signoff")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    characterised = characterise.parse_levels(CHARACTERISED)
    chained = sorted(BELOW + COMPARED)

    # Run the staircase and the whole chain side by side, then the threshold run
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"model: staircase at {', '.join(f'{level:g}' for level in characterised)} dBm, threshold run "
          f"and whole chain at {', '.join(f'{level:g}' for level in chained)} dBm", flush=True)
    characterise.run_decks(args.jobs, [
        (folder, "staircase.sp", characterise.staircase_deck(header, netlist, characterised), "staircase.txt"),
        (folder, "chain.sp", chain_deck(chained), "chain.txt"),
        characterise.threshold_run(folder, header, netlist),
    ])

    # Fit the table and run the model
    result = characterise.fit_folder(folder, characterised, vdd)
    parameters_path = os.path.join(folder, "model.par")
    print(f"model: wrote {parameters_path}", flush=True)
    text = model_transfer(folder, parameters_path, MODEL_GRID)
    model_v = parse_transfer(text, chained)
    chain_v, time, difference = chain_levels(os.path.join(folder, "chain.txt"), chained)

    # Compare level by level, the row over -45 to -20 dBm and a printed figure from -55 dBm
    errors = law.error_db(model_v, chain_v)
    for level, model, chain, error in zip(chained, model_v, chain_v, errors):
        name = level_name(level)
        print(f"chain_{name}dbm_mv = {1e3 * chain:.4f}")
        print(f"model_{name}dbm_mv = {1e3 * model:.4f}")
        print(f"error_{name}dbm_db = {error:.4f}")
    row = [chained.index(level) for level in COMPARED]
    worst, _ = law.worst_error_db(model_v[row], chain_v[row])
    print(f"transfer_error_db = {worst:.4f}")
    print(f"transfer_error_55dbm_db = {law.worst_error_db(model_v, chain_v)[0]:.4f}")
    threshold = result["parameters"]["threshold_v"]
    print(f"threshold_mv = {1e3 * threshold:.4f}")
    print(f"fit_error_db = {float(np.max(np.abs(result['fit_error_db']))):.4f}")
    print(f"lowest_level_dbm = {characterised[0]:g}")

    # Release below the threshold after the last level, -20 dBm
    carrier_end = characterise.step_times(chained, CHAIN_STEP)[-1][1]
    chain_ns = 1e9 * chain_release(time, difference, carrier_end, threshold)
    model_ns = 1e9 * parse_release(text, chained[-1])
    print(f"release_chain_ns = {chain_ns:.2f}")
    print(f"release_model_ns = {model_ns:.2f}")
    print(f"release_error_ns = {model_ns - chain_ns:.2f}")

    # Frame 0xF5 at -45 dBm through the correlator
    program = wake_program(folder)
    print(f"wake_45dbm = {wakes(program, parameters_path, WAKE_DBM)}")

    # Frame 0xF5 at -40 dBm with the clock 5 % fast and 5 % slow
    for name, period_ns in (("fast", 125.0 / 1.05), ("slow", 125.0 * 1.05)):
        print(f"wake_clock_{name} = {wakes(program, parameters_path, -40.0, period_ns)}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, FitError, ValueError, OSError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        sys.exit(1)
