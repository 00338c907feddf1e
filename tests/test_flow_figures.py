"""Known answers for the flow figures."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def known():
    return case("figures.rpt"), json.loads(case("route.json")), case("final.sdc")


def paths(corner, delay, *slacks):
    lines = []
    for slack in slacks:
        lines += [
            "Startpoint: rx (input port clocked by clk)",
            "Endpoint: wake (rising edge-triggered flip-flop clocked by clk)",
            f"Path Type: {delay}",
            f"Corner: {corner}",
            f"   {slack}   slack ({'VIOLATED' if slack.startswith('-') else 'MET'})",
        ]
    return lines


def report(setup_slow, setup_fast, hold_slow, hold_fast):
    power_and_area = case("figures.rpt").split("== power slow\n")[1]
    lines = []
    for title, corner, delay, slacks in (
        ("setup slow", "slow", "max", setup_slow),
        ("hold slow", "slow", "min", hold_slow),
        ("setup fast", "fast", "max", setup_fast),
        ("hold fast", "fast", "min", hold_fast),
    ):
        lines.append(f"== {title}")
        lines += paths(corner, delay, *slacks)
    return "\n".join(lines) + "\n== power slow\n" + power_and_area


# known report from the flow
def test_known_report():
    result = figures.figures(*known())
    assert result["setup_slack_slow_ns"] == pytest.approx(40.9791, abs=1e-4)
    assert result["setup_slack_fast_ns"] == pytest.approx(41.7567, abs=1e-4)
    assert result["setup_slack_ns"] == pytest.approx(40.9791, abs=1e-4)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.4178, abs=1e-4)
    assert result["hold_slack_fast_ns"] == pytest.approx(0.1433, abs=1e-4)
    assert result["hold_slack_ns"] == pytest.approx(0.1433, abs=1e-4)
    assert result["violations"] == 0
    assert result["area_um2"] == pytest.approx(12026.41, abs=0.01)
    assert result["core_area_um2"] == pytest.approx(5343.41, abs=0.01)


def test_power_is_in_milliwatts():
    result = figures.figures(*known())
    assert result["power_mw"] == pytest.approx(0.02049038, rel=1e-6)


# worst corner in both orders
@pytest.mark.parametrize("slow, fast, worst", [
    ("1.5000", "0.2500", 0.25),
    ("0.2500", "1.5000", 0.25),
])
def test_worst_corner_either_order(slow, fast, worst):
    text = report([slow, "90.0000"], [fast, "90.0000"], [slow], [fast])
    _, metrics, sdc = known()
    result = figures.figures(text, metrics, sdc)
    assert result["setup_slack_ns"] == pytest.approx(worst)
    assert result["hold_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("first, second", [("-0.3000", "2.0000"), ("2.0000", "-0.3000")])
def test_violated_slack_keeps_its_sign(first, second):
    assert figures.worst_slack("\n".join(paths("slow", "max", first, second)),
                               "slow", "max", "setup slow") == pytest.approx(-0.3)


def test_violations_add_drc_and_antenna():
    metrics = {"detailedroute__route__drc_errors": 3,
               "detailedroute__antenna__violating__nets": 2}
    assert figures.route_violations(metrics) == (3, 2)
    text, _, sdc = known()
    assert figures.figures(text, metrics, sdc)["violations"] == 5


# missing or garbled input
def test_missing_section_fails():
    text, metrics, sdc = known()
    text = text.replace("== hold fast", "== hold typical")
    with pytest.raises(figures.FigureError, match="hold fast"):
        figures.figures(text, metrics, sdc)


def test_no_paths_fails():
    text, metrics, sdc = known()
    before, after = text.split("== setup fast\n")
    text = before + "== setup fast\nNo paths found.\n== hold fast" + after.split("== hold fast")[1]
    with pytest.raises(figures.FigureError, match="no slack"):
        figures.figures(text, metrics, sdc)


def test_garbled_slack_fails():
    text, metrics, sdc = known()
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.figures(text.replace("40.9791", "4O.9791"), metrics, sdc)


def test_path_without_slack_fails():
    text, metrics, sdc = known()
    with pytest.raises(figures.FigureError, match="2 paths but 1 slacks"):
        figures.figures(text.replace("99.1772   slack (MET)", ""), metrics, sdc)


def test_wrong_corner_fails():
    text, metrics, sdc = known()
    text = text.replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(figures.FigureError, match="corner slow"):
        figures.figures(text, metrics, sdc)


def test_setup_paths_in_hold_section_fail():
    text, metrics, sdc = known()
    setup_fast = text.split("== setup fast\n")[1].split("== hold fast")[0]
    before, after = text.split("== hold fast\n")
    text = before + "== hold fast\n" + setup_fast + "== power slow" + after.split("== power slow")[1]
    with pytest.raises(figures.FigureError, match="max path where min is due"):
        figures.figures(text, metrics, sdc)


def test_power_without_watts_fails():
    text, metrics, sdc = known()
    with pytest.raises(figures.FigureError, match="watts"):
        figures.figures(text.replace("(Watts)", "(mW)"), metrics, sdc)


def test_garbled_power_fails():
    text, metrics, sdc = known()
    with pytest.raises(figures.FigureError, match="power"):
        figures.figures(text.replace("2.049038e-05 100.0%", "100.0%"), metrics, sdc)


def test_missing_route_count_fails():
    text, metrics, sdc = known()
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(figures.FigureError, match="drc_errors"):
        figures.figures(text, metrics, sdc)


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("-early 0.9500", "-early 0.9000"),
    ("-late 1.0500", "-late -cell_delay 1.0500"),
])
def test_missing_or_wrong_derate_fails(old, new):
    text, metrics, sdc = known()
    with pytest.raises(figures.FigureError, match="derate"):
        figures.figures(text, metrics, sdc.replace(old, new))


# command line
def test_main_prints_figures(capsys):
    names = [os.path.join(CASES, name) for name in ("figures.rpt", "route.json", "final.sdc")]
    assert figures.main(names) == 0
    printed = capsys.readouterr().out
    assert "setup_slack_ns = 40.9791\n" in printed
    assert "hold_slack_ns = 0.1433\n" in printed
    assert "violations = 0\n" in printed
    assert "power_mw = 0.0204904\n" in printed


def test_main_fails_on_missing_file(tmp_path):
    names = [os.path.join(CASES, "figures.rpt"), str(tmp_path / "route.json"),
             os.path.join(CASES, "final.sdc")]
    assert figures.main(names) == 1


def test_main_fails_on_garbled_json(tmp_path):
    garbled = tmp_path / "route.json"
    garbled.write_text(case("route.json")[:40])
    names = [os.path.join(CASES, "figures.rpt"), str(garbled), os.path.join(CASES, "final.sdc")]
    assert figures.main(names) == 1
