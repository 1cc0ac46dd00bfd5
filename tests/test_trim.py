import math

import pytest

from tia.trim import TrimError, choose_end_code, imbalance_pct, pick_code


def exponential_law(crossing, slope):
    return lambda code: math.exp(slope * (code - crossing))


@pytest.mark.parametrize(
    "crossing, slope, end, expected",
    [
        (5.3, 0.3, 0, 5),
        (10.6, 0.3, 15, 11),
        (2.6, -0.25, 0, 3),
        (12.4, -0.25, 15, 12),
        (-4.0, 0.3, 0, 0),
        (19.0, 0.3, 15, 15),
    ],
)
def test_pick_code_exponential_law(crossing, slope, end, expected):
    ratio = exponential_law(crossing, slope)
    assert pick_code(8, ratio(8), end, ratio(end)) == expected
    assert pick_code(end, ratio(end), 8, ratio(8)) == expected


def test_pick_code_custom_range():
    ratio = exponential_law(1.2, 0.3)
    assert pick_code(8, ratio(8), 0, ratio(0), lo=2, hi=12) == 2
    assert pick_code(0, ratio(0), 8, ratio(8), lo=2, hi=12) == 2


@pytest.mark.parametrize(
    "arguments",
    [
        (8, 1.2, 8, 0.9),
        (8, 0.0, 0, 0.9),
        (8, 1.2, 0, -0.9),
        (8, math.nan, 0, 0.9),
        (8, 1.2, 0, math.inf),
        (8, 1.2, 0, 1.2),
    ],
)
def test_pick_code_rejects(arguments):
    with pytest.raises(TrimError):
        pick_code(*arguments)


@pytest.mark.parametrize(
    "ratio, slope_sign, expected",
    [(1.3, 1, 0), (1.3, -1, 15), (0.7, 1, 15), (0.7, -1, 0)],
)
def test_choose_end_code(ratio, slope_sign, expected):
    assert choose_end_code(ratio, slope_sign) == expected


def test_choose_end_code_rejects():
    for ratio, slope_sign in ((0.0, 1), (-1.2, 1), (math.nan, -1), (1.2, 0), (1.2, 2)):
        with pytest.raises(TrimError):
            choose_end_code(ratio, slope_sign)


@pytest.mark.parametrize("crossing", [2.4, 5.3, 10.6, 13.2])
@pytest.mark.parametrize("slope", [0.3, -0.2])
def test_trim_sequence(crossing, slope):
    ratio = exponential_law(crossing, slope)
    end = choose_end_code(ratio(8), 1 if slope > 0 else -1)
    assert end == (0 if crossing < 8 else 15)
    assert pick_code(8, ratio(8), end, ratio(end)) == math.floor(crossing + 0.5)


def test_imbalance_pct():
    assert imbalance_pct(1.05, 1.0) == pytest.approx(5.0)
    assert imbalance_pct(1.0, 1.05) == pytest.approx(100 * 0.05 / 1.05)
    assert imbalance_pct(0.5, 1.0) == pytest.approx(50.0)
    assert imbalance_pct(0.25, 0.25) == 0.0


@pytest.mark.parametrize("amplitudes", [(0.0, 1.0), (1.0, 0.0), (-0.1, 0.1), (math.nan, 1.0), (1.0, math.inf)])
def test_imbalance_pct_rejects(amplitudes):
    with pytest.raises(TrimError):
        imbalance_pct(*amplitudes)
