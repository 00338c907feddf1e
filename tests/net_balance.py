#!/usr/bin/env python3
"""Wiring capacitance of mirror nets in an extracted cell"""

import argparse
import re
import sys

CLOCKS = ("clk", "ck1", "ck2", "ev")
PAIRS = (("inp", "inn"), ("di1", "di2"), ("pi1", "pi2"), ("op", "on"), ("opb", "onb"))

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnuma])?f?$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise BalanceError(f"unreadable capacitance {text!r}")
    number, suffix = match.groups()
    scale = 1e6 if suffix and suffix.lower() == "meg" else SCALE.get((suffix or "").lower(), 1.0)
    return float(number) * scale


def couplings(netlist):
    """Capacitance in fF between each pair of nets, from the C elements of the netlist."""
    table = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise BalanceError(f"line {number}: capacitor without two nets and a value")
        first, second = words[1], words[2]
        field = words[3]
        if field.lower().startswith("c="):
            field = field[2:]
        farads = value(field)
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            row = table.setdefault(net, {})
            row[other] = row.get(other, 0.0) + farads * 1e15
    if not table:
        raise BalanceError("no capacitor in the netlist")
    return table


def summary(table, net, clocks=CLOCKS):
    """Total wiring capacitance of a net and its part to the clock nets, in fF."""
    if net not in table:
        raise BalanceError(f"net {net} has no capacitance in the netlist")
    row = table[net]
    return sum(row.values()), sum(row.get(clock, 0.0) for clock in clocks)


def compare(table, pairs=PAIRS, clocks=CLOCKS):
    """Each pair's totals and clock parts, left then right, and the larger of the two differences."""
    results = []
    for left, right in pairs:
        left_total, left_clock = summary(table, left, clocks)
        right_total, right_clock = summary(table, right, clocks)
        worst = max(abs(left_total - right_total), abs(left_clock - right_clock))
        results.append((left, right, left_total, right_total, left_clock, right_clock, worst))
    return results


def main(argv):
    parser = argparse.ArgumentParser(description="wiring capacitance of mirror nets")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/comparator.spice")
    parser.add_argument("--pairs", default=None, help="left:right pairs with commas between them")
    parser.add_argument("--limit", type=float, default=None, help="fail when a pair differs by more, fF")
    options = parser.parse_args(argv[1:])

    pairs = PAIRS
    if options.pairs:
        pairs = [tuple(pair.split(":")) for pair in options.pairs.split(",")]
        if any(len(pair) != 2 for pair in pairs):
            raise BalanceError(f"pairs must be left:right, got {options.pairs}")
    with open(options.netlist) as handle:
        table = couplings(handle.read())

    # print each pair, left against right
    print(f"mirror nets of {options.netlist}, clock nets {' '.join(CLOCKS)}")
    print("| left | right | total left, fF | total right, fF | to clock left, fF | to clock right, fF | worst difference, fF |")
    print("|---|---|---|---|---|---|---|")
    results = compare(table, pairs)
    for left, right, left_total, right_total, left_clock, right_clock, worst in results:
        print(f"| {left} | {right} | {left_total:.3f} | {right_total:.3f} | {left_clock:.3f} | {right_clock:.3f} | {worst:.3f} |")

    if options.limit is not None:
        over = [f"{left}/{right}" for left, right, *_, worst in results if worst > options.limit]
        if over:
            print(f"over {options.limit} fF: {' '.join(over)}")
            return 1
        print(f"every pair within {options.limit} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BalanceError, OSError) as error:
        print(f"net_balance.py: {error}", file=sys.stderr)
        sys.exit(1)
