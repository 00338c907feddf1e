#!/usr/bin/env python3
"""Comparator trip point by mismatch group"""

import argparse
import concurrent.futures
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "comparator.spice")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")

# Matched groups of the comparator, by instance name. Every mismatched device of the netlist
# must fall in one group, so that "all" is their union. The first cut's names stay listed, so
# that its netlist can still be run with --netlist.
GROUPS = {
    "input pair": ["xinp", "xinn"],
    "latch input pair": ["xin2p", "xin2n"],
    "latch nmos": ["xlatn1", "xlatn2"],
    "latch pmos": ["xlatp1", "xlatp2"],
    "reset switches": ["xrst1", "xrst2", "xrst3", "xrst4", "xrst5", "xrst6"],
    "output inverters": ["xbon1", "xbop1", "xbon2", "xbop2", "xbpn1", "xbpp1", "xbpn2", "xbpp2"],
    "sr latch": ["xna1", "xna2", "xpa1", "xpa2", "xnb1", "xnb2", "xpb1", "xpb2",
                 "xrxn1", "xrxp1", "xdmn", "xdmp", "xrxn2", "xrxp2"],
    "clock and tail": ["xckn1", "xckp1", "xckn2", "xckp2", "xckn3", "xckp3", "xtail",
                       "xtail1", "xtail2", "xstop1", "xstop2"],
}
MISMATCHED = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

CORNERS = {
    "tt": ("mos_tt", "typ"),
    "ss": ("mos_ss", "wcs"),
    "ff": ("mos_ff", "bcs"),
}

PERIOD = 125e-9
RAMP_START = 0.75e-6


class OperatingPointError(MeasureError):
    pass


def comparator_lines(netlist):
    """The words of each element line inside the comparator subcircuit, comments dropped."""
    inside = False
    for line in netlist.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "comparator":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            yield words


def devices(netlist):
    """Instance names and models of the mismatched devices in the comparator subcircuit."""
    found = []
    for words in comparator_lines(netlist):
        if words[0].lower().startswith("x"):
            model = next((word for word in words[1:] if word in MISMATCHED), None)
            if model is not None:
                found.append((words[0].lower(), model))
    if not found:
        raise MeasureError("no mismatched device in subcircuit comparator")
    return found


