# ==========================================================================
#  test_char_measure.py : char's measurements against hand calculations
# ==========================================================================
import math
import os
import shutil

import numpy
import pytest

from char import characterise, measure, spice

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def simulate(tmp_path, deck, raw):
    shutil.copy(os.path.join(CASES, deck), tmp_path)
    spice.run(str(tmp_path / deck), str(tmp_path))
    return spice.read_raw(str(tmp_path / raw))


# Hand checks through ngspice

def test_rc_delay_is_069_rc(tmp_path):
    vectors = simulate(tmp_path, "char_rc.sp", "char_rc.raw")
    time = vectors["time"]
    for node, tau in (("v(out1)", 10e3 * 100e-15), ("v(out2)", 10e3 * 50e-15)):
        delay, slew = measure.edge(time, vectors["v(in)"], vectors[node], 1.8, True, True, 0.5e-9, 10.9e-9)
        assert delay == pytest.approx(math.log(2) * tau, rel=0.01)
        assert slew == pytest.approx(math.log(4) * tau, rel=0.01)
        delay, slew = measure.edge(time, vectors["v(in)"], vectors[node], 1.8, False, False, 10.9e-9, 21e-9)
        assert delay == pytest.approx(math.log(2) * tau, rel=0.01)


def test_capacitance_is_charge_over_swing(tmp_path):
    vectors = simulate(tmp_path, "char_rc.sp", "char_rc.raw")
    charge = -measure.charge(vectors["time"], vectors["i(vin)"], 0.5e-9, 10.9e-9)
    assert charge / 1.8 == pytest.approx(150e-15, rel=0.01)


def test_energy_of_one_charge_is_c_v2(tmp_path):
    vectors = simulate(tmp_path, "char_energy.sp", "char_energy.raw")
    time = vectors["time"]
    energy = measure.supply_energy(time, vectors["i(vsup_0)"], 1.8, time[0], time[-1])
    assert energy == pytest.approx(1e-12 * 1.8 ** 2, rel=0.01)


def test_leakage_is_v_over_r(tmp_path):
    vectors = simulate(tmp_path, "char_leak.sp", "leak_0.raw")
    states = characterise.leakage_power({"inputs": []}, {"vdd": 1.8}, [vectors], 8)
    assert states == [("", pytest.approx(1.8 * 1.8 / 1e9 * 1e9, rel=1e-3))]


# Edges and senses on drawn waveforms

def pulse(delay_rise, delay_fall):
    """Input rises at 1 ns and falls at 5 ns; the output follows after its own delays."""
    time = numpy.linspace(0, 10e-9, 10001)
    source = numpy.interp(time, [0, 1e-9, 1.02e-9, 5e-9, 5.02e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    sink = numpy.interp(time, [0, 1.01e-9 + delay_rise - 50e-12, 1.01e-9 + delay_rise + 50e-12,
                               5.01e-9 + delay_fall - 50e-12, 5.01e-9 + delay_fall + 50e-12, 10e-9],
                        [0, 0, 1.8, 1.8, 0, 0])
    return time, source, sink


def test_rise_and_fall_are_not_swapped():
    time, source, sink = pulse(100e-12, 300e-12)
    rise, _ = measure.edge(time, source, sink, 1.8, True, True, 0.5e-9, 4.9e-9)
    fall, _ = measure.edge(time, source, sink, 1.8, False, False, 4.9e-9, 10e-9)
    assert rise == pytest.approx(100e-12, abs=1e-13)
    assert fall == pytest.approx(300e-12, abs=1e-13)


def test_slew_is_20_to_80_percent():
    time, source, sink = pulse(100e-12, 300e-12)
    _, slew = measure.edge(time, source, sink, 1.8, True, True, 0.5e-9, 4.9e-9)
    assert slew == pytest.approx(0.6 * 100e-12, abs=1e-13)


def test_wrong_sense_fails():
    time, source, sink = pulse(100e-12, 300e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, source, sink, 1.8, True, False, 0.5e-9, 4.9e-9)


def test_output_short_of_the_upper_threshold_fails():
    time, source, sink = pulse(100e-12, 300e-12)
    with pytest.raises(measure.MeasureError, match="rise through"):
        measure.edge(time, source, 0.79 * sink, 1.8, True, True, 0.5e-9, 4.9e-9)
    delay, _ = measure.edge(time, source, 0.81 * sink, 1.8, True, True, 0.5e-9, 4.9e-9)
    assert delay > 0


def test_settle_tolerance_just_inside_and_just_past():
    time = numpy.array([0.0, 1.0])
    assert measure.settled(time, numpy.array([1.8 - 0.0359, 1.8 - 0.0359]), 0.5, 1.8, 1.8, 0.02)
    assert not measure.settled(time, numpy.array([1.8 - 0.0361, 1.8 - 0.0361]), 0.5, 1.8, 1.8, 0.02)


def test_charge_outside_the_run_fails():
    time = numpy.array([0.0, 1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.charge(time, numpy.ones(3), 0.5, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.charge(time, numpy.ones(3), 1.0, 1.0)
    assert measure.charge(time, numpy.ones(3), 0.5, 1.5) == pytest.approx(1.0)
