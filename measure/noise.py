import math
import re

import numpy as np

from .constants import BOLTZMANN, REFERENCE_KELVIN, ZERO_CELSIUS
from .waveform import MeasureError

PREFIXES = ("onoise_", "onoise.")
SPECTRA = ("onoise_spectrum", "inoise_spectrum")
# ngspice joins sub-terms with "_" for resistors and "." for bsim4 devices
SEPARATORS = ("_", ".")


def _extends(name, other):
    return any(name.startswith(other + separator) for separator in SEPARATORS)


def device_totals(table):
    generators = {}
    for name, values in table.items():
        prefix = next((prefix for prefix in PREFIXES if name.startswith(prefix)), None)
        if prefix and name not in SPECTRA:
            generators[name[len(prefix):]] = np.asarray(values)
    # a name with sub-terms of its own, as r1_b beside r1, is a total even though it extends another
    totals = {}
    for name, density in generators.items():
        has_terms = any(_extends(other, name) for other in generators)
        is_term = any(_extends(name, other) for other in generators if other != name)
        if has_terms or not is_term:
            if np.iscomplexobj(density):
                raise MeasureError(f"noise density of {name} is complex")
            totals[name] = density
    if not totals:
        raise MeasureError("no noise generators in the table")
    return totals


def _matches(totals, pattern):
    matches = {name: density for name, density in totals.items() if re.search(pattern, name)}
    if not matches:
        raise MeasureError(f"no noise generator matches {pattern!r}")
    return matches


def sum_power(totals, pattern):
    matches = _matches(totals, pattern)
    for name, density in matches.items():
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasureError(f"noise density of {name} is negative or not finite")
    return np.sum([density**2 for density in matches.values()], axis=0)


def count_noisy(totals, pattern):
    matches = _matches(totals, pattern)
    for name, density in matches.items():
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasureError(f"noise density of {name} is negative or not finite")
    return sum(1 for density in matches.values() if np.all(density > 0))


def noise_factor_static(
    input_density_915, temp_celsius, follower_density_if, gain_load_915, zl_10, zl_915, asf_10, source_ohm=100.0
):
    kelvin = temp_celsius + ZERO_CELSIUS
    inputs = {
        "input density": input_density_915,
        "temperature in kelvin": kelvin,
        "follower density": follower_density_if,
        "load gain": gain_load_915,
        "load impedance at 10 MHz": zl_10,
        "load impedance at 915 MHz": zl_915,
        "follower gain": asf_10,
        "source resistance": source_ohm,
    }
    for label, value in inputs.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{label} is {value}, not a positive finite number")
    source_power = input_density_915**2
    own_power = 4 * BOLTZMANN * kelvin * source_ohm
    if source_power < own_power:
        raise MeasureError(
            f"input-referred noise {source_power:.4g} V^2/Hz is below the source's own {own_power:.4g} V^2/Hz"
        )
    follower_power = follower_density_if**2 / (gain_load_915 * (zl_10 / zl_915) * asf_10) ** 2
    available = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm
    return float(1 + (source_power - own_power + follower_power) / available)


def noise_factor_referred(input_density, temp_celsius, source_ohm=100.0):
    """noise factor from the total noise density referred to the source emf, the source at its own temperature"""
    if not (math.isfinite(input_density) and input_density > 0):
        raise MeasureError(f"input density is {input_density}, not a positive finite number")
    own_power = 4 * BOLTZMANN * (temp_celsius + ZERO_CELSIUS) * source_ohm
    if input_density**2 < own_power:
        raise MeasureError(f"input-referred noise {input_density**2:.4g} V^2/Hz is below the source's own {own_power:.4g} V^2/Hz")
    return float(1 + (input_density**2 - own_power) / (4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm))


def nf_dsb_db(
    input_density_915, temp_celsius, follower_density_if, gain_load_915, zl_10, zl_915, asf_10, source_ohm=100.0
):
    factor = noise_factor_static(
        input_density_915, temp_celsius, follower_density_if, gain_load_915, zl_10, zl_915, asf_10, source_ohm
    )
    # an ideal commutating quad also folds in white noise from the odd lo harmonics
    return 10 * math.log10(math.pi**2 / 8 * factor)


