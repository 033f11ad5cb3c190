import math

import numpy as np
import pytest

from measure import twotone
from measure.spectrum import hann_tone
from measure.waveform import MeasureError

A1, A3 = 3.0, -40.0
TONES = (10e6, 15e6)


def cubic_run(power_dbm, a3=A3, tilt=1.0, order=TONES):
    """two tones through a cubic, the second output tone scaled by tilt, read as the bench reads them"""
    time = np.linspace(0, 500e-9, 100001)
    amplitude = twotone.emf_amplitude(power_dbm)
    x = amplitude * (np.cos(2 * np.pi * TONES[0] * time) + np.cos(2 * np.pi * TONES[1] * time))
    y = A1 * x + a3 * x**3
    frequencies = (*order, *twotone.products(*order))
    found = {f: abs(hann_tone(time, y, f, 100e-9, 500e-9)) for f in frequencies}
    found[TONES[1]] *= tilt
    return found


def known_intercept(power_dbm, a3=A3):
    """what a two-tone run reads from a cubic: the tones are compressed by 9/4 a3 A^2, the products are 3/4 a3 A^3"""
    square = twotone.emf_amplitude(power_dbm) ** 2
    return power_dbm + 10 * math.log10(abs(A1 + 9 / 4 * a3 * square) / abs(3 / 4 * a3 * square))


