# ==========================================================================
#  test_digest_order.py : the order study decks and their digest
# ==========================================================================
import glob
import importlib.util
import os
import re
import shutil

import pytest

from char import spice
from digest import order, strips
from digest.__main__ import main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
STUDY = os.path.join(ROOT, "bench", "study")
GENERATOR = os.path.join(STUDY, "order.py")
DECK2 = os.path.join(STUDY, "d3l22_order.sp")
DECK3 = os.path.join(STUDY, "d3l23_order.sp")
CELL2 = os.path.join(CASES, "order_cell.sp")
CELL3 = os.path.join(CASES, "order_cell3.sp")
CANDIDATES = sorted(glob.glob(os.path.join(STUDY, "d3l23_*.cdl")))
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}


def generator():
    spec = importlib.util.spec_from_file_location("order_generator", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# --------------------------------------------------------------------------
#  Generated decks
# --------------------------------------------------------------------------

def test_decks_are_generated():
    module = generator()
    for cell in module.CELLS:
        with open(module.path(cell)) as handle:
            assert handle.read() == module.deck(cell), f"{module.path(cell)}: run {GENERATOR} again"


def test_decks_measure_every_value_and_order():
    for path, inputs in [(DECK2, 2), (DECK3, 3)]:
        data, orders = order.layout(open(path).read(), path)
        assert len(data) == 2 ** inputs
        assert len(orders) == {2: 2, 3: 6}[inputs]


def test_inputs_arrive_skew_apart_in_the_named_order():
    # each driver's level is its bit of D, and its delay its place in the order times skew
    delays = {0: "0", 1: "skew", 2: "2*skew"}
    found = 0
    for line in open(DECK3):
        match = re.match(r"^X([abc])_d([01]{3})_([abc]{3}) \S+ order_drive a=([01]) d=\{(.+)\}$", line)
        if not match:
            continue
        pin, data, arrival, level, delay = match.groups()
        assert level == data["abc".index(pin)]
        assert delay == delays[arrival.index(pin)]
        found += 1
    assert found == 8 * 6 * 3


def test_two_input_deck_keeps_the_timing_of_d3l22():
    text = open(DECK2).read()
    assert ".param t0=1n tph=2n skew=50p ramp=100p cload=2f" in text
    assert ".tran 1p {t0+4*tph} 0 5p" in text
    assert "Xa_d01_ab a_d01_ab order_drive a=0 d={0}\nXb_d01_ab b_d01_ab order_drive a=1 d={skew}" in text
    assert "Xa_d01_ba a_d01_ba order_drive a=0 d={skew}\nXb_d01_ba b_d01_ba order_drive a=1 d={0}" in text


# --------------------------------------------------------------------------
#  Stand-in cells against hand sums
# --------------------------------------------------------------------------

@pytest.fixture(scope="module")
def known2(tmp_path_factory):
    return order.run(DECK2, CELL2, TT, str(tmp_path_factory.mktemp("order2")))


@pytest.fixture(scope="module")
def known3(tmp_path_factory):
    return order.run(DECK3, CELL3, TT, str(tmp_path_factory.mktemp("order3")))


def test_pulse_lands_in_window_2_as_the_hand_sum(known2):
    # D = 11 holds A and B high through windows 2 and 3, so only the pulse draws charge there
    for key in [("11", "ab", 2), ("11", "ba", 2)]:
        assert known2[key] == pytest.approx(1.8, rel=0.01)
    for key in [("11", "ab", 3), ("11", "ba", 3), ("01", "ab", 3)]:
        assert abs(known2[key]) < 0.001


def test_order_sense_against_the_hand_sums(known2):
    # both rise in window 1 for D = 11: A first draws 0.5208 fC, B first 0.0208 fC
    assert known2[("11", "ab", 1)] == pytest.approx(0.5208, abs=0.005)
    assert known2[("11", "ba", 1)] == pytest.approx(0.0208, abs=0.005)
    # both fall in window 4: the other way round
    assert known2[("11", "ab", 4)] == pytest.approx(0.0208, abs=0.005)
    assert known2[("11", "ba", 4)] == pytest.approx(0.5208, abs=0.005)
    # D = 00 rises in window 2 (with the 1.8 fC pulse) and falls in window 3
    assert known2[("00", "ab", 2)] - known2[("00", "ba", 2)] == pytest.approx(0.5, abs=0.005)
    assert known2[("00", "ab", 3)] - known2[("00", "ba", 3)] == pytest.approx(-0.5, abs=0.005)


def test_three_inputs_against_the_hand_sums(known3):
    # A and C rise in window 1 for D = 111; B's place sets how far apart they arrive
    sums = {"abc": 1.0, "acb": 0.5208, "bac": 0.5208, "bca": 0.0208, "cab": 0.0208, "cba": 0.0}
    for arrival, charge in sums.items():
        assert known3[("111", arrival, 1)] == pytest.approx(charge, abs=0.005), arrival
        assert known3[("101", arrival, 1)] == pytest.approx(charge, abs=0.005), arrival
        # they fall in window 4, C first drawing what A first drew on the way up
        assert known3[("111", arrival, 4)] == pytest.approx(sums[arrival[::-1]], abs=0.005), arrival
        # B alone never draws
        assert abs(known3[("010", arrival, 1)]) < 0.001
        assert known3[("111", arrival, 2)] == pytest.approx(1.8, rel=0.01)
    spread, data, window, high, low = order.largest_spread(known3)
    assert spread == pytest.approx(1.0, abs=0.01)
    # A and C rise in windows 1 and 2 and fall in 3 and 4, wherever both switch
    assert data[0] == data[2] == ("1" if window in (1, 4) else "0")
    assert (high, low) == (("abc", "cba") if window in (1, 2) else ("cba", "abc"))


# --------------------------------------------------------------------------
#  Spreads
# --------------------------------------------------------------------------

def values_with(entries, inputs=2):
    data, orders = order.combinations(inputs)
    values = {(value, arrival, window): 1.0 for value in data for arrival in orders for window in order.WINDOWS}
    values.update(entries)
    return values


def test_largest_spread_first_order_higher():
    values = values_with({("01", "ab", 2): 3.0, ("10", "ba", 4): 1.5})
    assert order.largest_spread(values) == (2.0, "01", 2, "ab", "ba")


def test_largest_spread_last_order_higher():
    values = values_with({("01", "ab", 2): 1.5, ("10", "ba", 4): 3.0})
    assert order.largest_spread(values) == (2.0, "10", 4, "ba", "ab")


def test_spread_is_greatest_less_least_over_six_orders():
    values = values_with({("011", "bca", 3): 2.5, ("011", "acb", 3): 0.25, ("011", "cba", 3): 2.0}, 3)
    assert order.spreads(values)[("011", 3)] == (2.25, "bca", "acb")
    assert order.largest_spread(values) == (2.25, "011", 3, "bca", "acb")
    values = values_with({("011", "cba", 3): 2.5, ("011", "abc", 3): 0.25}, 3)
    assert order.largest_spread(values) == (2.25, "011", 3, "cba", "abc")


def test_just_larger_spread_wins_wherever_it_lies():
    early, late = ("000", "abc", 1), ("111", "cba", 4)
    assert order.largest_spread(values_with({early: 2.0, late: 2.001}, 3))[1:3] == ("111", 4)
    assert order.largest_spread(values_with({early: 2.001, late: 2.0}, 3))[1:3] == ("000", 1)


def test_report_names_the_figure_and_where():
    text = order.report(values_with({("110", "bac", 2): 1.75}, 3), "label")
    assert "order_diff_max_fc = 0.7500" in text
    assert "D = 110, window 2 (D to all-one spacer), bac 1.750 fC against abc 1.000 fC" in text


# --------------------------------------------------------------------------
#  Logs and decks that must fail
# --------------------------------------------------------------------------

def log_of(values):
    return "\n".join(f"{order.name(d, o, w)}      =  {values[(d, o, w)]:.5e}" for (d, o, w) in values)


def test_whole_log_reads():
    for inputs in (2, 3):
        values = values_with({}, inputs)
        key = next(iter(values))
        values[key] = 2.5
        assert order.charges(log_of(values), *order.combinations(inputs)) == values


def test_missing_charge_fails():
    text = log_of(values_with({})).replace("q_d10_ba_w3_fc", "q_d10_ba_w3_xx")
    with pytest.raises(order.DigestError, match="no q_d10_ba_w3_fc"):
        order.charges(text, *order.combinations(2))


def test_cut_log_fails():
    text = log_of(values_with({}, 3))
    with pytest.raises(order.DigestError, match="no q_d1"):
        order.charges(text[:len(text) // 2], *order.combinations(3))


def test_failed_measure_fails():
    text = log_of(values_with({})).replace("q_d00_ab_w2_fc      =  1.00000e+00", "q_d00_ab_w2_fc      =  failed")
    with pytest.raises(order.DigestError, match="not a number"):
        order.charges(text, *order.combinations(2))


def test_repeated_charge_fails():
    text = log_of(values_with({}))
    with pytest.raises(order.DigestError, match="printed twice"):
        order.charges(text + "\nq_d00_ab_w1_fc = 2.0\n", *order.combinations(2))


def test_charge_the_deck_does_not_measure_fails():
    text = log_of(values_with({}))
    with pytest.raises(order.DigestError, match="q_d000_abc_w1_fc is not measured"):
        order.charges(text + "\nq_d000_abc_w1_fc = 2.0\n", *order.combinations(2))


def test_deck_without_measures_fails():
    with pytest.raises(order.DigestError, match="measures no charge"):
        order.layout(open(DECK3).read().replace(".meas tran q_", ".meas tran z_"))


def test_deck_short_of_a_measure_fails():
    text = re.sub(r"^\.meas tran q_d101_cab_w2_fc .*\n", "", open(DECK3).read(), flags=re.M)
    with pytest.raises(order.DigestError, match="no measure of q_d101_cab_w2_fc"):
        order.layout(text)


def test_deck_measure_of_other_width_fails():
    text = open(DECK3).read() + ".meas tran q_d01_ab_w1_fc param='1'\n"
    with pytest.raises(order.DigestError, match="not a charge of 3 inputs"):
        order.layout(text)


def test_deck_repeated_measure_fails():
    text = open(DECK2).read() + ".meas tran q_d01_ab_w1_fc param='1'\n"
    with pytest.raises(order.DigestError, match="measured twice"):
        order.layout(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(order.DigestError, match="no such file"):
        order.run(DECK2, str(tmp_path / "none.spice"), TT, str(tmp_path))


def test_ngspice_error_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt d3l22_1 A B VGND VNB VPB VPWR Y\nRbad A\n.ends d3l22_1\n")
    with pytest.raises(spice.SpiceError):
        order.run(DECK2, str(broken), TT, str(tmp_path / "run"))


def test_netlist_of_another_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        order.run(DECK3, CELL2, TT, str(tmp_path))


# --------------------------------------------------------------------------
#  Command line and candidates
# --------------------------------------------------------------------------

def test_command_line_compares_netlists(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    second = tmp_path / "order_cell3_copy.sp"
    shutil.copy(CELL3, second)
    assert main(["order", "--cell", "d3l23_1", "--netlist", CELL3, str(second), "--run", str(tmp_path / "run"),
                 "-j", "2"]) == 0
    text = capsys.readouterr().out
    figures = [float(value) for value in re.findall(r"^order_diff_max_fc = (\S+)", text, re.M)]
    assert figures == [pytest.approx(1.0, abs=0.01)] * 2
    summary = text[text.index("order study, d3l23_1 at tt_025C_1v80"):]
    for name in ("order_cell3.sp", "order_cell3_copy.sp"):
        row = re.search(rf"^  {re.escape(name)}\s+0\s+(\S+)\s+D = [01]{{3}}, window [1-4]", summary, re.M)
        assert row and float(row.group(1)) == pytest.approx(1.0, abs=0.01)


def test_command_line_fails_on_a_missing_netlist(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["order", "--cell", "d3l23_1", "--netlist", CELL3, str(tmp_path / "none.sp"),
                 "--run", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert re.search(r"^  none\.sp\s+failed: \S+none\.sp: no such file$", captured.out, re.M)
    assert "1 netlists failed" in captured.err


def test_command_line_takes_the_deck_of_its_cell(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert main(["order", "--netlist", CELL2, "--run", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith(f"d3l22_order: {CELL2} at tt_025C_1v80")
    assert main(["order", "--cell", "d3l23_1", "--netlist", CELL2, "--run", str(tmp_path)]) == 1


def test_two_netlists_of_one_name_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    (tmp_path / "other").mkdir()
    shutil.copy(CELL3, tmp_path / "other" / "order_cell3.sp")
    assert main(["order", "--cell", "d3l23_1", "--netlist", CELL3, str(tmp_path / "other" / "order_cell3.sp"),
                 "--run", str(tmp_path / "run")]) == 1


def test_candidates_present():
    names = {os.path.basename(path)[len("d3l23_"):-len(".cdl")] for path in CANDIDATES}
    assert {"mirror", "terms", "cyclic", "split"} <= names


@pytest.mark.parametrize("path", CANDIDATES, ids=os.path.basename)
def test_candidate_geometry_follows_its_strips(path):
    text = open(path).read()
    assert ".SUBCKT d3l23_1 A B C VGND VNB VPB VPWR Y" in text
    assert strips.check(text) == order.devices(path)


def test_devices_of_an_extracted_netlist():
    assert order.devices(os.path.join(CASES, "d3l22_1_magic.spice")) == 8
    assert order.devices(CELL3) == 0