def side_share(on_drop, off_drop, side):
    if not (math.isfinite(on_drop) and math.isfinite(off_drop)):
        raise MeasureError(f"side {side}: load drops {on_drop} and {off_drop} are not finite")
    if not on_drop > 0:
        raise MeasureError(f"side {side}: the on device's load drop is {on_drop:.4g}, not positive")
    if not off_drop < on_drop:
        raise MeasureError(
            f"side {side}: the off device's load drop {off_drop:.4g} is not below the on device's {on_drop:.4g}; "
            "the sides or the lo may be swapped"
        )
    return off_drop / (on_drop + off_drop)


def off_share(side_1_drop_p, side_1_drop_n, side_2_drop_p, side_2_drop_n):
    # each side's drops come from a run with the other side off, through matched loads: side 1 conducts
    # through m3 into out_p and leaks through m4 into out_n, side 2 conducts through m6 into out_n and leaks
    # through m5 into out_p. the off device's load then carries nothing else and sits near vdd, so the share
    # reads high, by about a sixth near 1 %
    return max(side_share(side_1_drop_p, side_1_drop_n, 1), side_share(side_2_drop_n, side_2_drop_p, 2), key=abs)


def off_share_check(share, limit=0.01):
    if not abs(share) <= limit:
        raise MeasureError(f"off quad devices carry {100 * share:.3g} % of their side's current, above {100 * limit:g} %")


