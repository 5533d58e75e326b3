import numpy as np
import pytest

from kettlemixer.compression import input_p1db

LINEAR_GAIN = 10 ** (12 / 20)
RESISTANCE = 50.0


def cubic_gain_db(level_dbm, third_order):
    # y = a1 x - a3 x^3 driven by a sine of amplitude A keeps a fundamental of a1 A (1 - 3/4 (a3/a1) A^2)
    amplitude_squared = 2 * RESISTANCE * 1e-3 * 10 ** (np.asarray(level_dbm) / 10)
    return 20 * np.log10(LINEAR_GAIN * (1 - 0.75 * third_order * amplitude_squared))


# Third-order term that puts the 1 dB point of y/x against a1 at -10 dBm (A^2 = 0.01 V^2)
THIRD_ORDER = (1 - 10 ** (-1 / 20)) / (0.75 * 0.01)


# KNOWN CURVES

def test_cubic_coarse_levels():
    levels = [-30.0, -20.0, -15.0, -12.0, -9.0]
    gains = cubic_gain_db(levels, THIRD_ORDER)
    np.testing.assert_allclose(gains, [11.99054904, 11.90502440, 11.69603984, 11.38257528, 10.72115231], atol=1e-8)

    # g0 - 1 = 10.99054904 lies between -12 and -9 dBm:
    # -12 + 3 (10.99054904 - 11.38257528) / (10.72115231 - 11.38257528) = -10.22190
    result = input_p1db(levels, gains)
    assert result.value == pytest.approx(-10.22190, abs=1e-4)
    assert not result.is_lower_bound
    assert result.small_signal_gain == pytest.approx(11.99054904, abs=1e-8)


def test_cubic_fine_levels_match_exact():
    # exact point relative to the gain at -40 dBm: 1 - c P = 10^(-1/20) (1 - c P0)
    c = 0.75 * THIRD_ORDER * 2 * RESISTANCE * 1e-3
    reference = 1 - c * 1e-4
    exact = 10 * np.log10((1 - 10 ** (-1 / 20) * reference) / c)
    assert exact == pytest.approx(-9.996, abs=1e-3)

    levels = [-40.0, -10.4, -10.2, -10.0, -9.8]
    result = input_p1db(levels, cubic_gain_db(levels, THIRD_ORDER))
    assert result.value == pytest.approx(exact, abs=0.01)
    assert not result.is_lower_bound


def test_never_compresses():
    result = input_p1db([-30, -25, -20, -15, -10], [12.0, 11.9, 11.7, 11.5, 11.2])
    assert result.value == -10
    assert result.is_lower_bound
    assert result.small_signal_gain == 12.0


def test_exactly_one_db_at_a_level():
    result = input_p1db([-30, -25, -20, -15, -10], [12.0, 11.8, 11.5, 11.0, 10.0])
    assert result.value == pytest.approx(-15.0, abs=1e-12)
    assert not result.is_lower_bound


def test_expansion_before_compression():
    # -20 + 5 (9 - 10.2) / (8.8 - 10.2) = -15.714286
    result = input_p1db([-30, -25, -20, -15, -10], [10.0, 10.5, 10.2, 8.8, 7.0])
    assert result.value == pytest.approx(-15.714286, abs=1e-6)


def test_first_crossing_low():
    # -30 + 10 (9 - 10) / (8.5 - 10) = -23.333333, although the gain recovers at -15 dBm
    result = input_p1db([-30, -20, -15, -10, -5], [10.0, 8.5, 9.5, 8.0, 7.0])
    assert result.value == pytest.approx(-23.333333, abs=1e-6)


def test_first_crossing_high():
    # -15 + 5 (9 - 9.4) / (8.5 - 9.4) = -12.777778, although the gain recovers at -5 dBm
    result = input_p1db([-30, -20, -15, -10, -5], [10.0, 9.5, 9.4, 8.5, 8.8])
    assert result.value == pytest.approx(-12.777778, abs=1e-6)


# BAD INPUT

@pytest.mark.parametrize("levels, gains, message", [
    ([-30, -20], [10.0, 9.0], "at least three"),
    ([-30, -10, -20, -5, 0], [10.0, 9.9, 9.8, 9.0, 8.0], "rise strictly"),
    ([-10, -15, -20, -25, -30], [7.0, 8.8, 10.2, 10.5, 10.0], "rise strictly"),
    ([-30, -20, -20, -10, -5], [10.0, 9.9, 9.8, 9.0, 8.0], "rise strictly"),
    ([-30, -20, -15, -10, -5], [10.0, 9.9, np.nan, 9.0, 8.0], "NaN"),
    ([-30, np.nan, -15, -10, -5], [10.0, 9.9, 9.8, 9.0, 8.0], "NaN"),
    ([-30, -20, -15, -10, -5], [10.0, 9.9, 9.8, 9.0], "equal length"),
])
def test_rejects(levels, gains, message):
    with pytest.raises(ValueError, match=message):
        input_p1db(levels, gains)
