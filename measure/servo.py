import numpy as np

from .waveform import MeasureError

# a dc phase above this is read as a positive loop, near -180 degrees, so that it gets a negative margin
DC_PHASE_TOP = 90.0


def _sweep(frequency, loop_gain):
    frequency = np.real(np.asarray(frequency))
    loop_gain = np.asarray(loop_gain)
    if frequency.ndim != 1 or loop_gain.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("loop gain and frequencies differ in shape or hold fewer than 2 points")
    if not np.iscomplexobj(loop_gain):
        raise MeasureError("loop gain is real; an ac sweep writes it as a complex pair")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasureError("loop gain or frequency is not finite")
    if np.any(frequency <= 0):
        raise MeasureError("frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise")
    if not np.all(np.abs(loop_gain) > 0):
        index = int(np.argmin(np.abs(loop_gain)))
        raise MeasureError(f"loop gain is zero at {frequency[index]:g} Hz")
    return frequency, loop_gain


def loop_phase_deg(loop_gain):
    """phase of the loop gain unwrapped along the sweep, from a dc phase in (-270, 90] degrees"""
    phase = np.degrees(np.unwrap(np.angle(np.asarray(loop_gain, dtype=complex))))
    if phase[0] > DC_PHASE_TOP:
        phase -= 360.0
    return phase


def unity_crossings(gain_db):
    """each pass of the loop gain through 1 as (index, fraction, falling): the crossing lies the fraction of the way
    from point index to the next, in log frequency and dB"""
    gain_db = np.asarray(gain_db, dtype=float)
    above = gain_db > 0
    crossings = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossings.append((int(index), float(fraction), bool(above[index])))
    return crossings


def loop_figures(frequency, loop_gain):
    """dc loop gain in dB, the highest falling unity crossing in Hz, the phase margin there in degrees and the
    number of unity crossings, from a loop gain that is minus the return over the injection"""
    frequency, loop_gain = _sweep(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"|loop gain| is {magnitude[0]:.4g} at the lowest frequency, {frequency[0]:g} Hz, not above 1")
    if not magnitude[-1] < 1:
        raise MeasureError(
            f"|loop gain| is {magnitude[-1]:.4g} at the highest frequency, {frequency[-1]:g} Hz, not below 1;"
            " the sweep does not reach the crossing"
        )
    gain_db = 20 * np.log10(magnitude)
    crossings = unity_crossings(gain_db)
    index, fraction, _ = [crossing for crossing in crossings if crossing[2]][-1]
    log_frequency = np.log10(frequency)
    corner = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    phase = loop_phase_deg(loop_gain)
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return {
        "t0_db": float(gain_db[0]),
        "f_hp_hz": float(corner),
        "phase_margin_deg": float(180.0 + crossing_phase),
        "unity_crossings": len(crossings),
    }


def correction_range(closed, open_points, band=1e-3):
    """the if difference that the servo can take out, each way, in volts: the largest test current that it holds
    within band, and every smaller one of that sign, times the open path's transresistance.
    closed and open_points are (current, if difference) pairs from dc runs with the servo closed and open."""
    if len(open_points) < 2:
        raise MeasureError(f"{len(open_points)} open-loop points, need 2")
    (low_current, low_difference), (high_current, high_difference) = sorted(open_points)[0], sorted(open_points)[-1]
    if not high_current > low_current:
        raise MeasureError("the open-loop points share one current")
    transresistance = (high_difference - low_difference) / (high_current - low_current)
    if not (np.isfinite(transresistance) and transresistance > 0):
        raise MeasureError(f"open-loop transresistance {transresistance:.4g} ohm is not positive")
    reach = {}
    for sign in (1, -1):
        points = sorted((abs(current), difference) for current, difference in closed if np.sign(current) == sign)
        if not points:
            raise MeasureError(f"no closed-loop point of sign {sign:+d}")
        held = 0.0
        for current, difference in points:
            if not np.isfinite(difference):
                raise MeasureError(f"closed-loop difference at {sign * current:g} A is not finite")
            if abs(difference) > band:
                break
            held = current
        reach[sign] = held * transresistance
    return reach[1], reach[-1], float(transresistance)
