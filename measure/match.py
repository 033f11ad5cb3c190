import numpy as np

from .waveform import MeasureError

REFERENCE_OHM = 100.0
# the match bench's table of the differential input impedance and s11, which the s11 curve reads
TABLE_FILE = "match.csv"
TABLE_HEADER = ["frequency_hz", "zin_real_ohm", "zin_imag_ohm", "s11_db"]
LEG_OHM = REFERENCE_OHM / 2
# each run's own leg carries an emf of one volt and the other leg none
EMF_TOLERANCE = 1e-3
FREQUENCY_TOLERANCE = 1e-6


def _complex(label, *arrays):
    arrays = [np.asarray(array, dtype=complex) for array in arrays]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays) or arrays[0].size < 1:
        raise MeasureError(f"{label}: vectors differ in shape or are empty")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{label}: input is not finite")
    return arrays


def check_legs(run, pin_p, pin_n, current_p, current_n, emf_p, emf_n):
    """each leg's emf, from the pin voltage and the current into the pin through its 50 ohm"""
    for leg, pin, current, emf in (("p", pin_p, current_p, emf_p), ("n", pin_n, current_n, emf_n)):
        found = pin + LEG_OHM * current
        error = np.max(np.abs(found - emf))
        if not error <= EMF_TOLERANCE:
            raise MeasureError(f"run {run}: the {leg} leg's emf is off by {error:.3g} V from {emf:g} V")


def differential_impedance(first, second):
    """differential impedance of two pins from two runs, each (v_p, v_n, i_p, i_n) with i into the pin"""
    first = _complex("first run", *first)
    second = _complex("second run", *second)
    if first[0].shape != second[0].shape:
        raise MeasureError("the two runs differ in length")
    voltage = np.stack([np.stack([first[0], second[0]], -1), np.stack([first[1], second[1]], -1)], -2)
    current = np.stack([np.stack([first[2], second[2]], -1), np.stack([first[3], second[3]], -1)], -2)
    determinant = np.linalg.det(voltage)
    scale = np.max(np.abs(voltage), axis=(-2, -1)) ** 2
    if not np.all(np.abs(determinant) > 1e-9 * scale):
        raise MeasureError("the two runs drive the pins alike, so the pins' admittance is undetermined")
    admittance = current @ np.linalg.inv(voltage)
    differential = admittance[:, 0, 0] - admittance[:, 0, 1] - admittance[:, 1, 0] + admittance[:, 1, 1]
    if not np.all(np.abs(differential) > 0):
        raise MeasureError("the pins' differential admittance is zero")
    return 4 / differential


def reflection(impedance, reference=REFERENCE_OHM):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - reference) / (impedance + reference)


def magnitude_db(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def _frequencies(frequency):
    frequency = np.real(np.asarray(frequency))
    if frequency.ndim != 1 or frequency.size < 1 or np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    return frequency


def worst_db(frequency, value_db, start, stop):
    """highest value from start to stop and its frequency; the sweep must reach both ends"""
    frequency = _frequencies(frequency)
    value_db = np.asarray(value_db, dtype=float)
    slack = FREQUENCY_TOLERANCE * stop
    if frequency[0] > start + slack or frequency[-1] < stop - slack:
        raise MeasureError(f"sweep spans {frequency[0]:g} to {frequency[-1]:g} Hz, band needs {start:g} to {stop:g} Hz")
    inside = (frequency >= start - slack) & (frequency <= stop + slack)
    index = np.flatnonzero(inside)[np.argmax(value_db[inside])]
    return float(value_db[index]), float(frequency[index])


def pin_capacitance(frequency, voltage, current):
    """capacitance of a pin from its voltage and the current into it"""
    frequency = _frequencies(frequency)
    voltage, current = _complex("pin", voltage, current)
    if voltage.shape != frequency.shape:
        raise MeasureError("pin vectors and frequencies differ in length")
    if not np.all(np.abs(voltage) > 0):
        raise MeasureError("pin voltage is zero")
    return (current / voltage).imag / (2 * np.pi * frequency)


def at_frequency(frequency, values, point):
    frequency = _frequencies(frequency)
    index = int(np.argmin(np.abs(frequency - point)))
    if abs(frequency[index] - point) > FREQUENCY_TOLERANCE * point:
        raise MeasureError(f"sweep has no point at {point:g} Hz")
    return values[index]
