import math

import numpy as np
import pytest

from measure import fit
from measure.waveform import MeasureError

BAND = np.logspace(8, math.log10(2.5e9), 15)


def test_pin_admittance_of_a_resistor_and_capacitor():
    g, c = fit.pin_admittance(915e6, 2e-3 + 2j * math.pi * 915e6 * 1.5e-12)
    assert (g, c) == (pytest.approx(2e-3), pytest.approx(1.5e-12))
    with pytest.raises(MeasureError, match="negative"):
        fit.pin_admittance(915e6, -2e-3 + 1e-3j)


TERMINATION_BAND = np.linspace(0.5e9, 2e9, 16)


def test_termination_conductance_and_capacitance_of_either_sign():
    omega = 2 * math.pi * TERMINATION_BAND
    low = 0.2e-3 + 1j * omega * 0.47e-12
    for capacitance in (-18e-15, 18e-15):
        high = low + 9.6e-3 + 1j * omega * capacitance
        g, c, worst = fit.termination_fit(TERMINATION_BAND, low, high)
        assert (g, c) == (pytest.approx(9.6e-3), pytest.approx(capacitance))
        assert worst < 1e-9


def test_termination_refuses_no_termination_and_a_poor_fit():
    omega = 2 * math.pi * TERMINATION_BAND
    low = 0.2e-3 + 1j * omega * 0.47e-12
    # no termination: what match adds is rounding, scattered about a small mean
    scatter = 1e-15 * (1 + 3 * (-1) ** np.arange(TERMINATION_BAND.size))
    with pytest.raises(MeasureError, match="miss"):
        fit.termination_fit(TERMINATION_BAND, low, low + scatter)
    with pytest.raises(MeasureError, match="not positive"):
        fit.termination_fit(TERMINATION_BAND, low, low - 9.6e-3)
    # a series inductance bends the added admittance away at either end of the band
    series = low + 1 / (104 + 1j * omega * 2e-9)
    with pytest.raises(MeasureError, match="miss"):
        fit.termination_fit(TERMINATION_BAND, low, series)
    for end in (0, -1):
        bent = low + 9.6e-3
        bent[end] *= 1.05
        with pytest.raises(MeasureError, match="miss"):
            fit.termination_fit(TERMINATION_BAND, low, bent)


def test_termination_refuses_garbled_input():
    low = np.full(TERMINATION_BAND.shape, 1e-3 + 0j)
    high = low + 9.6e-3
    with pytest.raises(MeasureError, match="not finite"):
        fit.termination_fit(TERMINATION_BAND, low, np.where(TERMINATION_BAND > 1e9, np.nan, high))
    with pytest.raises(MeasureError, match="at least 2"):
        fit.termination_fit(TERMINATION_BAND, low[:3], high)
    with pytest.raises(MeasureError, match="rise"):
        fit.termination_fit(TERMINATION_BAND[::-1], low, high)


def test_transconductance_zero_and_poles_are_recovered():
    data = -1.1e-3 * fit.transfer(BAND, 0.34e9, 0.77e9, 2.5e9, 4e9)
    gm, zero, *poles, worst = fit.transconductance_fit(BAND, data)
    assert gm == pytest.approx(-1.1e-3, rel=1e-3)
    assert zero == pytest.approx(0.34e9, rel=1e-3)
    assert poles[0] == pytest.approx(0.77e9, rel=1e-3)
    assert worst < 0.01
    lower = fit.transconductance_fit(BAND, -1.1e-3 * fit.transfer(BAND, 0.17e9, 0.77e9, 2.5e9, 4e9))
    assert lower[1] == pytest.approx(0.17e9, rel=1e-3)


def test_transconductance_fit_refuses_bad_data():
    data = 1e-3 * fit.transfer(BAND, 0.34e9, 0.77e9, 2.5e9, 4e9)
    data[3] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        fit.transconductance_fit(BAND, data)
    with pytest.raises(MeasureError, match="at least 10"):
        fit.transconductance_fit(BAND[:3], data[:3])
    with pytest.raises(MeasureError, match="rise"):
        fit.transconductance_fit(BAND[::-1], data)


def test_load_resistance_and_capacitance_per_side():
    frequency = np.array([10e6, 100e6, 300e6, 1e9])
    side = 1 / (1 / 2.1e3 + 2j * math.pi * frequency * 0.8e-12)
    r, c = fit.load_fit(frequency, 2 * side)
    assert (r, c) == (pytest.approx(2.1e3), pytest.approx(0.8e-12))


