"""Known answers for the mirror-net capacitance check."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(__file__))
import net_balance  # noqa: E402
from net_balance import BalanceError  # noqa: E402

NETLIST = """* comparator, extracted by Magic
.subckt comparator inp inn clk rx vdd vss
X0 di1 inp tail vss sg13_lv_nmos w=8u l=1u
Cw0 inp vss 4.0e-15
Cw1 inn vss 3.0e-15
Cw2 inp ev 0.5f
Cw3 ev inn 2e-16
Cw4 inp inn 1.0e-15
Cw5 inp ck2 1e-16
.ends comparator
"""


def run(tmp_path, text, *arguments):
    path = tmp_path / "comparator.spice"
    path.write_text(text)
    return net_balance.main(["net_balance.py", str(path), *arguments])


# totals and clock parts
def test_known_totals():
    table = net_balance.couplings(NETLIST)
    assert net_balance.summary(table, "inp") == (pytest.approx(5.6), pytest.approx(0.6))
    assert net_balance.summary(table, "inn") == (pytest.approx(4.2), pytest.approx(0.2))


def test_coupling_counts_on_both_nets():
    table = net_balance.couplings(NETLIST)
    assert table["inp"]["inn"] == pytest.approx(1.0)
    assert table["inn"]["inp"] == pytest.approx(1.0)


def test_difference_in_both_orders():
    table = net_balance.couplings(NETLIST)
    forward = net_balance.compare(table, [("inp", "inn")])[0]
    backward = net_balance.compare(table, [("inn", "inp")])[0]
    assert forward[-1] == pytest.approx(1.4)
    assert backward[-1] == pytest.approx(1.4)
    assert forward[2] == pytest.approx(5.6) and backward[2] == pytest.approx(4.2)


def test_clock_difference_can_be_the_worst():
    text = NETLIST.replace("Cw0 inp vss 4.0e-15", "Cw0 inp vss 2.6e-15").replace("Cw3 ev inn 2e-16", "Cw3 ev inn 0")
    table = net_balance.couplings(text)
    left, right, left_total, right_total, left_clock, right_clock, worst = \
        net_balance.compare(table, [("inp", "inn")])[0]
    assert left_total == pytest.approx(4.2) and right_total == pytest.approx(4.0)
    assert worst == pytest.approx(0.6)


# limit and command line
def test_limit_fails_and_passes(tmp_path):
    assert run(tmp_path, NETLIST, "--pairs", "inp:inn", "--limit", "1.0") == 1
    assert run(tmp_path, NETLIST, "--pairs", "inp:inn", "--limit", "2.0") == 0


# broken input
def test_missing_net_fails():
    table = net_balance.couplings(NETLIST)
    with pytest.raises(BalanceError):
        net_balance.summary(table, "di2")


def test_garbled_value_fails():
    with pytest.raises(BalanceError):
        net_balance.couplings(NETLIST.replace("4.0e-15", "4.0x-15"))


def test_short_line_fails():
    with pytest.raises(BalanceError):
        net_balance.couplings(NETLIST.replace("Cw1 inn vss 3.0e-15", "Cw1 inn vss"))


def test_netlist_without_capacitors_fails():
    with pytest.raises(BalanceError):
        net_balance.couplings("* empty\n.subckt comparator inp inn\n.ends\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        net_balance.main(["net_balance.py", str(tmp_path / "absent.spice")])


def test_bad_pairs_fail(tmp_path):
    with pytest.raises(BalanceError):
        run(tmp_path, NETLIST, "--pairs", "inp-inn")