def value(text):
    """A SPICE number with an optional scale suffix, such as 0.5u or 2.72p."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    try:
        if text and text[-1] in scales:
            return float(text[:-1]) * scales[text[-1]]
        return float(text)
    except ValueError:
        raise MeasureError(f"not a number: {text}") from None


def mos_signatures(netlist):
    """Instance name to (model, gate, drain and source, bulk, finger width in nm, length in nm)
    for every MOS in the comparator subcircuit."""
    found = {}
    for words in comparator_lines(netlist):
        if len(words) < 6 or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in params or "l" not in params:
            raise MeasureError(f"{words[0]}: no w or l")
        fingers = int(params.get("ng", "1"))
        drain, gate, source, bulk = words[1:5]
        found[words[0].lower()] = (words[5], gate, frozenset((drain, source)), bulk,
                                   round(value(params["w"]) / fingers * 1e9), round(value(params["l"]) * 1e9))
    return found


def extracted_names(netlist, schematic):
    """Schematic instance for each MOS of an extracted netlist, matched by model, nets and finger
    size; None for a dummy whose terminals are all one net."""
    by_signature = {}
    for name, signature in mos_signatures(schematic).items():
        by_signature.setdefault(signature, []).append(name)
    names = {}
    for name, signature in mos_signatures(netlist).items():
        model, gate, ends, bulk, _, _ = signature
        candidates = by_signature.get(signature, [])
        if not candidates and ends == frozenset([gate]) and gate == bulk:
            names[name] = None
            continue
        if len(candidates) != 1:
            raise MeasureError(f"{name}: {len(candidates)} schematic devices have its nets and size")
        names[name] = candidates[0]
    return names


def group_members(netlist, schematic=None):
    """Devices of each group present in the netlist; fails on a device in no group.

    An extracted netlist's devices are named through the schematic. Shorted dummies join only
    the group "all".
    """
    names = [name for name, _ in devices(netlist)]
    known = {name for members in GROUPS.values() for name in members}
    if schematic is not None and any(name not in known for name in names):
        source = extracted_names(netlist, schematic)
        missing = [name for name in names if name not in source]
        if missing:
            raise MeasureError(f"devices that are no MOS of the schematic: {', '.join(missing)}")
    else:
        source = {name: name for name in names}
    loose = [name for name in names if source[name] is not None and source[name] not in known]
    if loose:
        raise MeasureError(f"devices in no group: {', '.join(loose)}")
    members = {group: [name for member in GROUPS[group] for name in names if source[name] == member]
               for group in GROUPS}
    members = {group: names_ for group, names_ in members.items() if names_}
    members["all"] = names
    return members


def matched_copy(netlist, keep):
    """The netlist with mm_ok=0 on every mismatched device whose instance is not kept."""
    lines = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "comparator":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower() not in keep and any(w in MISMATCHED for w in words[1:]):
            body, _, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(seed, corner, vdd, temp, vcm, start, slope, stop, tight):
    """Trip-point bench: the comparator driven as the baseband drives it, and a slow ramp."""
    mos, passive = CORNERS[corner]
    models = os.path.join(MODELS, "models")
    direction = 1 if slope > 0 else -1
    charge = " chgtol=1e-16" if tight else ""
    return f"""Comparator trip point
.lib {models}/cornerMOSlv.lib {mos}_mismatch
.lib {models}/cornerRES.lib res_{passive}_mismatch
.lib {models}/cornerCAP.lib cap_{passive}_mismatch
.option seed={seed} method=gear reltol=1e-4{charge}
.temp {temp}
.param vdd={vdd} vcm={vcm}
.include comparator.spice

* supply
vdd vdd 0 {{vdd}}

* clock through a source impedance
vclock clock_source 0 pulse(0 {{vdd}} 0 2n 2n 60.5n {PERIOD})
rclock clock_source clk 1k

* differential ramp at the baseband's Thevenin source
bramp ramp 0 v={start}+{slope}*max(time-{RAMP_START}, 0)
bsourcep sourcep 0 v=vcm+0.5*v(ramp)
bsourcen sourcen 0 v=vcm-0.5*v(ramp)

* baseband second-stage loads and hold capacitors, kept matched
xloadp sourcep inp 0 rppd w=1u l=24u b=12 mm_ok=0
xloadn sourcen inn 0 rppd w=1u l=24u b=12 mm_ok=0
xholdp inp 0 cap_cmim w=12u l=12u mm_ok=0
xholdn inn 0 cap_cmim w=12u l=12u mm_ok=0
xwirep inp 0 cparasitic c=15f
xwiren inn 0 cparasitic c=15f

xdut inp inn clk rx vdd 0 comparator
.nodeset v(inp)={{vcm}} v(inn)={{vcm}}
xwirerx rx 0 cparasitic c=10f