def test_follower_thevenin_with_the_load_in_place():
    omega = 2 * math.pi * 10e6
    inner = 1 / 5e3 + 1j * omega * 0.1e-12
    load = 1j * omega * 1e-12
    gain_loaded = 0.85 * inner / (inner + load)
    impedance = 2 / (inner + load)
    gain, r_out, c_out = fit.follower_fit(10e6, gain_loaded, impedance, 1e-12)
    assert (gain, r_out, c_out) == (pytest.approx(0.85), pytest.approx(5e3), pytest.approx(0.1e-12))


def test_lo_path_pole_lead_and_inversion():
    ratio = 0.9 / (1 + 1j * 905e6 / 4e9)
    assert fit.lo_path_fit(905e6, ratio) == (pytest.approx(0.9), pytest.approx(4e9))
    assert fit.lo_path_fit(905e6, 0.8 * (1 + 0.01j)) == (pytest.approx(abs(0.8 * (1 + 0.01j))), math.inf)
    with pytest.raises(MeasureError, match="inverted"):
        fit.lo_path_fit(905e6, -0.9)


def test_steering_knees_in_either_polarity():
    delta = np.linspace(-0.6, 0.6, 25)
    # a tail that has nearly saturated at the ends, as the fit normalises to them
    curve = fit.steering(delta, 0.06, 0.2, 0.3)
    for gain in (0.7 * np.exp(1.2j), -0.7):
        knee, tail_knee, share, worst = fit.steering_fit(delta, gain * curve)
        assert (knee, tail_knee, share) == (pytest.approx(0.06, rel=0.02), pytest.approx(0.2, rel=0.05), pytest.approx(0.3, rel=0.05))
        assert worst < 2e-3
    knee, tail_knee, share, worst = fit.steering_fit(delta, np.tanh(delta / 0.06))
    assert knee == pytest.approx(0.06, rel=0.02)
    assert share < 0.02


def test_steering_refuses_a_quad_that_does_not_switch():
    delta = np.linspace(-0.6, 0.6, 25)
    with pytest.raises(MeasureError, match="does not switch"):
        fit.steering_fit(delta, 0.7 * np.tanh(delta / 0.08) + 0.7)
    with pytest.raises(MeasureError, match="rise"):
        fit.steering_fit(delta[::-1], np.tanh(delta / 0.08))
    with pytest.raises(MeasureError, match="at least 7"):
        fit.steering_fit(delta[10:15], np.tanh(delta[10:15] / 0.08))


def test_switching_efficiency_of_a_hard_and_a_soft_quad():
    square = fit.trapezoid(4096, 1.0, 1e-3)
    assert fit.switching_efficiency(square, 1e-3) == pytest.approx(1.0, abs=2e-3)
    # a knee far above the swing leaves the quad linear: the first harmonic is the sine's own
    sine = 0.01 * np.cos(2 * math.pi * np.arange(4096) / 4096)
    assert fit.switching_efficiency(sine, 1.0) == pytest.approx(0.01 * math.pi / 4, rel=1e-3)


def test_filtered_wave_through_a_gain_and_a_pole():
    wave = np.cos(2 * math.pi * np.arange(256) / 256)
    out = fit.filtered(wave, 1e9, lambda f: 0.5 / (1 + 1j * f / 1e9))
    assert np.max(out) == pytest.approx(0.5 / math.sqrt(2), rel=1e-3)


def synthetic_compression(ratio, amplitude, gain=3.0):
    return gain * (1 + 0.75 * ratio * np.asarray(amplitude) ** 2)


def test_compression_ratio_is_recovered_in_either_order():
    amplitude = np.array([0.02, 0.0356, 0.0632, 0.1125])
    found, small, used, worst = fit.compression_fit(amplitude, synthetic_compression(-2.0, amplitude))
    assert found == pytest.approx(-2.0, rel=1e-6)
    assert small == pytest.approx(3.0)
    assert used == 4
    backward = fit.compression_fit(amplitude[::-1], synthetic_compression(-2.0, amplitude[::-1]))
    assert backward[0] == pytest.approx(found)
    doubled = fit.compression_fit(amplitude, synthetic_compression(-4.0, amplitude))
    assert doubled[0] == pytest.approx(-4.0, rel=1e-6)


def test_compression_leaves_out_points_past_one_db():
    amplitude = np.array([0.02, 0.0356, 0.0632, 0.1125, 0.4])
    gain = synthetic_compression(-2.0, amplitude)
    gain[-1] = 1.0
    found, _, used, _ = fit.compression_fit(amplitude, gain)
    assert used == 4
    assert found == pytest.approx(-2.0, rel=1e-6)


