import math

import numpy as np
from scipy.optimize import least_squares

from .servo import loop_figures
from .waveform import MeasureError

TWO_PI = 2 * math.pi
# compression beyond this is no longer taken as cubic
CUBIC_LIMIT_DB = 1.0
CUBIC_POINTS = 3
# a cubic fit whose worst point misses by more than this is no cubic region
CUBIC_RESIDUAL_DB = 0.03
# a termination whose conductance and capacitance miss its admittance by more than this, relative, is refused
TERMINATION_MISS = 0.02


def _finite(label, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise MeasureError(f"{label}: input is not finite")


def _rising(label, frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 1 or np.any(frequency <= 0):
        raise MeasureError(f"{label}: frequencies must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{label}: frequencies must rise")
    return frequency


def pin_admittance(frequency, admittance):
    """conductance and capacitance of a pin from its admittance at one frequency"""
    _finite("pin admittance", frequency, admittance)
    if not frequency > 0:
        raise MeasureError(f"pin admittance: frequency {frequency} is not positive")
    conductance = float(np.real(admittance))
    capacitance = float(np.imag(admittance)) / (TWO_PI * frequency)
    if conductance < 0 or capacitance < 0:
        raise MeasureError(f"pin admittance {admittance:.4g} S has a negative part")
    return conductance, capacitance


def termination_fit(frequency, admittance_low, admittance_high):
    """conductance and capacitance that match adds between the pins, from the pins' differential admittance
    with match low and high over a band; returns them and the worst miss, relative to the added admittance"""
    frequency = _rising("termination", frequency)
    low = np.asarray(admittance_low, dtype=complex)
    high = np.asarray(admittance_high, dtype=complex)
    _finite("termination", low, high)
    if low.shape != frequency.shape or high.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("termination: need at least 2 points, one admittance of each state per frequency")
    added = high - low
    omega = TWO_PI * frequency
    conductance = float(np.mean(added.real))
    capacitance = float(np.sum(omega * added.imag) / np.sum(omega**2))
    if not conductance > 0:
        raise MeasureError(f"termination: conductance {conductance:.4g} S is not positive; match adds no termination")
    worst = float(np.max(np.abs((conductance + 1j * omega * capacitance) / added - 1)))
    if not worst <= TERMINATION_MISS:
        raise MeasureError(
            f"termination: a conductance and a capacitance miss the added admittance by {100 * worst:.3g} %,"
            f" above {100 * TERMINATION_MISS:g} %"
        )
    return conductance, capacitance, worst


def transfer(frequency, zero, *poles):
    s = 1j * np.asarray(frequency, dtype=float)
    response = 1 + s / zero
    for pole in poles:
        response = response / (1 + s / pole)
    return response


POLES = 3


def transconductance_fit(frequency, gm_data):
    """gm (1 + jf/fz) / ((1 + jf/fp1)(1 + jf/fp2)(1 + jf/fp3)) fitted to complex data;
    returns gm, fz, the poles in rising order and the worst error in dB"""
    frequency = _rising("transconductance", frequency)
    gm_data = np.asarray(gm_data, dtype=complex)
    _finite("transconductance", gm_data)
    if gm_data.shape != frequency.shape or frequency.size < 2 * (POLES + 2):
        raise MeasureError(f"transconductance: need at least {2 * (POLES + 2)} points, one per frequency")
    if np.any(gm_data == 0):
        raise MeasureError("transconductance: zero in the data")
    sign = np.sign(gm_data[0].real)

    def model(log_parameters):
        return np.exp(log_parameters[0]) * sign * transfer(frequency, *np.exp(log_parameters[1:]))

    def residual(log_parameters):
        error = model(log_parameters) / gm_data - 1
        return np.concatenate((error.real, error.imag))

    # a fixed grid of starts, so that every run finds the same optimum
    best = None
    top = frequency[-1]
    for zero in (0.1 * top, 0.3 * top):
        for pole_1 in (0.3 * top, top):
            for pole_2 in (top, 3 * top):
                start = np.log([abs(gm_data[0]), zero, pole_1, pole_2, 3 * pole_2])
                with np.errstate(all="ignore"):
                    result = least_squares(residual, start, method="lm", max_nfev=5000)
                if np.all(np.isfinite(result.x)) and (best is None or result.cost < best.cost):
                    best = result
    if best is None:
        raise MeasureError("transconductance: no fit converged")
    gm = float(np.exp(best.x[0]) * sign)
    zero = float(np.exp(best.x[1]))
    poles = sorted(float(value) for value in np.exp(best.x[2:]))
    worst = float(np.max(np.abs(20 * np.log10(np.abs(model(best.x) / gm_data)))))
    return gm, zero, *poles, worst


def load_fit(frequency, impedance_differential):
    """per-side load resistance and capacitance from the differential load impedance"""
    frequency = _rising("load", frequency)
    impedance = np.asarray(impedance_differential, dtype=complex)
    _finite("load", impedance)
    if impedance.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("load: need at least 2 points, one per frequency")
    admittance = 2 / impedance
    resistance = 1 / float(np.real(admittance[0]))
    omega = TWO_PI * frequency
    capacitance = float(np.sum(omega * np.imag(admittance)) / np.sum(omega**2))
    if not (resistance > 0 and capacitance > 0):
        raise MeasureError(f"load: {resistance:.4g} ohm and {capacitance:.4g} F are not both positive")
    return resistance, capacitance


def follower_fit(frequency, gain_loaded, impedance_differential, load_capacitance):
    """open-circuit gain, output resistance and capacitance of one follower from its loaded gain and the
    differential output impedance with the load capacitance in place"""
    _finite("follower", frequency, gain_loaded, impedance_differential, load_capacitance)
    omega = TWO_PI * frequency
    inner = 2 / complex(impedance_differential) - 1j * omega * load_capacitance
    resistance = 1 / inner.real
    capacitance = inner.imag / omega
    if not resistance > 0:
        raise MeasureError(f"follower: output resistance {resistance:.4g} ohm is not positive")
    gain_open = abs(complex(gain_loaded) * (inner + 1j * omega * load_capacitance) / inner)
    return float(gain_open), float(resistance), float(max(capacitance, 0.0))


def lo_path_fit(frequency, ratio):
    """gain and pole of the lo path from the gate-to-pin ratio at one frequency; a lead leaves no pole"""
    _finite("lo path", frequency, ratio)
    lag = -math.atan2(np.imag(ratio), np.real(ratio))
    if not abs(lag) < math.pi / 2:
        raise MeasureError(f"lo path: phase {math.degrees(-lag):.4g} degrees, the gates are inverted")
    if lag <= 0:
        return float(abs(ratio)), math.inf
    pole = frequency / math.tan(lag)
    return float(abs(ratio) * math.hypot(1, frequency / pole)), float(pole)


def steering(gate, knee, tail_knee, tail_share):
    return (1 - tail_share) * np.tanh(gate / knee) + tail_share * np.tanh(gate / tail_knee)


def steering_fit(delta, gain):
    """steering curve, a fast tanh and a slow one, fitted to the static gain against the differential gate
    voltage, normalised to the mean of its two ends; returns the knees, the tail's share and the worst miss"""
    delta = np.asarray(delta, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    _finite("steering", delta, gain)
    if delta.shape != gain.shape or delta.size < 7:
        raise MeasureError("steering: need at least 7 points, one gain per gate voltage")
    if np.any(np.diff(delta) <= 0):
        raise MeasureError("steering: gate voltages must rise")
    if not (delta[0] < 0 < delta[-1]):
        raise MeasureError("steering: the sweep must cross zero")
    reference = (gain[-1] - gain[0]) / 2
    if reference == 0:
        raise MeasureError("steering: no gain at the ends of the sweep")
    steer = np.real(gain * np.conj(reference)) / abs(reference) ** 2
    if not (steer[0] < -0.5 and steer[-1] > 0.5):
        raise MeasureError(f"steering: ends at {steer[0]:.3g} and {steer[-1]:.3g}, the quad does not switch")

    def residual(parameters):
        knee, tail_knee = np.exp(parameters[:2])
        share = 1 / (1 + np.exp(-parameters[2]))
        return steering(delta, knee, tail_knee, share) - steer

    span = delta[-1] - delta[0]
    best = None
    for share in (-3.0, -1.0, 1.0):
        start = [math.log(span / 10), math.log(span / 2), share]
        result = least_squares(residual, start, method="lm")
        if best is None or result.cost < best.cost:
            best = result
    knee, tail_knee = (float(value) for value in np.exp(best.x[:2]))
    share = float(1 / (1 + np.exp(-best.x[2])))
    if tail_knee < knee:
        knee, tail_knee, share = tail_knee, knee, 1 - share
    worst = float(np.max(np.abs(residual(best.x))))
    return knee, tail_knee, share, worst


def switching_efficiency(gate_wave, knee, tail_knee=1.0, tail_share=0.0):
    """first harmonic of the steering curve over one period of the gate voltage, against a square wave's 4/pi"""
    gate_wave = np.asarray(gate_wave, dtype=float)
    _finite("switching", gate_wave)
    if gate_wave.ndim != 1 or gate_wave.size < 16:
        raise MeasureError("switching: need one period of at least 16 samples")
    phase = TWO_PI * np.arange(gate_wave.size) / gate_wave.size
    steer = steering(gate_wave, knee, tail_knee, tail_share)
    first = 2 * abs(np.mean(steer * np.exp(-1j * phase)))
    return float(first / (4 / math.pi))


def trapezoid(samples, amplitude, edge_fraction):
    """one period of the bench's lo, starting at the rising edge's middle"""
    time = np.arange(samples) / samples
    half_edge = edge_fraction / 2
    wave = np.empty(samples)
    for index, t in enumerate(time):
        if t < half_edge:
            wave[index] = t / half_edge
        elif t < 0.5 - half_edge:
            wave[index] = 1
        elif t < 0.5 + half_edge:
            wave[index] = (0.5 - t) / half_edge
        elif t < 1 - half_edge:
            wave[index] = -1
        else:
            wave[index] = (t - 1) / half_edge
    return amplitude * wave


def filtered(wave, frequency, response):
    """a periodic wave through a linear response given as a function of frequency"""
    spectrum = np.fft.rfft(wave)
    harmonics = frequency * np.arange(spectrum.size)
    return np.fft.irfft(spectrum * response(harmonics), n=len(wave))


def compression_fit(amplitude, gain):
    """normalised third-order term a3/a1 from the fundamental gain at several input amplitudes.

    g(A) = g0 (1 + 3/4 a3/a1 A^2), fitted on the points whose compression from the smallest level
    is within CUBIC_LIMIT_DB; returns a3/a1, g0, the points used and the worst miss in dB"""
    amplitude = np.asarray(amplitude, dtype=float)
    gain = np.asarray(gain, dtype=float)
    _finite("compression", amplitude, gain)
    if amplitude.shape != gain.shape or amplitude.size < CUBIC_POINTS:
        raise MeasureError(f"compression: need at least {CUBIC_POINTS} points, one gain per amplitude")
    if np.any(amplitude <= 0) or np.any(gain <= 0):
        raise MeasureError("compression: amplitudes and gains must be positive")
    order = np.argsort(amplitude)
    amplitude, gain = amplitude[order], gain[order]
    if np.any(np.diff(amplitude) <= 0):
        raise MeasureError("compression: two points at one amplitude")
    change_db = np.abs(20 * np.log10(gain / gain[0]))
    within = int(np.sum(np.cumprod(change_db <= CUBIC_LIMIT_DB)))
    if within < CUBIC_POINTS:
        raise MeasureError(
            f"compression: only {within} points lie within {CUBIC_LIMIT_DB:g} dB of the smallest level's gain,"
            f" need {CUBIC_POINTS}; no cubic region"
        )
    # the top points leave the fit while higher orders bend them away from the cubic
    for used in range(within, CUBIC_POINTS - 1, -1):
        square = amplitude[:used] ** 2
        slope, intercept = np.polyfit(square, gain[:used], 1)
        if not intercept > 0:
            raise MeasureError("compression: fitted small-signal gain is not positive")
        fitted = intercept + slope * square
        worst = float(np.max(np.abs(20 * np.log10(fitted / gain[:used]))))
        if worst <= CUBIC_RESIDUAL_DB:
            break
    else:
        raise MeasureError(
            f"compression: the cubic fit of the lowest {CUBIC_POINTS} points misses one by {worst:.3g} dB,"
            f" above {CUBIC_RESIDUAL_DB:g} dB"
        )
    ratio = slope / (0.75 * intercept)
    return float(ratio), float(intercept), used, worst


def intercept_amplitude(ratio):
    """input amplitude at which a cubic's third-order product would equal its fundamental"""
    if not (math.isfinite(ratio) and ratio != 0):
        raise MeasureError(f"third-order ratio {ratio} gives no intercept")
    return math.sqrt(4 / (3 * abs(ratio)))


# a servo loop whose one-pole model with its second pole misses the closed if path by more than this is refused
SERVO_MISS_DB = 0.5
SERVO_ITERATIONS = 20


def servo_loop_gain(frequency, t0_db, f_hp, f_servo_pole=math.inf):
    """the model's servo loop gain: t0_db at dc, an integrator's pole that puts it at one at f_hp, and a second pole"""
    t0 = 10 ** (t0_db / 20)
    f_integrator = f_hp / math.sqrt(t0**2 / (1 + (f_hp / f_servo_pole) ** 2) - 1)
    s = 1j * np.asarray(frequency, dtype=float)
    return t0 / ((1 + s / f_integrator) * (1 + s / f_servo_pole))


def servo_fit(frequency, loop_gain):
    """dc loop gain in dB, unity-gain frequency and second pole of the zero-if servo from its loop gain, the pole
    from the phase margin; returns them with the phase margin and the worst miss of the closed if path 1/(1 + t)
    in dB over the sweep"""
    figures = loop_figures(frequency, loop_gain)
    frequency = np.real(np.asarray(frequency))
    loop_gain = np.asarray(loop_gain)
    if figures["unity_crossings"] != 1:
        raise MeasureError(
            f"servo: the loop gain crosses one {figures['unity_crossings']} times; one pole needs one crossing"
        )
    margin = figures["phase_margin_deg"]
    if not 0 < margin < 180:
        raise MeasureError(f"servo: phase margin {margin:.4g} degrees; the loop is not a stable negative one")
    t0_db, f_hp = figures["t0_db"], figures["f_hp_hz"]
    t0 = 10 ** (t0_db / 20)
    # the integrator's lag at f_hp depends on the second pole, so the two are found in turn
    pole = math.inf
    for _ in range(SERVO_ITERATIONS):
        integrator = f_hp / math.sqrt(t0**2 / (1 + (f_hp / pole) ** 2) - 1)
        excess = math.radians(90 - margin) + math.atan(integrator / f_hp)
        if excess <= 0:
            pole = math.inf
            break
        if excess >= math.pi / 4:
            raise MeasureError(
                f"servo: phase margin {margin:.4g} degrees puts a second pole below f_hp; no first-order high-pass"
            )
        pole = f_hp / math.tan(excess)
    model = servo_loop_gain(frequency, t0_db, f_hp, pole)
    worst = float(np.max(np.abs(20 * np.log10(np.abs((1 + loop_gain) / (1 + model))))))
    if not worst <= SERVO_MISS_DB:
        raise MeasureError(
            f"servo: the fitted loop misses the closed if path by {worst:.3g} dB, above {SERVO_MISS_DB:g} dB"
        )
    return t0_db, f_hp, pole, margin, worst
