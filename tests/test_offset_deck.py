"""Ramp timing of the threshold bench."""

import os
import re

import pytest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "offset.sp")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)([munp]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def timing(text):
    """Clock period, ramp start, lead, fast segment, arming time and guard of the deck."""
    params = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", text, re.M))))
    clock = re.search(r"^vclock .* pulse\((.*)\)", text, re.M)
    armed = re.search(r"^barmed .*\(time > (\S+)\)", text, re.M)
    guard = re.search(r"^\s*if stop_time < (\S+)", text, re.M)
    if not (clock and armed and guard):
        raise ValueError("the deck lacks its clock, arming or guard line")
    names = ["ramp_start", "lead", "lead_time"]
    if any(name not in params for name in names):
        raise ValueError("the deck lacks a ramp parameter")
    period = number(clock.group(1).split()[6])
    return {"period": period, "armed": number(armed.group(1)), "guard": number(guard.group(1)),
            **{name: number(params[name]) for name in names}}


@pytest.fixture(scope="module")
def deck():
    with open(DECK) as handle:
        return timing(handle.read())


# read the deck
def test_deck_reads(deck):
    print(f"offset deck timing: {deck}")
    assert deck["period"] == pytest.approx(125e-9)


# keep each decision on its clock phase
def test_lead_is_whole_clock_periods(deck):
    periods = deck["lead"] / deck["period"]
    assert periods >= 1
    assert periods == pytest.approx(round(periods), abs=1e-9)


# arm the stop where the ramp begins
def test_arming_matches_ramp_start(deck):
    assert deck["armed"] == pytest.approx(deck["ramp_start"], rel=1e-9)


# leave two clock periods to settle after the fast segment
def test_guard_follows_fast_segment(deck):
    assert deck["guard"] >= deck["ramp_start"] + deck["lead_time"] + 2 * deck["period"] - 1e-12


# switch the lead off for the rerun
def test_rerun_drops_the_lead():
    with open(DECK) as handle:
        text = handle.read()
    assert re.search(r"^\+ - ramp_slope\*lead\*v\(lead_on\)\*", text, re.M)
    assert re.search(r"^vlead lead_on 0 dc=1$", text, re.M)
    assert re.search(r"^\s*alter vlead dc=0$", text, re.M)


# refuse a deck that lost a line
def test_missing_guard_fails():
    with open(DECK) as handle:
        text = handle.read()
    with pytest.raises(ValueError):
        timing(text.replace("if stop_time", "if end_time"))
    with pytest.raises(ValueError):
        timing(text.replace("lead=", "ahead="))
    with pytest.raises(ValueError):
        number("1.5x")