def test_compression_drops_a_top_point_that_higher_orders_bend():
    amplitude = np.array([0.0263, 0.0467, 0.0830, 0.1476])
    gain = synthetic_compression(-2.0, amplitude)
    # a fifth-order term at the top level alone, 0.3 dB more compression than the cubic's
    gain[-1] *= 10 ** (-0.3 / 20)
    found, _, used, worst = fit.compression_fit(amplitude, gain)
    assert used == 3
    assert found == pytest.approx(-2.0, rel=1e-6)
    assert worst < 1e-6


def test_compression_without_a_cubic_region_fails():
    amplitude = np.array([0.02, 0.0356, 0.0632, 0.1125])
    with pytest.raises(MeasureError, match="no cubic region"):
        fit.compression_fit(amplitude, synthetic_compression(-60.0, amplitude))
    bent = synthetic_compression(-2.0, amplitude)
    bent[1] *= 1.01
    with pytest.raises(MeasureError, match="misses one"):
        fit.compression_fit(amplitude, bent)
    with pytest.raises(MeasureError, match="not finite"):
        fit.compression_fit(amplitude, [3.0, np.nan, 3.0, 3.0])
    with pytest.raises(MeasureError, match="at least 3"):
        fit.compression_fit(amplitude[:2], [3.0, 3.0])


def test_intercept_amplitude_of_a_cubic():
    assert fit.intercept_amplitude(-2.0) == pytest.approx(math.sqrt(2 / 3))
    with pytest.raises(MeasureError):
        fit.intercept_amplitude(0.0)


# an ngspice ac sweep from 0.1 mHz to 1 GHz, 10 points a decade, as in the servo loop bench
SERVO_SWEEP = np.logspace(-4, 9, 131)


def two_poles(frequency, t0, first, second):
    return t0 / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def test_servo_fit_recovers_a_two_pole_loop():
    # |t| = 1 where (1 + a f^2)(1 + b f^2) = t0^2, with a = 1 / 60^2 and b = 1 / 700e3^2
    t0, first, second = 500.0, 60.0, 700e3
    a, b = first**-2, second**-2
    crossing = math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - t0**2))) / (2 * a * b))
    t0_db, f_hp, pole, margin, worst = fit.servo_fit(SERVO_SWEEP, two_poles(SERVO_SWEEP, t0, first, second))
    assert t0_db == pytest.approx(20 * math.log10(t0), abs=1e-6)
    assert f_hp == pytest.approx(crossing, rel=1e-3)
    assert pole == pytest.approx(second, rel=0.01)
    lag = math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    assert margin == pytest.approx(180 - lag, abs=0.05)
    assert worst < 0.01
    assert abs(fit.servo_loop_gain(f_hp, t0_db, f_hp, pole)) == pytest.approx(1.0, rel=1e-9)


def test_servo_fit_of_one_pole_leaves_the_second_pole_far_out():
    _, f_hp, pole, _, worst = fit.servo_fit(SERVO_SWEEP, two_poles(SERVO_SWEEP, 500.0, 60.0, math.inf))
    assert f_hp == pytest.approx(math.sqrt(500.0**2 - 1) * 60.0, rel=1e-3)
    assert pole > 100 * f_hp
    assert worst < 0.01


def test_servo_fit_refuses_garbled_loops():
    loop = two_poles(SERVO_SWEEP, 500.0, 60.0, 700e3)
    with pytest.raises(MeasureError, match="stable negative"):
        fit.servo_fit(SERVO_SWEEP, -loop)
    with pytest.raises(MeasureError, match="not finite"):
        fit.servo_fit(SERVO_SWEEP, np.where(SERVO_SWEEP > 1e3, np.nan, loop))
    with pytest.raises(MeasureError, match="differ in shape"):
        fit.servo_fit(SERVO_SWEEP[:-1], loop)
    # a notch through one below the crossing gives three crossings
    notch = loop * np.where((SERVO_SWEEP > 10) & (SERVO_SWEEP < 20), 1e-3, 1)
    with pytest.raises(MeasureError, match="one pole needs one crossing"):
        fit.servo_fit(SERVO_SWEEP, notch)
    with pytest.raises(MeasureError, match="second pole below f_hp"):
        fit.servo_fit(SERVO_SWEEP, two_poles(SERVO_SWEEP, 500.0, 60.0, 10e3))
    # a lead at twice the crossing flattens the loop at about a half, which no second pole gives
    lead = two_poles(SERVO_SWEEP, 500.0, 60.0, 600e3) * (1 + 1j * SERVO_SWEEP / 60e3)
    with pytest.raises(MeasureError, match="misses the closed if path"):
        fit.servo_fit(SERVO_SWEEP, lead)
