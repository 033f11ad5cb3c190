import numpy as np
import pytest

from measure.spectrum import hann_tone, tone
from measure.waveform import MeasureError


def test_tone_amplitude_and_phase_among_other_tones(uneven_time):
    time = uneven_time(0.0, 320e-9, 10e-12)
    signal = (
        0.3 * np.cos(2 * np.pi * 915e6 * time + 0.7)
        + 0.5 * np.cos(2 * np.pi * 905e6 * time)
        + 0.2 * np.sin(2 * np.pi * 10e6 * time)
        + 0.9
    )
    found = tone(time, signal, 915e6, 100e-9, 300e-9)
    assert 20 * np.log10(abs(found) / 0.3) == pytest.approx(0.0, abs=0.005)
    assert np.angle(found) == pytest.approx(0.7, abs=1e-3)
    assert tone(time, signal, 10e6, 100e-9, 300e-9) == pytest.approx(-0.2j, abs=1e-5)


def test_tone_refuses_bad_windows(uneven_time):
    time = uneven_time(0.0, 320e-9, 10e-12)
    signal = np.cos(2 * np.pi * 915e6 * time)
    with pytest.raises(MeasureError, match="not a whole number"):
        tone(time, signal, 915e6, 100e-9, 300.5e-9)
    with pytest.raises(MeasureError, match="samples span"):
        tone(time, signal, 915e6, 200e-9, 400e-9)
    coarse = uneven_time(0.0, 320e-9, 140e-12)
    with pytest.raises(MeasureError, match="fewer than 8 samples per period"):
        tone(coarse, np.cos(2 * np.pi * 915e6 * coarse), 915e6, 100e-9, 300e-9)


def test_hann_tone_keeps_neighbours_two_bins_away_out(uneven_time):
    time = uneven_time(0.0, 520e-9, 20e-12)
    drift = 1e-4 * np.exp(-time / 150e-9)
    signal = 0.2 * np.cos(2 * np.pi * 10e6 * time) + 0.2 * np.cos(2 * np.pi * 15e6 * time) + 1e-3 * np.cos(
        2 * np.pi * 5e6 * time + 0.4
    ) + drift
    found = hann_tone(time, signal, 5e6, 100e-9, 500e-9)
    assert abs(found) == pytest.approx(1e-3, rel=0.02)
    assert np.angle(found) == pytest.approx(0.4, abs=0.02)
    assert abs(hann_tone(time, signal, 10e6, 100e-9, 500e-9)) == pytest.approx(0.2, rel=1e-3)


def test_hann_tone_refuses_a_window_of_one_period(uneven_time):
    time = uneven_time(0.0, 520e-9, 20e-12)
    with pytest.raises(MeasureError, match="at least 2"):
        hann_tone(time, np.cos(2 * np.pi * 5e6 * time), 5e6, 100e-9, 300e-9)
    with pytest.raises(MeasureError, match="not a whole number"):
        hann_tone(time, np.cos(2 * np.pi * 5e6 * time), 5e6, 100e-9, 450e-9)
