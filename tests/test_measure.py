# ------------------------------------------------------------------------------
# test_measure.py    crossing, slew and delay measurement
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from navolt.kit import Header
from navolt.stage.measure import MeasureError, crossing, crossings, delay, edge_times, ramp, slew

PS  = 1e-12
VDD = 1.8

# rise from 10 to 70 ps, fall from 100 to 130 ps
PULSE_TIMES  = np.array([0.0, 10.0, 70.0, 100.0, 130.0, 160.0]) * PS
PULSE_VALUES = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0])


def derated(header, derate):
    return Header(values={**header.values, "slew_derate_from_library": derate}, source=header.source)


# ==============================================================================
# Crossings
# ==============================================================================

@pytest.mark.parametrize("share, edge, expected_ps", [
    (0.5, "rise", 40.0),
    (0.2, "rise", 22.0),
    (0.8, "rise", 58.0),
    (0.5, "fall", 115.0),
    (0.8, "fall", 106.0),
    (0.2, "fall", 124.0),
])
def test_pulse_crossings(share, edge, expected_ps):
    time = crossing(PULSE_TIMES, PULSE_VALUES, share * VDD, edge)
    assert time == pytest.approx(expected_ps * PS, rel=1e-12, abs=0)


def test_first_crossing_in_the_edge_direction():
    # up to 1.2 V, back to 0.3 V, then up to the rail
    times = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    values = np.array([0.0, 1.2, 0.3, VDD])
    assert crossing(times, values, 0.9, "rise") == pytest.approx(7.5 * PS, rel=1e-12, abs=0)
    assert crossing(times, values, 0.9, "fall") == pytest.approx(10.0 * PS + 10.0 * PS / 3.0, rel=1e-12, abs=0)
    assert crossing(times, values, 1.5, "rise") == pytest.approx(28.0 * PS, rel=1e-12, abs=0)


def test_opposite_edge_is_passed_over():
    # a fall then a rise through the same level, in both orders
    times = np.array([0.0, 10.0, 30.0]) * PS
    falling_first = np.array([VDD, 0.0, VDD])
    rising_first = np.array([0.0, VDD, 0.0])
    assert crossing(times, falling_first, 0.9, "rise") == pytest.approx(20.0 * PS, rel=1e-12, abs=0)
    assert crossing(times, falling_first, 0.9, "fall") == pytest.approx(5.0 * PS, rel=1e-12, abs=0)
    assert crossing(times, rising_first, 0.9, "rise") == pytest.approx(5.0 * PS, rel=1e-12, abs=0)
    assert crossing(times, rising_first, 0.9, "fall") == pytest.approx(20.0 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("values, expected_ps", [
    # steep crossing first, then a slow one
    ([0.0, VDD, 0.0, 0.0, VDD], 5.0),
    # slow crossing first, then a steep one
    ([0.0, 0.0, VDD, 0.0, VDD], 15.0),
])
def test_earliest_of_two_rises(values, expected_ps):
    times = np.array([0.0, 10.0, 20.0, 25.0, 45.0]) * PS
    assert crossing(times, np.array(values), 0.9, "rise") == pytest.approx(expected_ps * PS, rel=1e-12, abs=0)


def test_crossing_after_a_time():
    times = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * PS
    values = np.array([0.0, VDD, 0.0, VDD, VDD])
    assert crossing(times, values, 0.9, "rise", after=3.0 * PS) == pytest.approx(5.0 * PS, rel=1e-12, abs=0)
    assert crossing(times, values, 0.9, "rise", after=12.0 * PS) == pytest.approx(25.0 * PS, rel=1e-12, abs=0)


def test_crossing_never_before_after():
    times = np.array([0.0, 10.0, 20.0, 30.0, 40.0]) * PS
    values = np.array([0.0, VDD, 0.0, VDD, VDD])
    assert crossing(times, values, 0.9, "rise", after=7.0 * PS) == pytest.approx(25.0 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("level, edge", [(1.9, "rise"), (-0.1, "fall"), (0.9, "fall")])
def test_missing_crossing_raises(level, edge):
    times = np.array([0.0, 10.0, 20.0]) * PS
    values = np.array([0.0, 0.5, VDD])
    with pytest.raises(MeasureError):
        crossing(times, values, level, edge)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0],    [0.0, 1.8]),
    ([0.0, 1.0, 2.0],    [0.0, np.nan, 1.8]),
    ([0.0, np.inf, 2.0], [0.0, 0.9, 1.8]),
    ([0.0, 1.0, 1.0],    [0.0, 0.9, 1.8]),
    ([0.0, 2.0, 1.0],    [0.0, 0.9, 1.8]),
    ([0.0],              [0.0]),
])
def test_bad_waveform_raises(times, values):
    with pytest.raises(MeasureError):
        crossing(np.array(times) * PS, values, 0.9, "rise")


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        crossing(PULSE_TIMES, PULSE_VALUES, 0.9, "up")


# ==============================================================================
# Crossings in both directions
# ==============================================================================

def test_every_crossing_of_a_pulse():
    found = crossings(PULSE_TIMES, PULSE_VALUES, 0.2 * VDD)
    assert [edge for _, edge in found] == ["rise", "fall"]
    assert found[0][0] == pytest.approx(22.0 * PS, rel=1e-12, abs=0)
    assert found[1][0] == pytest.approx(124.0 * PS, rel=1e-12, abs=0)


