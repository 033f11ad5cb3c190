import math

import numpy as np
import pytest

from measure.mixer import (
    conversion_gain_db,
    flatness_db,
    offset_mv,
    power_mw,
    settle_time_us,
    startup_problems,
    supply_arrival,
    tail_us,
    supply_drift,
)
from measure.waveform import MeasureError

WINDOW = (100e-9, 300e-9)


def synthetic_mixer(time, amplitude, gain):
    rf = amplitude * np.cos(2 * np.pi * 915e6 * time + 0.3)
    output = gain * amplitude * np.cos(2 * np.pi * 10e6 * time - 1.1)
    feedthrough = 0.05 * amplitude * np.cos(2 * np.pi * 915e6 * time)
    lo = 0.02 * np.cos(2 * np.pi * 905e6 * time)
    return 0.6 + rf / 2, 0.6 - rf / 2, 0.9 + (output + feedthrough) / 2 + lo, 0.9 - (output + feedthrough) / 2 + lo


def test_conversion_gain_of_a_synthetic_mixer(uneven_time):
    time = uneven_time(0.0, 300e-9, 10e-12)
    rf_p, rf_n, if_p, if_n = synthetic_mixer(time, 0.01, 3.7)
    expected = 20 * math.log10(3.7)
    gain = conversion_gain_db(time, rf_p, rf_n, if_p, if_n, 915e6, 10e6, *WINDOW)
    assert gain == pytest.approx(expected, abs=0.05)
    swapped_outputs = conversion_gain_db(time, rf_p, rf_n, if_n, if_p, 915e6, 10e6, *WINDOW)
    assert swapped_outputs == pytest.approx(expected, abs=0.05)
    swapped_ports = conversion_gain_db(time, if_p, if_n, rf_p, rf_n, 915e6, 10e6, *WINDOW)
    assert abs(swapped_ports - expected) > 20


def test_flatness_in_both_orders():
    assert flatness_db(12.0, 10.5) == pytest.approx(1.5)
    assert flatness_db(10.5, 12.0) == pytest.approx(1.5)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, last", [(1.0e-3, 1.02e-3), (1.02e-3, 1.0e-3)])
def test_supply_drift_rising_and_falling(uneven_time, sign, first, last):
    time = uneven_time(0.0, 300e-9, 10e-12)
    current = sign * np.interp(time, WINDOW, (first, last))
    # halves average 1.005 and 1.015 ma against 1.010 ma overall
    assert supply_drift(time, current, *WINDOW) == pytest.approx(0.01 / 1.01, rel=1e-9)


def test_power_uses_the_mean_current(uneven_time):
    time = uneven_time(0.0, 300e-9, 10e-12)
    current = -1.2e-3 + 0.3e-3 * np.sin(2 * np.pi * 905e6 * time)
    assert power_mw(time, current, 1.8, *WINDOW) == pytest.approx(2.16, rel=1e-3)


def test_offset_sign_and_value(uneven_time):
    window = (100e-9, 100e-9 + 181 / 905e6)
    time = uneven_time(0.0, 320e-9, 10e-12)
    ripple = 0.05 * np.sin(2 * np.pi * 905e6 * time)
    if_p = 0.9 + 0.006 + ripple
    if_n = 0.9 - 0.006 - ripple
    assert offset_mv(time, if_p, if_n, *window) == pytest.approx(12.0, abs=0.01)
    assert offset_mv(time, if_n, if_p, *window) == pytest.approx(-12.0, abs=0.01)


def supply_ramp(time, ramp_end):
    return np.interp(time, (0.0, ramp_end), (0.0, 1.8))


def test_settle_of_an_exponential_approach():
    time = np.linspace(0.0, 15e-6, 30001)
    supply = supply_ramp(time, 1e-6)
    reference = 0.054 * (1 - np.exp(-time / 0.5e-6))
    # supply within 0.1 % at 0.999 us, reference within 5 % at 0.5 us * ln 20 = 1.49787 us
    assert settle_time_us(time, supply, reference) == pytest.approx(1.49787 - 0.999, abs=1e-3)


def test_settle_takes_the_last_leaving_of_the_band():
    time = np.linspace(0.0, 5e-6, 5001)
    supply = supply_ramp(time, 0.5e-6)
    reference = np.interp(time, (0, 1e-6, 2e-6, 2.1e-6, 2.3e-6, 2.4e-6), (0, 0.05, 0.05, 0.06, 0.06, 0.05))
    # reference falls back through 1.05 * 0.05 at 2.375 us, supply arrives at 0.4995 us
    assert settle_time_us(time, supply, reference) == pytest.approx(2.375 - 0.4995, abs=1e-6)


def test_settle_counts_from_the_arrival_of_the_supply():
    time = np.linspace(0.0, 40e-6, 40001)
    supply = supply_ramp(time, 20e-6)
    reference = np.interp(time, (0, 20e-6, 21e-6), (0, 0.04, 0.05))
    # supply arrives at 19.98 us, reference enters 5 % of 0.05 at 20.75 us
    assert settle_time_us(time, supply, reference) == pytest.approx(20.75 - 19.98, abs=1e-6)


def test_settle_is_zero_when_the_reference_settles_before_the_supply():
    time = np.linspace(0.0, 5e-6, 5001)
    supply = supply_ramp(time, 2e-6)
    reference = np.interp(time, (0, 1e-6), (0, 0.05))
    assert settle_time_us(time, supply, reference) == 0.0


def test_startup_problems():
    # UT ln 8 is 53.75 mV at 27 C and 41.75 mV at -40 C
    assert startup_problems(0.054, 27.0, math.log(8), 0.05) == []
    assert startup_problems(-0.054, 27.0, math.log(8), 0.05) == []
    assert startup_problems(0.045, -40.0, math.log(8), 0.05) == []
    for reference_end, temp in ((0.066, 27.0), (0.042, 27.0), (0.0, 27.0), (0.054, -40.0)):
        (problem,) = startup_problems(reference_end, temp, math.log(8), 0.05)
        assert "outside 20 %" in problem
    (problem,) = startup_problems(0.054, 27.0, math.log(8), 0.2)
    assert "still conducts" in problem
    assert len(startup_problems(0.0, 27.0, math.log(8), 0.2)) == 2


def test_startup_problems_centre_on_the_body_factor():
    # 1.47 UT ln 8 is 79.0 mV at 27 C
    assert startup_problems(0.079, 27.0, math.log(8), 0.05, factor=1.47) == []
    for reference_end in (0.054, 0.0975, 0.062):
        (problem,) = startup_problems(reference_end, 27.0, math.log(8), 0.05, factor=1.47)
        assert "outside 20 %" in problem


def test_supply_arrival_and_tail():
    time = np.linspace(0.0, 24e-6, 24001)
    supply = supply_ramp(time, 20e-6)
    # within 0.1 % of 1.8 V at 19.98 us
    assert supply_arrival(time, supply) == pytest.approx(19.98e-6, abs=1e-12)
    assert tail_us(time, supply) == pytest.approx(24 - 19.98, abs=1e-6)
    # a 10 us ramp arrives at 9.99 us
    assert supply_arrival(time, supply_ramp(time, 10e-6)) == pytest.approx(9.99e-6, abs=1e-12)