* stop once rx has changed during the ramp
barmed armed 0 v=(time > {RAMP_START}) ? {"v(rx)" if direction > 0 else "(vdd - v(rx))"} : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ramp) v(clk) v(rx) v(inp) v(inn) i(vdd) v(armed)
stop when v(armed) > {0.9 * vdd}
tran 5n {stop} 0 5n
wrdata trip.txt v(ramp) v(clk) v(rx) v(inp) v(inn) i(vdd)
.endc
.end
"""


def falling_edges(time, clock, level):
    """Times at which the clock falls through level."""
    above = clock > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], clock[index], clock[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def trip(time, ramp, clock, rx, vdd, ramp_start, rising=True):
    """Ramp value at the switching decision and the decision delay.

    The trip is the midpoint of the ramp at the last decision before rx changed and at the
    decision that changed it, so a ramp of one step per clock reads without bias.
    """
    level = vdd / 2
    change = measure.first_rise(time, rx if rising else vdd - rx, level, ramp_start)
    edges = falling_edges(time, clock, level)
    edges = edges[edges < change]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges before rx changed")
    delay = change - edges[-1]
    if delay > PERIOD:
        raise MeasureError(f"rx changed {delay:g} s after the last falling clock edge")
    value = 0.5 * (measure.value_at(time, ramp, edges[-1]) + measure.value_at(time, ramp, edges[-2]))
    return value, delay


def statistics(values):
    """Mean and sample sigma; fewer than two values cannot give a sigma."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a sigma needs two or more finite values")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def worst(values):
    """Largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


def simulate(folder, netlist, seed, options, start, slope, stop):
    """One transient; a run that ngspice cannot finish, or whose operating point failed, is
    repeated once with a tight charge tolerance."""
    rising = slope > 0
    for tight in (False, True):
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck(seed, options.corner, options.vdd, options.temp, options.vcm, start, slope, stop, tight))
        table_path = os.path.join(folder, "trip.txt")
        if os.path.exists(table_path):
            os.remove(table_path)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        with open(os.path.join(folder, "run.log")) as log:
            text = log.read()
        if result.returncode != 0 or "aborted" in text or "Timestep too small" in text:
            continue
        try:
            return read_trip(table_path, options.vdd, rising)
        except OperatingPointError:
            if tight:
                raise
    raise MeasureError(f"{folder}: ngspice did not finish (see run.log)")


def read_trip(path, vdd, rising):
    """Trip in V, decision delay in s and supply current in A from one run's table."""
    table = measure.read_table(path, ["time", "v(ramp)", "v(clk)", "v(rx)", "v(inp)", "v(inn)", "i(vdd)"])

    # A failed operating point runs on silently from nonsense node voltages. The first reset
    # edge may kick the inputs above vdd, so the check starts after it has settled.
    settled = table["time"] >= RAMP_START - 4 * PERIOD
    for name in ("v(inp)", "v(inn)", "v(rx)"):
        values = table[name][settled]
        if np.min(values) < -0.3 or np.max(values) > vdd + 0.3:
            raise OperatingPointError(f"{path}: {name} leaves the supply range, the operating point failed")
    value, delay = trip(table["time"], table["v(ramp)"], table["v(clk)"], table["v(rx)"], vdd,
                        RAMP_START, rising)
    current = -measure.mean_over(table["time"], table["i(vdd)"], RAMP_START - 4 * PERIOD, RAMP_START)
    return value, delay, current


