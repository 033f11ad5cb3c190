import math

import numpy as np

from .constants import BOLTZMANN, CHARGE, ZERO_CELSIUS
from .spectrum import tone
from .waveform import MeasureError, average, samples

SUPPLY_ARRIVAL = 1e-3
REFERENCE_SPREAD = 0.2


def conversion_gain_db(time, rf_p, rf_n, if_p, if_n, rf_frequency, if_frequency, start, stop):
    rf = abs(tone(time, np.subtract(rf_p, rf_n), rf_frequency, start, stop))
    output = abs(tone(time, np.subtract(if_p, if_n), if_frequency, start, stop))
    if not rf > 0:
        raise MeasureError(f"no {rf_frequency:g} Hz tone at the rf pins")
    if not output > 0:
        raise MeasureError(f"no {if_frequency:g} Hz tone at the if pins")
    return 20 * math.log10(output / rf)


def flatness_db(gain_low, gain_high):
    return abs(gain_high - gain_low)


def supply_drift(time, current, start, stop):
    middle = (start + stop) / 2
    whole = average(time, current, start, stop)
    if whole == 0:
        raise MeasureError("mean supply current is zero over the window")
    first = average(time, current, start, middle)
    second = average(time, current, middle, stop)
    return float(abs(second - first) / abs(whole))


def power_mw(time, current, vdd, start, stop):
    return float(1e3 * vdd * abs(average(time, current, start, stop)))


def offset_mv(time, if_p, if_n, start, stop):
    return float(1e3 * average(time, np.subtract(if_p, if_n), start, stop))


def _crossing(time, deviation, index):
    fraction = deviation[index] / (deviation[index] - deviation[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def supply_arrival(time, supply):
    time, supply = samples(time, supply)
    deviation = np.abs(supply - supply[-1]) - SUPPLY_ARRIVAL * abs(supply[-1])
    entry = int(np.argmax(deviation <= 0))
    return float(time[0] if entry == 0 else _crossing(time, deviation, entry - 1))


def settle_time_us(time, supply, reference, tolerance=0.05):
    time, supply, reference = samples(time, supply, reference)
    return band_exit_us(time, reference, supply_arrival(time, supply), tolerance, 0.0)


def band_exit_us(time, signal, start, relative, floor):
    """the last time after start at which signal lies outside its band about its end value"""
    time, signal = samples(time, signal)
    final = signal[-1]
    deviation = np.abs(signal - final) - max(relative * abs(final), floor)
    outside = np.flatnonzero(deviation > 0)
    if outside.size == 0:
        return 0.0
    return float(max(0.0, _crossing(time, deviation, outside[-1]) - start) * 1e6)


def end_drift(time, signal, span):
    """how far signal moved over the last span of the run"""
    time, signal = samples(time, signal)
    if not time[-1] - time[0] >= span:
        raise MeasureError(f"run of {time[-1] - time[0]:g} s is shorter than the {span:g} s drift span")
    return float(abs(signal[-1] - np.interp(time[-1] - span, time, signal)))


def rising_crossing(time, signal, level):
    """the first time signal rises through level"""
    time, signal = samples(time, signal)
    above = np.flatnonzero(signal >= level)
    if above.size == 0:
        raise MeasureError(f"signal never reaches {level:g}")
    index = int(above[0])
    if index == 0:
        raise MeasureError(f"signal starts at or above {level:g}")
    return float(_crossing(time, signal - level, index - 1))


def tail_us(time, supply):
    time, supply = samples(time, supply)
    return float((time[-1] - supply_arrival(time, supply)) * 1e6)


def thermal_voltage(temp_celsius):
    return BOLTZMANN * (temp_celsius + ZERO_CELSIUS) / CHARGE


def startup_problems(reference_end, temp_celsius, ln_k, startup_vgs_end, vgs_off=0.15, factor=1.0):
    expected = factor * thermal_voltage(temp_celsius) * ln_k
    problems = []
    if not abs(abs(reference_end) - expected) <= REFERENCE_SPREAD * expected:
        problems.append(
            f"reference ends at {1e3 * reference_end:.4g} mV, outside 20 % of {factor:g} UT ln K = {1e3 * expected:.4g} mV"
        )
    if not startup_vgs_end <= vgs_off:
        problems.append(f"start-up branch still conducts: gate-source voltage {startup_vgs_end:.4g} V above {vgs_off:g} V")
    return problems
