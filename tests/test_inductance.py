"""Partial inductance against closed forms"""

import pytest

from budrf.inductance import (Segment, dc_resistance, fit_ladder, inductance_matrix, loop_inductance,
                              mutual_inductance, read_segments, self_inductance, within, worst_relative_error)

from closed_forms import grover_bar, grover_pair

TOLERANCE = 0.01


def bar(x, length=200.0, width=2.0, thickness=3.0, reverse=False):
    start, end = (x, 0.0), (x, length)
    return Segment(end, start, width, thickness) if reverse else Segment(start, end, width, thickness)


# Straight bar and pairs
def test_straight_bar_matches_grover():
    assert within(self_inductance(bar(0.0)), grover_bar(200.0, 2.0, 3.0), TOLERANCE)


def test_parallel_pair_matches_grover():
    value = mutual_inductance(bar(0.0), bar(30.0))
    assert value > 0
    assert within(value, grover_pair(200.0, 30.0), TOLERANCE)


def test_antiparallel_pair_is_negative_and_loop_adds_up():
    first, second = bar(0.0), bar(30.0, reverse=True)
    mutual = mutual_inductance(first, second)
    assert mutual < 0
    assert within(-mutual, grover_pair(200.0, 30.0), TOLERANCE)
    # A hairpin: current out along one bar and back along the other
    loop = loop_inductance([first, second], [1, 1])
    expected = 2 * grover_bar(200.0, 2.0, 3.0) - 2 * grover_pair(200.0, 30.0)
    assert within(loop, expected, TOLERANCE)
    assert loop < 2 * self_inductance(first)


def test_perpendicular_bars_do_not_couple():
    assert mutual_inductance(bar(0.0), Segment((10.0, 0.0), (60.0, 0.0), 2.0, 3.0)) == 0.0


def test_matrix_is_symmetric_with_self_terms_on_the_diagonal():
    segments = [bar(0.0), bar(30.0, reverse=True), bar(60.0)]
    matrix = inductance_matrix(segments)
    assert (matrix == matrix.T).all()
    assert matrix[0, 0] == self_inductance(segments[0])


# Tolerance edges
def test_a_factor_of_two_fails_the_closed_form():
    assert not within(2 * self_inductance(bar(0.0)), grover_bar(200.0, 2.0, 3.0), TOLERANCE)


def test_just_past_the_tolerance_fails_both_ways():
    reference = grover_pair(200.0, 30.0)
    assert within(reference * 1.0099, reference, TOLERANCE)
    assert not within(reference * 1.0101, reference, TOLERANCE)
    assert within(reference * 0.9901, reference, TOLERANCE)
    assert not within(reference * 0.9899, reference, TOLERANCE)


def test_a_wrong_distance_is_caught():
    # Pair 10% further apart than the closed form assumes
    assert not within(mutual_inductance(bar(0.0), bar(33.0)), grover_pair(200.0, 30.0), TOLERANCE)


def test_worst_error_is_the_greatest_in_either_order():
    assert worst_relative_error([1.01, 1.05], [1.0, 1.0]) == pytest.approx(0.05)
    assert worst_relative_error([1.05, 1.01], [1.0, 1.0]) == pytest.approx(0.05)


# Resistance
def test_dc_resistance_is_sheet_times_squares():
    # TopMetal2 at 11 mohm/sq: 200 um by 2 um is 100 squares
    assert dc_resistance(bar(0.0)) == pytest.approx(1.1, rel=1e-9)


def test_ladder_rises_with_frequency_and_keeps_dc():
    ladder = fit_ladder(bar(0.0, length=100.0, width=8.0), [bar(12.0, length=100.0, width=8.0, reverse=True)])
    assert ladder.resistance == pytest.approx(dc_resistance(bar(0.0, length=100.0, width=8.0)))
    low, high = ladder.impedance(10e9).real, ladder.impedance(70e9).real
    assert ladder.resistance < low < high
    assert ladder.resistance_error < 0.05 and ladder.inductance_error < 0.05


# Bad input
@pytest.mark.parametrize("data", [None, [], "0 0 0 10 2 3 TopMetal2", {"start": (0, 0)}])
def test_empty_or_garbled_list_fails(data):
    with pytest.raises(ValueError):
        read_segments(data)


@pytest.mark.parametrize("item", [
    (0, 0, 0, 10, 2, 3),
    (0, 0, 0, 10, 2, 3, "Metal9"),
    (0, 0, 0, 0, 2, 3, "TopMetal2"),
    (0, 0, 5, 10, 2, 3, "TopMetal2"),
    (0, 0, 0, 10, -2, 3, "TopMetal2"),
    (0, 0, 0, "ten", 2, 3, "TopMetal2"),
    {"start": (0, 0), "end": (0, 10), "width": 2, "thickness": 3},
])
def test_bad_segment_fails(item):
    with pytest.raises(ValueError):
        read_segments([item])


def test_empty_matrix_and_wrong_signs_fail():
    with pytest.raises(ValueError):
        inductance_matrix([])
    with pytest.raises(ValueError):
        loop_inductance([bar(0.0)], [1, 1])
    with pytest.raises(ValueError):
        loop_inductance([bar(0.0)], [0])


# Metal corner scaling
def test_metal_scale_scales_every_resistance():
    segment = bar(0.0)
    typical = fit_ladder(segment)
    high = fit_ladder(segment, metal_scale=14.5 / 11)
    assert high.resistance == pytest.approx(typical.resistance * 14.5 / 11, rel=1e-9)
    assert dc_resistance(segment, metal_scale=14.5 / 11) == pytest.approx(dc_resistance(segment) * 14.5 / 11)
    assert sum(r for r, _ in high.sections) > sum(r for r, _ in typical.sections)


@pytest.mark.parametrize("scale", [0, -1])
def test_metal_scale_at_or_below_zero_fails(scale):
    with pytest.raises(ValueError, match="metal_scale"):
        dc_resistance(bar(0.0), metal_scale=scale)
