import math

import numpy as np
import pytest

from measure import match
from measure.waveform import MeasureError

FREQUENCY = np.linspace(0.5e9, 2e9, 301)


def pins_admittance(frequency, conductance, capacitance_p, capacitance_n):
    """two pins to vss through capacitors, with a conductance across them"""
    omega = 2j * math.pi * np.asarray(frequency)
    admittance = np.zeros((len(omega), 2, 2), dtype=complex)
    admittance[:, 0, 0] = conductance + omega * capacitance_p
    admittance[:, 1, 1] = conductance + omega * capacitance_n
    admittance[:, 0, 1] = admittance[:, 1, 0] = -conductance
    return admittance


def runs(admittance, leg=50.0):
    """pin voltages and currents into the pins from each 50 ohm leg in turn"""
    legs = np.eye(2) / leg
    result = []
    for emf in (np.array([1.0, 0.0]), np.array([0.0, 1.0])):
        voltage = np.linalg.solve(admittance + legs, legs @ emf)
        current = (emf - voltage) / leg
        result.append((voltage[:, 0], voltage[:, 1], current[:, 0], current[:, 1]))
    return result


def test_a_100_ohm_load_reflects_nothing():
    first, second = runs(pins_admittance(FREQUENCY, 0.01, 0.0, 0.0))
    impedance = match.differential_impedance(first, second)
    assert np.allclose(impedance, 100.0, rtol=1e-9)
    assert np.all(match.magnitude_db(match.reflection(impedance)) < -150)


def test_a_known_rc_on_unequal_pins():
    # 100 ohm across the pins with 1.2 and 0.8 pF to vss: 0.5 pF differential
    first, second = runs(pins_admittance(FREQUENCY, 0.01, 1.2e-12, 0.8e-12))
    impedance = match.differential_impedance(first, second)
    expected = 100.0 / (1 + 2j * math.pi * FREQUENCY * 100.0 * 0.5e-12)
    assert np.allclose(impedance, expected, rtol=1e-9)
    s11 = match.reflection(impedance)
    x = 2 * math.pi * 1.5e9 * 100.0 * 0.5e-12
    assert match.at_frequency(FREQUENCY, s11, 1.5e9) == pytest.approx(-1j * x / (2 + 1j * x), rel=1e-9)
    assert match.at_frequency(FREQUENCY, match.magnitude_db(s11), 1.5e9) == pytest.approx(-12.80, abs=0.01)


def test_reflection_sign_and_reference():
    assert match.reflection(50.0) == pytest.approx(-1 / 3)
    assert match.reflection(200.0) == pytest.approx(1 / 3)
    assert match.reflection(50.0, reference=50.0) == 0


def test_the_legs_must_carry_their_emf():
    first, second = runs(pins_admittance(FREQUENCY, 0.01, 1e-12, 1e-12))
    match.check_legs("p", *first, 1.0, 0.0)
    match.check_legs("n", *second, 0.0, 1.0)
    with pytest.raises(MeasureError, match="run p: the p leg's emf is off"):
        match.check_legs("p", first[0], first[1], -first[2], first[3], 1.0, 0.0)
    with pytest.raises(MeasureError, match="run n: the p leg's emf is off"):
        match.check_legs("n", *first, 0.0, 1.0)
    with pytest.raises(MeasureError, match="the p leg's emf is off"):
        match.check_legs("p", first[0], first[1], 2 * first[2], first[3], 1.0, 0.0)


def test_runs_that_drive_alike_are_refused():
    first, _ = runs(pins_admittance(FREQUENCY, 0.01, 1e-12, 1e-12))
    with pytest.raises(MeasureError, match="drive the pins alike"):
        match.differential_impedance(first, first)
    with pytest.raises(MeasureError, match="differ in length"):
        match.differential_impedance(first, tuple(vector[:-1] for vector in first))
    with pytest.raises(MeasureError, match="not finite"):
        match.differential_impedance(first, (first[0], first[1], first[2] * np.nan, first[3]))


@pytest.mark.parametrize("rising", [True, False])
def test_worst_is_the_highest_inside_the_band(rising):
    values = np.linspace(-20.0, -11.0, FREQUENCY.size)
    values = values if rising else values[::-1]
    worst, frequency = match.worst_db(FREQUENCY, values, 0.5e9, 1.5e9)
    if rising:
        # 2 GHz reads higher but lies outside the band
        assert (worst, frequency) == (pytest.approx(-20.0 + 9.0 * 200 / 300), pytest.approx(1.5e9))
    else:
        assert (worst, frequency) == (pytest.approx(-11.0), pytest.approx(0.5e9))


def test_worst_needs_the_whole_band():
    with pytest.raises(MeasureError, match="band needs"):
        match.worst_db(FREQUENCY[FREQUENCY < 1.4e9], np.zeros(FREQUENCY[FREQUENCY < 1.4e9].size), 0.5e9, 1.5e9)
    with pytest.raises(MeasureError, match="band needs"):
        match.worst_db(FREQUENCY[FREQUENCY > 0.6e9], np.zeros(FREQUENCY[FREQUENCY > 0.6e9].size), 0.5e9, 1.5e9)
    with pytest.raises(MeasureError, match="must rise"):
        match.worst_db(FREQUENCY[::-1], np.zeros(FREQUENCY.size), 0.5e9, 1.5e9)


def test_at_frequency_needs_the_point():
    assert match.at_frequency(FREQUENCY, np.arange(FREQUENCY.size), 915e6) == 83
    with pytest.raises(MeasureError, match="no point at 9.17e\\+08 Hz"):
        match.at_frequency(FREQUENCY, np.arange(FREQUENCY.size), 917e6)


def test_pin_capacitance_of_a_known_load():
    voltage = np.full(FREQUENCY.size, 0.5 + 0.1j)
    current = 2j * math.pi * FREQUENCY * 110e-15 * voltage + 1e-3 * voltage
    assert np.allclose(match.pin_capacitance(FREQUENCY, voltage, current), 110e-15, rtol=1e-9)
    assert np.allclose(match.pin_capacitance(FREQUENCY, voltage, -current), -110e-15, rtol=1e-9)


def test_pin_capacitance_refuses_bad_vectors():
    voltage = np.full(FREQUENCY.size, 0.5)
    with pytest.raises(MeasureError, match="differ in length"):
        match.pin_capacitance(FREQUENCY, voltage[:-1], voltage[:-1])
    with pytest.raises(MeasureError, match="voltage is zero"):
        match.pin_capacitance(FREQUENCY, 0 * voltage, voltage)
    with pytest.raises(MeasureError, match="not finite"):
        match.pin_capacitance(FREQUENCY, voltage, np.full(FREQUENCY.size, np.nan))
