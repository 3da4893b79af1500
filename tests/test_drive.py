import pytest

from vband import drive
from vband.drive import DriveError

PINS = [-40.0, -38, -36, -34, -32]


def test_largest_is_the_power_before_the_first_over_the_bound():
    assert drive.largest(PINS, [1.20, 1.40, 1.49, 1.52, 1.60], 1.5) == (-36.0, -34.0)


def test_largest_keeps_the_first_crossing_in_either_order_of_the_peaks():
    # over at -36, under again at -34, over at -32; the first crossing decides
    assert drive.largest(PINS, [1.2, 1.3, 1.6, 1.4, 1.7], 1.5) == (-38.0, -36.0)
    assert drive.largest(PINS, [1.2, 1.3, 1.4, 1.7, 1.6], 1.5) == (-36.0, -34.0)


def test_largest_at_the_ends_of_the_grid():
    assert drive.largest(PINS, [1.0] * 5, 1.5) == (-32.0, None)
    assert drive.largest(PINS, [1.6] * 5, 1.5) == (None, -40.0)
    assert drive.largest(PINS, [1.0, 1.0, 1.0, 1.0, 1.5], 1.5) == (-32.0, None)


def test_compression_bracket_on_a_falling_gain():
    gains = [20.0, 19.9, 19.5, 18.8, 17.0]
    assert drive.compression_bracket(PINS, gains) == (-36.0, -34.0)
    # a gain that rises first is compared with the first power, not the peak
    assert drive.compression_bracket(PINS, [20.0, 20.6, 19.5, 19.1, 18.9]) == (-34.0, -32.0)


def test_compression_bracket_without_compression_and_at_the_first_step():
    assert drive.compression_bracket(PINS, [20.0, 19.9, 19.8, 19.5, 19.2]) is None
    assert drive.compression_bracket(PINS, [20.0, 18.5, 18.0, 17.0, 16.0]) == (-40.0, -38.0)


def test_between_fills_a_bracket():
    assert drive.between(-36.0, -34.0, 0.5) == [-35.5, -35.0, -34.5]
    assert drive.between(-2.0, 0.0, 1.0) == [-1.0]
    assert drive.between(-2.0, -1.0, 1.0) == []


def test_between_refuses_an_empty_span_or_step():
    with pytest.raises(DriveError):
        drive.between(-34.0, -36.0, 0.5)
    with pytest.raises(DriveError):
        drive.between(-36.0, -34.0, 0.0)


def test_step_verdict_in_both_orders():
    assert drive.step_verdict(-20.0, -12.5, 7.0) == (7.5, True)
    assert drive.step_verdict(-12.5, -20.0, 7.0) == (-7.5, False)
    assert drive.step_verdict(-20.0, -13.5, 7.0) == (6.5, False)


def test_garbled_input_fails():
    with pytest.raises(DriveError):
        drive.largest(PINS, [1.2, 1.3, float("nan"), 1.4, 1.5], 1.5)
    with pytest.raises(DriveError):
        drive.largest([-40.0, -36, -38, -34, -32], [1.0] * 5, 1.5)
    with pytest.raises(DriveError):
        drive.compression_bracket(PINS, [20.0, 19.0])
    with pytest.raises(DriveError):
        drive.step_verdict(float("nan"), -12.0, 7.0)


def test_extension_goes_on_until_both_are_found():
    peaks = [1.2, 1.3, 1.4, 1.45, 1.48]
    falling = [20.0, 19.9, 19.5, 18.8, 17.0]
    flat = [20.0, 20.0, 19.9, 19.8, 19.7]
    assert drive.extension(PINS, peaks, falling, 1.5, 2.0, 3, 16.0) == [-30.0, -28.0, -26.0]
    assert drive.extension(PINS, [1.2, 1.3, 1.6, 1.7, 1.8], flat, 1.5, 2.0, 3, 16.0) == \
        [-30.0, -28.0, -26.0]
    assert drive.extension(PINS, [1.2, 1.3, 1.6, 1.7, 1.8], falling, 1.5, 2.0, 3, 16.0) == []


def test_extension_stops_at_the_ceiling():
    assert drive.extension(PINS, [1.0] * 5, [20.0] * 5, 1.5, 2.0, 3, -29.0) == [-30.0]
    assert drive.extension(PINS, [1.0] * 5, [20.0] * 5, 1.5, 2.0, 3, -32.0) == []
