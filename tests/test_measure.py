import math

import numpy as np
import pytest

from letvo import measure

TRIANGLE_TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
TRIANGLE = np.array([0.0, 1.0, 0.0, 1.0, 0.0])


# crossings

def test_crossings_interpolate_rising_and_falling_edges():
    rises = measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.25, "rise")
    falls = measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.25, "fall")
    assert rises == pytest.approx([0.25, 2.25], abs=1e-12)
    assert falls == pytest.approx([1.75, 3.75], abs=1e-12)


def test_crossings_keep_rise_and_fall_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    step_down = np.array([1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, step_down, 0.5, "rise").size == 0
    assert measure.crossings(time, step_down, 0.5, "fall") == pytest.approx([1.5])


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(TRIANGLE_TIME, TRIANGLE, 0.5, "both")


def test_touching_the_level_is_one_rise_and_one_fall():
    time = np.array([0.0, 1.0, 2.0])
    touch = np.array([0.0, 0.5, 0.0])
    assert measure.crossings(time, touch, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, touch, 0.5, "fall") == pytest.approx([1.0])


def test_crossings_refuse_time_going_backwards():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise")


def test_first_crossing_after_a_time():
    assert measure.first_crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "rise") == pytest.approx(0.5)
    assert measure.first_crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "rise", after=0.5) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(TRIANGLE_TIME, TRIANGLE, 0.5, "rise", after=2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_crossing(TRIANGLE_TIME, TRIANGLE, 2.0, "fall")


# edge counting

def clock(periods, period=10.0, points_per_period=40):
    time = np.linspace(0.0, periods * period, periods * points_per_period + 1)
    phase = (time % period) / period
    return time, np.where(phase < 0.5, 1.0, 0.0)


def test_count_edges_includes_the_end_and_excludes_the_start():
    time, values = clock(10)
    rises = measure.crossings(time, values, 0.5, "rise")
    assert rises == pytest.approx(np.arange(1, 11) * 10.0 - 0.125)
    assert measure.count_edges(time, values, 0.5, "rise", after=rises[0], until=rises[4]) == 4
    assert measure.count_edges(time, values, 0.5, "rise", after=rises[0] - 1e-3, until=rises[4] - 1e-3) == 4
    assert measure.count_edges(time, values, 0.5, "rise", after=0.0, until=100.0) == 10


def test_count_edges_depends_on_the_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert measure.count_edges(time, values, 0.5, "rise", after=0.0, until=5.0) == 2
    assert measure.count_edges(time, values, 0.5, "fall", after=0.0, until=5.0) == 1


# sampling

def test_sample_interpolates_between_points():
    time = np.array([0.0, 1e-9, 3e-9])
    values = np.array([0.0, 1.0, 0.0])
    assert measure.sample(time, values, [0.5e-9, 2e-9, 3e-9]) == pytest.approx([0.5, 0.5, 0.0])


def test_sample_refuses_a_time_outside_the_waveform():
    time = np.array([0.0, 1e-9])
    values = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.sample(time, values, 1.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, values, -0.1e-9)
    assert measure.sample(time, values, 1e-9 + 1e-18) == pytest.approx([1.0])


# logic levels

def test_to_bit_reads_clear_levels():
    assert measure.to_bit(0.0, 1.2) == 0
    assert measure.to_bit(0.36, 1.2) == 0
    assert measure.to_bit(0.84, 1.2) == 1
    assert measure.to_bit(1.2, 1.2) == 1


@pytest.mark.parametrize("voltage", [0.37, 0.6, 0.83, math.nan])
def test_to_bit_refuses_a_middle_level(voltage):
    with pytest.raises(measure.UnknownLevelError):
        measure.to_bit(voltage, 1.2)


def test_to_bit_scales_with_the_supply():
    assert measure.to_bit(0.35, 1.32) == 0
    with pytest.raises(measure.UnknownLevelError):
        measure.to_bit(0.35, 1.08)
    with pytest.raises(measure.MeasureError):
        measure.to_bit(0.5, 0.0)


# windowed average

def test_average_is_weighted_by_time_not_by_points():
    time = np.array([0.0, 0.1, 0.2, 0.3, 10.0])
    values = np.array([0.0, 0.1, 0.2, 0.3, 10.0])
    assert measure.windowed_average(time, values, [(0.0, 10.0)]) == pytest.approx(5.0)


def test_average_interpolates_the_window_ends():
    time = np.array([0.0, 10.0])
    values = np.array([0.0, 10.0])
    assert measure.windowed_average(time, values, [(2.5, 7.5)]) == pytest.approx(5.0)
    assert measure.windowed_average(time, values, [(1.0, 2.0)]) == pytest.approx(1.5)


def test_average_weights_windows_by_length():
    time = np.array([0.0, 10.0, 20.0, 40.0])
    values = np.array([1.0, 1.0, 4.0, 4.0])
    assert measure.windowed_average(time, values, [(0.0, 10.0), (20.0, 40.0)]) == pytest.approx(3.0)


def test_average_counts_overlapping_windows_once():
    time = np.array([0.0, 10.0, 11.0, 20.0])
    values = np.array([0.0, 0.0, 6.0, 6.0])
    windows = [(5.0, 15.0), (8.0, 12.0), (12.0, 20.0)]
    assert measure.merge_windows(windows) == [(5.0, 20.0)]
    assert measure.windowed_average(time, values, windows) == pytest.approx(3.8)


def test_average_refuses_bad_windows():
    time = np.array([0.0, 10.0])
    values = np.array([1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.windowed_average(time, values, [])
    with pytest.raises(measure.MeasureError):
        measure.windowed_average(time, values, [(5.0, 5.0)])
    with pytest.raises(measure.MeasureError):
        measure.windowed_average(time, values, [(6.0, 5.0)])
    with pytest.raises(measure.MeasureError):
        measure.windowed_average(time, values, [(5.0, 11.0)])


# worst of several

@pytest.mark.parametrize("values, expected", [
    ([1.0, -3.0, 2.0], (-3.0, 1)),
    ([2.0, -3.0, 1.0], (-3.0, 1)),
    ([3.0, -1.0], (3.0, 0)),
    ([-1.0, 3.0], (3.0, 1)),
    ([-2.0, 2.0], (-2.0, 0)),
])
def test_worst_picks_the_largest_magnitude_in_either_order(values, expected):
    assert measure.worst(values) == expected


def test_worst_names_the_key_of_a_mapping():
    assert measure.worst({"tt": 1.5, "ss_cold": -2.5, "ff_hot": 2.0}) == (-2.5, "ss_cold")
    assert measure.worst({"ff_hot": 2.0, "ss_cold": -2.5, "tt": 1.5}) == (-2.5, "ss_cold")


def test_worst_refuses_empty_or_not_a_number():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, math.nan])



# calibration cycles

def test_cal_cycles_needs_a_release():
    time = np.arange(0, 100e-9, 10e-12)
    clk = np.where((time % 10e-9) < 5e-9, 1.2, 0.0)
    busy = np.where(time < 60.2e-9, 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="no rise crossing"):
        measure.cal_cycles(time, clk, np.zeros_like(time), busy, 1.2)
