import numpy as np

from .waveform import MeasureError, window

MIN_SAMPLES_PER_PERIOD = 8


def _coherent_window(time, signal, frequency, start, stop, least_periods):
    if not frequency > 0:
        raise MeasureError(f"tone frequency {frequency:g} Hz is not positive")
    periods = (stop - start) * frequency
    if round(periods) < least_periods or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError(
            f"window {start:g} to {stop:g} s holds {periods:.9g} periods of {frequency:g} Hz,"
            f" not a whole number of at least {least_periods}"
        )
    window_time, window_signal = window(time, signal, start, stop)
    step = np.max(np.diff(window_time))
    if step * frequency > 1 / MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"largest time step {step:g} s leaves fewer than {MIN_SAMPLES_PER_PERIOD} samples"
            f" per period of {frequency:g} Hz"
        )
    return window_time, window_signal


def tone(time, signal, frequency, start, stop):
    window_time, window_signal = _coherent_window(time, signal, frequency, start, stop, 1)
    # the trapezoid is exact for the steady part of the product; only the image at twice the frequency leaks
    phasor = np.exp(-2j * np.pi * frequency * window_time)
    return complex(2 * np.trapezoid(window_signal * phasor, window_time) / (stop - start))


def hann_tone(time, signal, frequency, start, stop):
    """amplitude phasor of a tone under a hann window; tones two or more bins apart do not leak into each other"""
    window_time, window_signal = _coherent_window(time, signal, frequency, start, stop, 2)
    # hann weight of mean 1, so a tone keeps the plain scale
    weight = 1 - np.cos(2 * np.pi * (window_time - start) / (stop - start))
    phasor = np.exp(-2j * np.pi * frequency * window_time)
    return complex(2 * np.trapezoid(weight * window_signal * phasor, window_time) / (stop - start))