def _positive(label, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{label} is {value}, not a positive finite number")


def nf_dsb_baseband_db(f_static, extra_power, source_ohm=100.0):
    """double-sideband noise figure from the static white-noise factor and the baseband terms' extra noise powers,
    each in V^2/Hz referred to the source emf"""
    if not (math.isfinite(f_static) and f_static >= 1):
        raise MeasureError(f"static noise factor {f_static} is not a finite number of at least 1")
    _positive("source resistance", source_ohm)
    powers = np.atleast_1d(np.asarray(extra_power, dtype=float))
    if powers.ndim != 1 or not np.all(np.isfinite(powers)) or np.any(powers < 0):
        raise MeasureError(f"extra noise powers {extra_power} are not finite numbers of at least 0")
    available = 4 * BOLTZMANN * REFERENCE_KELVIN * source_ohm
    # the odd lo harmonics fold white noise in, as in nf_dsb_db; the baseband terms arrive after the folding
    return 10 * math.log10(math.pi**2 / 8 * f_static + float(np.sum(powers)) / available)


def switching_flicker_current(bias_current, noise_density, slope, period):
    """output noise current density of one switching pair, in A/sqrt(Hz), from the noise voltage density at its gates
    moving its switching instants: each of the two crossings a period moves by v_n / S while the pair carries 2 I"""
    # Darabi and Abidi, "Noise in RF-CMOS mixers: a simple physical model", the mechanism through the switching instants
    for label, value in (("bias current", bias_current), ("noise density", noise_density), ("lo slope", slope), ("lo period", period)):
        _positive(label, value)
    return 4 * bias_current * noise_density / (slope * period)


def common_source_flicker_current(noise_density, lo_frequency, capacitance):
    """output noise current density of one switching pair, in A/sqrt(Hz), from the noise voltage density at its gates
    driving the capacitance at its common source"""
    # Darabi and Abidi, "Noise in RF-CMOS mixers: a simple physical model", the mechanism through the common source.
    # it assumes the common source follows the higher gate and the noise is slow beside the lo, so that a gate noise
    # v_n gives the common source a component of 2 v_n / pi at the lo, and that all of the current this draws through
    # C_P reaches the output. with ideally abrupt switching that current lies in quadrature with the switching and
    # averages out, so this is an upper estimate; its 2 / pi is not checked against the paper's own equation.
    for label, value in (("noise density", noise_density), ("lo frequency", lo_frequency), ("capacitance", capacitance)):
        _positive(label, value)
    omega = 2 * math.pi * lo_frequency
    return 2 * noise_density * omega * capacitance / math.pi


def trapezoid_fundamental(peak, edge, frequency):
    """amplitude of the fundamental of a symmetric trapezoid of the given peak and 10 to 100 % edge time"""
    for label, value in (("peak", peak), ("edge", edge), ("frequency", frequency)):
        _positive(label, value)
    if not edge * frequency < 0.5:
        raise MeasureError(f"edge of {edge:g} s fills half a period of {frequency:g} Hz")
    argument = math.pi * frequency * edge
    return 4 / math.pi * peak * math.sin(argument) / argument


def common_source_capacitance(follow, quad_gm, frequency):
    """capacitance at a switching pair's common source, from how it follows a common gate drive:
    quad_gm (v_g - v_s) = (g + j w C) v_s, so C = quad_gm imag((1 - H) / H) / w with H = v_s / v_g"""
    _positive("quad transconductance", quad_gm)
    _positive("frequency", frequency)
    if not (np.isfinite(follow) and abs(follow) > 0):
        raise MeasureError(f"common-source follow ratio {follow} is zero or not finite")
    capacitance = quad_gm * ((1 - follow) / follow).imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise MeasureError(f"common-source capacitance reads {capacitance * 1e15:.4g} fF, not a capacitance")
    return float(capacitance)


def baseband_terms(
    f_rf,
    output_density,
    quad_density,
    pair_noise,
    device_current,
    quad_gm,
    follow,
    lo_gain,
    zl_1m,
    asf_1m,
    gain_load_915,
    zl_915,
    lo_frequency=905e6,
    lo_peak=0.6,
    lo_edge=80e-12,
    source_ohm=100.0,
):
    """the double-sideband noise figure at a baseband if and its terms, from a balanced static quad:
    the output noise less the quad's own, plus each switching pair's flicker moved to baseband by its switching
    instants and by the charging of its common source, referred through the static conversion gain"""
    for label, value in (
        ("output density", output_density),
        ("pair noise", pair_noise),
        ("load impedance at 1 MHz", zl_1m),
        ("follower gain at 1 MHz", asf_1m),
        ("load gain at 915 MHz", gain_load_915),
        ("load impedance at 915 MHz", zl_915),
        ("lo gain", lo_gain),
    ):
        _positive(label, value)
    if not (math.isfinite(quad_density) and 0 <= quad_density < output_density):
        raise MeasureError(f"quad noise {quad_density:.4g} is not below the output's {output_density:.4g}")
    baseband_power = output_density**2 - quad_density**2

    # the gates' slope is taken from the lo's fundamental there, which is gentler than its edges
    slope = 2 * math.pi * lo_frequency * lo_gain * trapezoid_fundamental(lo_peak, lo_edge, lo_frequency)
    instants = switching_flicker_current(device_current, pair_noise, slope, 1 / lo_frequency)
    capacitance = common_source_capacitance(follow, quad_gm, lo_frequency)
    charging = common_source_flicker_current(pair_noise, lo_frequency, capacitance)
    # both come from the same gate noise, so their amplitudes add; the two pairs are independent
    flicker_power = 2 * (zl_1m * asf_1m * (instants + charging)) ** 2

    gain = gain_load_915 * zl_1m / zl_915 * asf_1m
    extra = (baseband_power + flicker_power) * math.pi**2 / 8 / gain**2
    return {
        "baseband_nv": 1e9 * math.sqrt(baseband_power),
        "quad_flicker_nv": 1e9 * math.sqrt(flicker_power),
        "instants_pa": 1e12 * instants,
        "charging_pa": 1e12 * charging,
        "common_source_ff": 1e15 * capacitance,
        "lo_slope_v_per_ns": 1e-9 * slope,
        "nf_1m_db": nf_dsb_baseband_db(f_rf, extra, source_ohm),
    }
