import numpy as np

from .waveform import MeasureError, window

MIN_SAMPLES_PER_PERIOD = 8


def tone(time, signal, frequency, start, stop):
    if not frequency > 0:
        raise MeasureError(f"tone frequency {frequency:g} Hz is not positive")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise MeasureError(
            f"window {start:g} to {stop:g} s holds {periods:.9g} periods of {frequency:g} Hz, not a whole number"
        )
    window_time, window_signal = window(time, signal, start, stop)
    step = np.max(np.diff(window_time))
    if step * frequency > 1 / MIN_SAMPLES_PER_PERIOD:
        raise MeasureError(
            f"largest time step {step:g} s leaves fewer than {MIN_SAMPLES_PER_PERIOD} samples"
            f" per period of {frequency:g} Hz"
        )
    # the trapezoid is exact for the steady part of the product; only the image at twice the frequency leaks
    phasor = np.exp(-2j * np.pi * frequency * window_time)
    return complex(2 * np.trapezoid(window_signal * phasor, window_time) / (stop - start))
