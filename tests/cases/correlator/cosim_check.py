#!/usr/bin/env python3
# Correlator co-simulation check

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
DEFAULT_ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
DECK = os.path.join(HERE, "cosim_check.spice")
VVP = os.path.join("build", "cosim", "correlator.vvp")

# Stimulus times from the deck, in seconds
CORRECT_FRAME_START = 13e-6
CLEAR_RISE = 25.031e-6
CLOCK_PERIOD = 125e-9
HIGH = 0.6
FIGURES = ("wake_rise", "wake_fall", "wake_wrong", "wake_frame", "wake_cleared")


def parse_figures(log):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = None
    return figures


def show(number):
    return "missing" if number is None else f"{number:.3f}"


def judge(figures):
    """Return (name, passed, detail) for every check, failing on a missing figure."""
    results = []

    def value(name):
        number = figures.get(name)
        return number if isinstance(number, float) else None

    wrong = value("wake_wrong")
    results.append(("wrong_frame_keeps_wake_low",
                    wrong is not None and 0 <= wrong < HIGH,
                    f"wake {show(wrong)} V at 12.5 us"))

    rise = value("wake_rise")
    delay = None if rise is None or rise < 0 else (rise - CORRECT_FRAME_START) * 1e6
    results.append(("correct_frame_wakes_in_window",
                    delay is not None and 9.5 < delay < 10.5,
                    f"wake rises {show(delay)} us after the frame start"))

    frame = value("wake_frame")
    results.append(("wake_held_high",
                    frame is not None and frame > HIGH,
                    f"wake {show(frame)} V at 24 us"))

    fall = value("wake_fall")
    latency = None if fall is None or fall < CLEAR_RISE else (fall - CLEAR_RISE) / CLOCK_PERIOD
    results.append(("clear_within_three_periods",
                    latency is not None and latency <= 3.0,
                    f"wake falls {show(latency)} clock periods after clear"))

    cleared = value("wake_cleared")
    results.append(("wake_stays_cleared",
                    cleared is not None and 0 <= cleared < HIGH,
                    f"wake {show(cleared)} V at 26.5 us"))
    return results


def self_test():
    """Check the judge on made-up logs before trusting it."""
    good = ("wake_rise = 2.275e-05\nwake_fall = 2.5375e-05\nwake_wrong = 0\n"
            "wake_frame = 1.2\nwake_cleared = 0\n")
    cases = [
        ("good log passes", good, True),
        ("early wake fails", good.replace("2.275e-05", "2.2e-05"), False),
        ("late wake fails", good.replace("2.275e-05", "2.36e-05"), False),
        ("failed measure fails", good.replace("2.275e-05", "-1"), False),
        ("missing figure fails", good.replace("wake_wrong = 0\n", ""), False),
        ("garbled figure fails", good.replace("wake_frame = 1.2", "wake_frame = nan?"), False),
        ("woken by the wrong frame fails", good.replace("wake_wrong = 0", "wake_wrong = 1.2"), False),
        ("slow clear fails", good.replace("2.5375e-05", "2.55e-05"), False),
        ("empty log fails", "", False),
    ]
    results = []
    for name, log, expected in cases:
        passed = all(result[1] for result in judge(parse_figures(log)))
        results.append((f"self_test {name}", passed == expected, f"expected {expected}"))
    return results


def build_deck(root):
    with open(DECK) as handle:
        deck = handle.read()

    # Inline includes and set the root, as the sign-off tool does
    def inline(match):
        with open(match.group(1).replace("$ROOT", root)) as included:
            return included.read()

    deck = re.sub(r"^\.include\s+(\S+)\s*$", inline, deck, flags=re.M)
    return deck.replace("$ROOT", root)


def run_deck(root):
    vvp = os.path.join(root, VVP)
    if not os.path.isfile(vvp):
        return [("compiled_rtl_present", False, vvp)]

    # Run five levels below build/, as the sign-off tool's run folders are, because the
    # wrapper names the compiled file relative to the run folder.
    folder = os.path.join(root, "build", "tests", "cosim", "check", "run", "deck")
    os.makedirs(folder, exist_ok=True)
    print(f"Running ngspice on {DECK} in {folder}", flush=True)
    deck_path = os.path.join(folder, "cosim_check.spice")
    with open(deck_path, "w") as handle:
        handle.write(build_deck(root))

    # Bound the run because ngspice can hang when d_cosim fails to start
    try:
        run = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True,
                             text=True, timeout=60)
    except subprocess.TimeoutExpired:
        return [("ngspice_finished", False, "no result after 60 s")]

    log = run.stdout + run.stderr
    for line in log.splitlines():
        if "co-simulator" in line or "Unable to open" in line or "Error" in line:
            print(f"  ngspice: {line.strip()}")
    return judge(parse_figures(log))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=DEFAULT_ROOT, help="project root holding build/cosim")
    parser.add_argument("--self-test", action="store_true", help="check the judge only")
    arguments = parser.parse_args()

    print("Checking the judge on made-up logs", flush=True)
    results = self_test()
    if not arguments.self_test:
        results.extend(run_deck(os.path.abspath(arguments.root)))

    passed = sum(1 for result in results if result[1])
    for name, ok, detail in results:
        print(f"{'PASS' if ok else 'FAIL'} {name} ({detail})")
    print(f"{passed} passed, {len(results) - passed} failed")
    return 0 if passed == len(results) else 1


if __name__ == "__main__":
    sys.exit(main())
