import math

import numpy as np
import pytest

from kettlemixer import intermod


def records(fundamental=0.1, lower=1e-4, upper=3e-4, floor=0.0, start=0.0):
    time = np.linspace(start, start + intermod.RECORD, 100001)
    (low, high), (im_low, im_high) = intermod.if_frequencies()
    two = fundamental * (np.cos(2 * np.pi * low * time) + 0.5 * np.cos(2 * np.pi * high * time + 1))
    two += lower * np.sin(2 * np.pi * im_low * time) + upper * np.cos(2 * np.pi * im_high * time)
    single = fundamental * np.cos(2 * np.pi * low * time) + floor * np.cos(2 * np.pi * im_high * time)
    return time, two, single


# FREQUENCIES

def test_if_products_of_900_and_905_mhz():
    fundamentals, products = intermod.if_frequencies()
    assert fundamentals == pytest.approx((45e6, 50e6))
    assert products == pytest.approx((40e6, 55e6))


# IIP3

def test_iip3_of_a_known_record():
    time, two, single = records(upper=3e-4, floor=1e-6)
    result = intermod.measure((time, two), (time, single), 0.0, -35.0)
    # the weaker fundamental (0.05 V) against the stronger product (0.3 mV)
    assert result.fundamental_db == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert result.im3_db == pytest.approx(20 * math.log10(3e-4), abs=0.01)
    assert result.iip3_dbm == pytest.approx(-35 + 20 * math.log10(0.05 / 3e-4) / 2, abs=0.01)
    assert result.above_floor


def test_stronger_product_is_taken_in_either_order():
    time, two, single = records(lower=5e-4, upper=1e-4)
    first = intermod.measure((time, two), (time, single), 0.0, -35.0)
    time, two, single = records(lower=1e-4, upper=5e-4)
    second = intermod.measure((time, two), (time, single), 0.0, -35.0)
    assert first.im3_db == pytest.approx(second.im3_db, abs=0.01)
    assert first.im3_db == pytest.approx(20 * math.log10(5e-4), abs=0.01)


def test_floor_too_close_to_the_product_is_refused():
    time, two, single = records(upper=3e-4, floor=1e-4)
    assert not intermod.measure((time, two), (time, single), 0.0, -35.0).above_floor


def test_record_that_starts_late_is_read_in_its_window():
    time, two, single = records(start=440e-9)
    result = intermod.measure((time, two), (time, single), 440e-9, -30.0)
    assert result.im3_db == pytest.approx(20 * math.log10(3e-4), abs=0.01)


def test_short_record_fails():
    time, two, single = records()
    with pytest.raises(ValueError):
        intermod.measure((time[:1000], two[:1000]), (time, single), 0.0, -35.0)


def test_record_without_fundamental_fails():
    time, two, single = records(fundamental=0.0)
    with pytest.raises(ValueError):
        intermod.measure((time, two), (time, single), 0.0, -35.0)


# SLOPE

def test_slope_of_a_cubic_product_is_three():
    low = intermod.Intermod(-40.0, -30.0, -90.0, -150.0)
    high = intermod.Intermod(-35.0, -25.0, -75.0, -150.0)
    assert intermod.im3_slope(low, high) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        intermod.im3_slope(high, low)
