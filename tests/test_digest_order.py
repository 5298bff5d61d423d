# ==========================================================================
#  test_digest_order.py : the digest of bench/study/d3l22_order.sp
# ==========================================================================
import os

import pytest

from char import spice
from digest import order

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
DECK = os.path.join(ROOT, "bench", "study", "d3l22_order.sp")
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    """The study deck run on the stand-in cell of tests/cases/order_cell.sp."""
    folder = tmp_path_factory.mktemp("order")
    return order.run(DECK, os.path.join(CASES, "order_cell.sp"), TT, str(folder))


def test_pulse_lands_in_window_2_as_the_hand_sum(known):
    # D = 11 holds A and B high through windows 2 and 3, so only the pulse draws charge there
    for key in [("11", "af", 2), ("11", "bf", 2)]:
        assert known[key] == pytest.approx(1.8, rel=0.01)
    for key in [("11", "af", 3), ("11", "bf", 3), ("01", "af", 3)]:
        assert abs(known[key]) < 0.001


def test_order_sense_against_the_hand_sums(known):
    # both rise in window 1 for D = 11: A first draws 0.5208 fC, B first 0.0208 fC
    assert known[("11", "af", 1)] == pytest.approx(0.5208, abs=0.005)
    assert known[("11", "bf", 1)] == pytest.approx(0.0208, abs=0.005)
    # both fall in window 4: the other way round
    assert known[("11", "af", 4)] == pytest.approx(0.0208, abs=0.005)
    assert known[("11", "bf", 4)] == pytest.approx(0.5208, abs=0.005)
    # D = 00 rises in window 2 (with the 1.8 fC pulse) and falls in window 3
    assert known[("00", "af", 2)] - known[("00", "bf", 2)] == pytest.approx(0.5, abs=0.005)
    assert known[("00", "af", 3)] - known[("00", "bf", 3)] == pytest.approx(-0.5, abs=0.005)


def values_with(entries):
    values = {(data, o, w): 1.0 for data in order.DATA for o in order.ORDERS for w in order.WINDOWS}
    values.update(entries)
    return values


def test_largest_difference_a_first_higher():
    values = values_with({("01", "af", 2): 3.0, ("10", "bf", 4): 1.5})
    assert order.largest_difference(values) == (2.0, "01", 2)


def test_largest_difference_b_first_higher():
    values = values_with({("01", "af", 2): 1.5, ("10", "bf", 4): 3.0})
    assert order.largest_difference(values) == (-2.0, "10", 4)


def test_largest_difference_last_entry_wins_when_larger():
    values = values_with({("00", "af", 1): 1.5, ("11", "bf", 4): 4.0})
    assert order.largest_difference(values) == (-3.0, "11", 4)


def log_of(values):
    return "\n".join(f"{order.name(d, o, w)}      =  {values[(d, o, w)]:.5e}" for (d, o, w) in values)


def test_whole_log_reads():
    values = values_with({("01", "af", 2): 2.5})
    assert order.charges(log_of(values)) == values


def test_missing_charge_fails():
    text = log_of(values_with({})).replace("q_d10_bf_w3_fc", "q_d10_bf_w3_xx")
    with pytest.raises(order.DigestError, match="no q_d10_bf_w3_fc"):
        order.charges(text)


def test_cut_log_fails():
    text = log_of(values_with({}))
    with pytest.raises(order.DigestError, match="no q_d1"):
        order.charges(text[:len(text) // 2])


def test_failed_measure_fails():
    text = log_of(values_with({})).replace("q_d00_af_w2_fc      =  1.00000e+00", "q_d00_af_w2_fc      =  failed")
    with pytest.raises(order.DigestError, match="not a number"):
        order.charges(text)


def test_repeated_charge_fails():
    text = log_of(values_with({}))
    with pytest.raises(order.DigestError, match="printed twice"):
        order.charges(text + "\nq_d00_af_w1_fc = 2.0\n")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(order.DigestError, match="no such file"):
        order.run(DECK, str(tmp_path / "none.spice"), TT, str(tmp_path))


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt d3l22_1 A B VGND VNB VPB VPWR Y\nRbad A\n.ends d3l22_1\n")
    with pytest.raises(spice.SpiceError):
        order.run(DECK, str(broken), TT, str(tmp_path / "run"))
