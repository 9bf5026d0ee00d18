# ---------------------------------------------------------------------------
# test_symmetry.py : capacitance of the core's differential nets
# ---------------------------------------------------------------------------
import pytest

from ennlux_meas import symmetry
from ennlux_meas.io import MeasurementError

NETLIST = """* extracted
.subckt other a b
C9 a b 1e-12
.ends
.subckt ennlux_core sigp sign s1p s1n
X0 s1n sigp src avss sky130_fd_pr__nfet_01v8 w=4 l=0.3
Cw0 sigp avss 3e-15
Cw1 sign avss 2f
Cw2 sigp sign 1e-15
Cw3 s1p avss 5.0e-15
Cw4 s1n s1n 9e-15
Cw5 s1n avss 1.5f
.ends
"""

PAIRS = {"sig": ("sigp", "sign"), "s1": ("s1p", "s1n")}


def test_totals_count_a_capacitor_on_both_nets():
    totals = symmetry.net_capacitance(NETLIST, "ennlux_core")
    assert totals["sigp"] == pytest.approx(4e-15)
    assert totals["sign"] == pytest.approx(3e-15)
    assert totals["avss"] == pytest.approx(11.5e-15)


def test_capacitor_to_itself_counts_on_none():
    totals = symmetry.net_capacitance(NETLIST, "ennlux_core")
    assert totals["s1n"] == pytest.approx(1.5e-15)


def test_other_subcircuits_are_left_out():
    totals = symmetry.net_capacitance(NETLIST, "ennlux_core")
    assert "a" not in totals


def test_worst_pair_in_either_order():
    totals = symmetry.net_capacitance(NETLIST, "ennlux_core")
    figures, worst = symmetry.pair_figures(totals, PAIRS)
    assert figures["sig"] == pytest.approx((4.0, 3.0))
    assert figures["s1"] == pytest.approx((5.0, 1.5))
    assert worst == pytest.approx(3.5)
    _, worst = symmetry.pair_figures(totals, dict(reversed(list(PAIRS.items()))))
    assert worst == pytest.approx(3.5)


def test_negative_side_larger_gives_the_same_difference():
    totals = {"sigp": 1e-15, "sign": 3e-15}
    _, worst = symmetry.pair_figures(totals, {"sig": ("sigp", "sign")})
    assert worst == pytest.approx(2.0)


@pytest.mark.parametrize("value, farads", [("2f", 2e-15), ("1.5e-14", 1.5e-14), ("0.1p", 1e-13), ("3fF", 3e-15)])
def test_values_with_suffixes(value, farads):
    assert symmetry.capacitance(value, "test") == pytest.approx(farads)


@pytest.mark.parametrize("value", ["abc", "1meg", "-2f", "nan", ""])
def test_garbled_values_fail(value):
    with pytest.raises(MeasurementError):
        symmetry.capacitance(value, "test")


def test_missing_cell_fails():
    with pytest.raises(MeasurementError):
        symmetry.net_capacitance(NETLIST, "ennlux_stage")


def test_cell_without_capacitors_fails():
    with pytest.raises(MeasurementError):
        symmetry.net_capacitance(".subckt ennlux_core a\nR1 a 0 1k\n.ends\n", "ennlux_core")


def test_short_capacitor_line_fails():
    with pytest.raises(MeasurementError):
        symmetry.net_capacitance(".subckt ennlux_core a\nC1 a 1f\n.ends\n", "ennlux_core")


def test_missing_net_fails():
    totals = symmetry.net_capacitance(NETLIST, "ennlux_core")
    with pytest.raises(MeasurementError):
        symmetry.pair_figures(totals, {"s2": ("s2p", "s2n")})