def run_one(folder, netlist, seed, options):
    """Find the trip with a fast ramp, then again with a slow ramp across a window around it.

    Returns the trip in mV, the decision delay in ns and the mean supply current in uA.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "comparator.spice"), "w") as handle:
        handle.write(netlist)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        for model in ("psp103.osdi", "r3_cmc.osdi"):
            handle.write(f"osdi '{os.path.join(MODELS, 'osdi', model)}'\n")
    sign = 1 if options.direction == "up" else -1
    span, window = 1e-3 * options.span, 1e-3 * options.window

    # sweep the whole span quickly
    coarse_slope = 16 * options.slope
    stop = RAMP_START + 2 * span / coarse_slope + 2 * PERIOD
    coarse, _, _ = simulate(folder, netlist, seed, options, -sign * span, sign * coarse_slope, stop)

    # sweep slowly around it, once more over a wider window if the trip lay outside
    for width in (window, 4 * window):
        stop = RAMP_START + 2 * width / options.slope + 2 * PERIOD
        try:
            value, delay, current = simulate(folder, netlist, seed, options, coarse - sign * width,
                                             sign * options.slope, stop)
            break
        except MeasureError:
            if width != window:
                raise
    return 1e3 * value, 1e9 * delay, 1e6 * current


def main(argv):
    parser = argparse.ArgumentParser(description="comparator trip point by mismatch group")
    parser.add_argument("--netlist", default=os.environ.get("COMPARATOR_NETLIST", SCHEMATIC),
                        help="the cell to run, such as build/extracted/comparator.spice")
    parser.add_argument("--schematic", default=SCHEMATIC, help="names an extracted netlist's devices")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "comparator_offset"))
    parser.add_argument("--samples", type=int, default=30, help="seeds 1 to N; 0 runs one sample without mismatch")
    parser.add_argument("--groups", default=None, help="comma-separated groups, default all")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vcm", type=float, default=1.0, help="input common mode, V")
    parser.add_argument("--span", type=float, default=30, help="ramp starts this far from 0, mV")
    parser.add_argument("--window", type=float, default=3, help="fine ramp starts this far from the coarse trip, mV")
    parser.add_argument("--slope", type=float, default=2e3, help="fine ramp slope, V/s")
    parser.add_argument("--direction", default="up", choices=["up", "down"])
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv[1:])

    with open(options.netlist) as handle:
        netlist = handle.read()
    with open(options.schematic) as handle:
        schematic = handle.read()
    members = group_members(netlist, schematic)
    if options.samples == 0:
        runs = {"nominal": ([], [0])}
    else:
        chosen = options.groups.split(",") if options.groups else list(members)
        for group in chosen:
            if group not in members:
                raise MeasureError(f"unknown group {group}")
        runs = {group: (members[group], list(range(1, options.samples + 1))) for group in chosen}

    # run every sample, at most jobs at a time
    label = f"{options.corner} {options.vdd:g} V {options.temp:g} C vcm {options.vcm:g} V {options.direction}"
    print(f"comparator trip point, {label}, {options.netlist}", flush=True)
    results = {group: {} for group in runs}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {}
        for group, (keep, seeds) in runs.items():
            copy = matched_copy(netlist, set(keep))
            for seed in seeds:
                folder = os.path.join(options.out, group.replace(" ", "_"), f"seed_{seed}")
                futures[pool.submit(run_one, folder, copy, seed, options)] = (group, seed)
        for future in concurrent.futures.as_completed(futures):
            group, seed = futures[future]
            try:
                results[group][seed] = future.result()
                trip_mv, delay_ns, current_ua = results[group][seed]
                print(f"  {group:17s} seed {seed:3d}: trip {trip_mv:8.3f} mV, delay {delay_ns:6.2f} ns, "
                      f"supply {current_ua:6.2f} uA", flush=True)
            except MeasureError as error:
                failures.append((group, seed, str(error)))
                print(f"  {group:17s} seed {seed:3d}: FAILED {error}", flush=True)

    # print mean and sigma per group
    print()
    print(f"| group | samples | mean, mV | sigma, mV | worst, mV | worst delay, ns | supply, uA |  ({label})")
    print("|---|---|---|---|---|---|---|")
    for group in runs:
        values = [results[group][seed] for seed in sorted(results[group])]
        if not values:
            print(f"| {group} | 0 | | | | | |")
            continue
        trips, delays, currents = (np.array(column) for column in zip(*values))
        if len(trips) > 1:
            mean, sigma = statistics(trips)
            sigma_text = f"{sigma:.3f}"
        else:
            mean, sigma_text = float(trips[0]), ""
        print(f"| {group} | {len(trips)} | {mean:.3f} | {sigma_text} | {worst(trips):.3f} | {np.max(delays):.2f} | "
              f"{np.mean(currents):.2f} |")
    if failures:
        print(f"{len(failures)} samples failed")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except MeasureError as error:
        print(f"comparator_offset.py: {error}", file=sys.stderr)
        sys.exit(1)