def test_available_power_of_the_bench_source():
    assert twotone.available_dbm(2 * 4.472136e-3) == pytest.approx(-40.0, abs=1e-4)
    assert twotone.emf_amplitude(-40.0) == pytest.approx(8.944272e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        twotone.available_dbm(0.0)


def test_products_sit_beside_their_tones():
    assert twotone.products(10e6, 15e6) == (5e6, 20e6)
    assert twotone.products(15e6, 10e6) == (20e6, 5e6)
    with pytest.raises(MeasureError):
        twotone.products(10e6, 10e6)


def test_cubic_intercept_is_found_and_a3_twice_as_large_moves_it():
    found = twotone.two_tone(-30.0, cubic_run(-30.0), *TONES)
    assert found == pytest.approx(known_intercept(-30.0), abs=0.02)
    # far below compression the read intercept is the cubic's own
    assert known_intercept(-60.0) == pytest.approx(twotone.available_dbm(math.sqrt(4 * A1 / (3 * abs(A3)))), abs=0.01)
    doubled = twotone.two_tone(-30.0, cubic_run(-30.0, a3=2 * A3), *TONES)
    assert doubled == pytest.approx(known_intercept(-30.0, a3=2 * A3), abs=0.02)
    assert found - doubled > 2.9


def test_worst_product_is_taken_in_both_tone_orders():
    # a weaker upper tone at the output lowers the intercept of the product beside it
    found = cubic_run(-30.0, tilt=0.5)
    forward = twotone.two_tone(-30.0, found, *TONES)
    backward = twotone.two_tone(-30.0, found, *reversed(TONES))
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(known_intercept(-30.0) - 10 * math.log10(2), abs=0.02)


def test_slopes_of_a_cubic_and_of_a_square():
    low, high = cubic_run(-35.0), cubic_run(-30.0)
    slopes, cubic = twotone.cubic_slopes(-35.0, low, -30.0, high, *TONES)
    assert slopes == pytest.approx([3.0, 3.0], abs=0.02)
    assert cubic
    square = dict(high)
    square[5e6] = low[5e6] * 10 ** (10 / 20)
    slopes, cubic = twotone.cubic_slopes(-35.0, low, -30.0, square, *TONES)
    assert slopes[0] == pytest.approx(2.0, abs=0.02)
    assert not cubic
    with pytest.raises(MeasureError, match="rising order"):
        twotone.cubic_slopes(-30.0, high, -35.0, low, *TONES)


def test_missing_or_garbled_amplitudes_fail():
    found = cubic_run(-30.0)
    del found[20e6]
    with pytest.raises(MeasureError, match="20 MHz|2e\\+07"):
        twotone.two_tone(-30.0, found, *TONES)
    found = cubic_run(-30.0)
    found[5e6] = float("nan")
    with pytest.raises(MeasureError, match="product"):
        twotone.two_tone(-30.0, found, *TONES)
    found = cubic_run(-30.0)
    found[5e6] = 2 * found[10e6]
    with pytest.raises(MeasureError, match="not below"):
        twotone.two_tone(-30.0, found, *TONES)


def straight_lines(intercept=-6.0, output=4.0, levels=(-40, -35, -30, -25, -20, -15, -10)):
    """tone and product in dB on slope-1 and slope-3 lines meeting at a known point"""
    tones = [output + level - intercept for level in levels]
    products = [output + 3 * (level - intercept) for level in levels]
    return list(map(float, levels)), tones, products


def test_extrapolated_lines_meet_at_the_known_intercept():
    levels, tones, products = straight_lines()
    level, output, used = twotone.extrapolated_intercept(levels, tones, products)
    assert (level, output) == pytest.approx((-6.0, 4.0), abs=0.01)
    assert used == levels
    # a product 6 dB higher, twice the amplitude, lowers the intercept by 3 dB
    level, output, _ = twotone.extrapolated_intercept(levels, tones, [value + 6 for value in products])
    assert (level, output) == pytest.approx((-9.0, 1.0), abs=0.01)


def test_floor_and_compression_are_left_out_of_the_fit():
    levels, tones, products = straight_lines()
    products[0] = products[1] - 5
    tones[-2:] = [tones[-3] + 1, tones[-3] - 2]
    level, output, used = twotone.extrapolated_intercept(levels, tones, products)
    assert (level, output) == pytest.approx((-6.0, 4.0), abs=0.01)
    assert used == [-35.0, -30.0, -25.0, -20.0]


def test_swapped_slopes_or_garbled_points_fail():
    levels, tones, products = straight_lines()
    with pytest.raises(MeasureError, match="small-signal"):
        twotone.extrapolated_intercept(levels, products, tones)
    with pytest.raises(MeasureError, match="small-signal"):
        twotone.extrapolated_intercept(levels, tones, [2 * level for level in levels])
    with pytest.raises(MeasureError, match="pair up"):
        twotone.extrapolated_intercept(levels, tones, products[1:])
    with pytest.raises(MeasureError, match="not finite"):
        twotone.extrapolated_intercept(levels, tones, products[:-1] + [float("nan")])
    with pytest.raises(MeasureError, match="rising order"):
        twotone.extrapolated_intercept(levels[::-1], tones[::-1], products[::-1])


@pytest.mark.parametrize("shift", [0.5e-3, -0.5e-3])
def test_second_order_intercept_against_a_hand_computed_number(shift):
    # -20 dBm + 20 log10(30 mV / (2 * 0.5 mV)), whichever way the mean moves
    assert twotone.second_order_intercept_dbm(-20.0, 30e-3, shift) == pytest.approx(9.5424, abs=1e-4)
    assert twotone.second_order_intercept_dbm(-20.0, 30e-3, 2 * shift) == pytest.approx(3.5218, abs=1e-4)


def test_second_order_intercept_of_a_square_law():
    # y = x + 0.5 x^2 at 100 mV: the tone is 100 mV and the mean moves by 0.5 * 0.1^2 / 2 = 2.5 mV
    time = np.linspace(0, 200e-9, 20001)
    x = 0.1 * np.cos(2 * np.pi * 10e6 * time)
    y = x + 0.5 * x**2
    tone = 2 * abs(np.mean(y[:-1] * np.exp(-2j * np.pi * 10e6 * time[:-1])))
    shift = np.mean(y[:-1])
    assert tone == pytest.approx(0.1, rel=1e-9) and shift == pytest.approx(2.5e-3, rel=1e-9)
    assert twotone.second_order_intercept_dbm(0.0, tone, shift) == pytest.approx(20 * math.log10(20), abs=1e-6)


@pytest.mark.parametrize("tone, shift", [(30e-3, 0.0), (30e-3, math.nan), (30e-3, math.inf), (0.0, 1e-3), (math.nan, 1e-3)])
def test_second_order_intercept_refuses_an_undecided_value(tone, shift):
    with pytest.raises(MeasureError):
        twotone.second_order_intercept_dbm(-20.0, tone, shift)
