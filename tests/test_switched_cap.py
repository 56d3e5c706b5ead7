"""The C V f cross-check of the timing cells' current (orsum.benches.switched_cap): capacitances per net
from devices and from an extracted netlist, the estimate, and the factor-2 window on each side."""
from __future__ import annotations

import pytest

from orsum.benches import switched_cap as sc
from orsum.cells.logic import inverter
from orsum.signoff.verdict import SignoffError


def test_device_capacitance_of_an_inverter():
    inv = inverter("MI", "A", "Y")             # nfet 0.42/0.15, pfet 0.84/0.15
    c = sc.device_capacitance(inv)
    cox_n = sc.EPS_OX / 4.148e-9
    cox_p = sc.EPS_OX / 4.23e-9
    gate = cox_n * 0.42e-6 * 0.15e-6 + 2 * 2.449068e-10 * 0.42e-6 + cox_p * 0.84e-6 * 0.15e-6 + 2 * 5.248925e-11 * 0.84e-6
    assert c["A"] == pytest.approx(gate, rel=1e-9)
    assert "VDD" not in c and "VSS" not in c
    L = sc.SD_LENGTH_M
    drain = (1.35e-3 * 0.42e-6 * L + 3.67354204e-11 * 2 * L + 2.449068e-10 * 0.42e-6
             + 0.7408e-3 * 0.84e-6 * L + 9.888892e-11 * 2 * L + 5.248925e-11 * 0.84e-6)
    assert c["Y"] == pytest.approx(drain, rel=1e-9)


EXTRACTED = """\
.subckt x A Y VDD VSS
R0 Y Y.n0 10
C0 A Y 1f
C1 Y.n0 VSS 2f
C2 Y.t1 Y 0.5f
C3 A VSS 3f
C4 a_12_34# Y 7f
.ends
"""


def test_wiring_capacitance_merges_subnodes_and_counts_a_net_with_itself_once():
    c = sc.wiring_capacitance(EXTRACTED)
    assert c["Y"] == pytest.approx(1e-15 + 2e-15 + 0.5e-15)      # the unnamed a_12_34# net is left out
    assert c["A"] == pytest.approx(4e-15)
    assert sc.base_net("CKN.n12") == "CKN" and sc.base_net("CKN.T3") == "CKN" and sc.base_net("N1") == "N1"


def test_a_garbled_capacitor_line_fails():
    with pytest.raises(SignoffError):
        sc.wiring_capacitance(".subckt x A\nC0 A\n.ends\n")


def test_estimate_is_vdd_f_sum_c_n():
    est = sc.estimated_current({"A": 2.0, "y": 1.0}, {"A": 10e-15, "Y": 20e-15}, 1.8, 20e6)
    assert est == pytest.approx(1.8 * 20e6 * (2 * 10e-15 + 1 * 20e-15))


@pytest.mark.parametrize("ratio,ok", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_factor_two_window_on_each_side(ratio, ok):
    assert sc.within(ratio * 100e-6, 100e-6) is ok


def test_no_estimate_is_no_pass():
    assert sc.within(1e-6, 0.0) is False