def test_crossings_agree_with_the_first_crossing():
    # up to 1.2 V, back to 0.3 V, then up to the rail
    times = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    values = np.array([0.0, 1.2, 0.3, VDD])
    found = crossings(times, values, 0.9)
    assert [edge for _, edge in found] == ["rise", "fall", "rise"]
    assert found[0][0] == crossing(times, values, 0.9, "rise")
    assert found[1][0] == crossing(times, values, 0.9, "fall")
    assert found[2][0] == crossing(times, values, 0.9, "rise", after=found[1][0])
    assert found[2][0] == pytest.approx(24.0 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("values, expected", [
    # touches the level and turns back
    ([0.0, 0.9, 0.0, 0.0], []),
    # rests on the level, then goes on up
    ([0.0, 0.9, 0.9, VDD], [(10.0, "rise")]),
    # rests on the level, then goes back down
    ([VDD, 0.9, 0.9, 0.0], [(10.0, "fall")]),
    # starts on the level
    ([0.9, 0.9, 0.0, VDD], [(25.0, "rise")]),
    # just short of the level
    ([0.0, 0.8999, 0.0, 0.0], []),
    # just past the level
    ([0.0, 0.9001, 0.0, 0.0], [(9.9989, "rise"), (10.0011, "fall")]),
    # every sample on the level
    ([0.9, 0.9, 0.9, 0.9], []),
])
def test_samples_on_the_level(values, expected):
    times = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    found = crossings(times, np.array(values), 0.9)
    assert [edge for _, edge in found] == [edge for _, edge in expected]
    for (time, _), (expected_ps, _) in zip(found, expected):
        assert time == pytest.approx(expected_ps * PS, abs=1e-4 * PS)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0],    [0.0, 1.8]),
    ([0.0, 1.0, 2.0],    [0.0, np.nan, 1.8]),
    ([0.0, 1.0, 1.0],    [0.0, 0.9, 1.8]),
    ([0.0, 2.0, 1.0],    [0.0, 0.9, 1.8]),
    ([0.0],              [0.0]),
])
def test_bad_waveform_has_no_crossings(times, values):
    with pytest.raises(MeasureError):
        crossings(np.array(times) * PS, values, 0.9)


# ==============================================================================
# Slew and delay
# ==============================================================================

def test_edge_times_of_both_edges(header):
    rise = edge_times(PULSE_TIMES, PULSE_VALUES, header, "rise", "output", VDD)
    fall = edge_times(PULSE_TIMES, PULSE_VALUES, header, "fall", "output", VDD)
    assert rise["delay"] == pytest.approx(40.0 * PS, rel=1e-6, abs=0)
    assert rise["slew_first"] == pytest.approx(22.0 * PS, rel=1e-6, abs=0)
    assert rise["slew_second"] == pytest.approx(58.0 * PS, rel=1e-6, abs=0)
    assert fall["delay"] == pytest.approx(115.0 * PS, rel=1e-6, abs=0)
    assert fall["slew_first"] == pytest.approx(106.0 * PS, rel=1e-6, abs=0)
    assert fall["slew_second"] == pytest.approx(124.0 * PS, rel=1e-6, abs=0)


def test_slews_are_positive_on_both_edges(header):
    assert slew(PULSE_TIMES, PULSE_VALUES, header, "rise", VDD) == pytest.approx(36.0 * PS, rel=1e-12, abs=0)
    assert slew(PULSE_TIMES, PULSE_VALUES, header, "fall", VDD) == pytest.approx(18.0 * PS, rel=1e-12, abs=0)


def test_slew_over_the_derate(header):
    half = derated(header, 0.5)
    assert slew(PULSE_TIMES, PULSE_VALUES, half, "rise", VDD) == pytest.approx(72.0 * PS, rel=1e-12, abs=0)
    assert slew(PULSE_TIMES, PULSE_VALUES, half, "fall", VDD) == pytest.approx(36.0 * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("in_edge, out_edge, expected_ps", [
    ("rise", "fall", 75.0),
    ("fall", "rise", 40.0 - 115.0),
])
def test_delay_between_waveforms(header, in_edge, out_edge, expected_ps):
    value = delay(PULSE_TIMES, PULSE_VALUES, in_edge, PULSE_TIMES, PULSE_VALUES, out_edge, header, VDD)
    assert value == pytest.approx(expected_ps * PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_ramp_gives_back_its_slew(header, edge, derate):
    header = derated(header, derate)
    times, values = ramp(20.0 * PS, 6.0 * PS, edge, header, VDD)
    assert times[0] == pytest.approx(20.0 * PS, rel=1e-6, abs=0)
    assert times[1] - times[0] == pytest.approx(6.0 * PS * derate / 0.6, rel=1e-12, abs=0)
    assert (values[0], values[1]) == ((0.0, VDD) if edge == "rise" else (VDD, 0.0))
    times = np.concatenate([[0.0], times, [60.0 * PS]])
    values = np.concatenate([[values[0]], values, [values[-1]]])
    assert slew(times, values, header, edge, VDD) == pytest.approx(6.0 * PS, rel=1e-12, abs=0)
