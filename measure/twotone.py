import math

from .waveform import MeasureError

SOURCE_OHM = 100.0
SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
TONE_TOLERANCE = 0.1


def available_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    """power available from a source of this peak emf, in dBm"""
    if not (math.isfinite(emf_amplitude) and emf_amplitude > 0):
        raise MeasureError(f"emf amplitude {emf_amplitude} is not a positive finite number")
    return 10 * math.log10(emf_amplitude**2 / (8 * source_ohm) / 1e-3)


def emf_amplitude(power_dbm, source_ohm=SOURCE_OHM):
    if not math.isfinite(power_dbm):
        raise MeasureError(f"power {power_dbm} dBm is not finite")
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (power_dbm / 10))


def products(frequency_a, frequency_b):
    """third-order products 2a - b and 2b - a, each beside its own tone"""
    if not (frequency_a > 0 and frequency_b > 0 and frequency_a != frequency_b):
        raise MeasureError(f"tones {frequency_a:g} and {frequency_b:g} Hz must be positive and distinct")
    return abs(2 * frequency_a - frequency_b), abs(2 * frequency_b - frequency_a)


def intercept_dbm(power_dbm, fundamental, product):
    """input intercept from one tone's output and the third-order product beside it, both peak amplitudes"""
    for label, value in (("fundamental", fundamental), ("product", product)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{label} amplitude {value} is not a positive finite number")
    if not product < fundamental:
        raise MeasureError(f"third-order product {product:.4g} is not below its fundamental {fundamental:.4g}")
    return power_dbm + 10 * math.log10(fundamental / product)


def second_order_intercept_dbm(power_dbm, tone, shift):
    """input second-order intercept from one tone's output amplitude and the shift of the output's mean that the tone
    causes, both in volts"""
    if not (math.isfinite(shift) and shift != 0):
        raise MeasureError(f"dc shift {shift} V is zero or not finite, so the second-order intercept is undecided")
    if not (math.isfinite(tone) and tone > 0):
        raise MeasureError(f"tone amplitude {tone} is not a positive finite number")
    return power_dbm + 20 * math.log10(tone / (2 * abs(shift)))


def two_tone(power_dbm, amplitude, frequency_a, frequency_b):
    """worst intercept of one two-tone run; amplitude maps each output frequency to its peak amplitude"""
    product_a, product_b = products(frequency_a, frequency_b)
    try:
        pairs = ((amplitude[frequency_a], amplitude[product_a]), (amplitude[frequency_b], amplitude[product_b]))
    except KeyError as missing:
        raise MeasureError(f"no output amplitude at {missing.args[0]:g} Hz") from None
    return min(intercept_dbm(power_dbm, fundamental, product) for fundamental, product in pairs)


def slope(power_low, product_low, power_high, product_high):
    """growth of a third-order product in dB per dB of input"""
    if not power_high > power_low:
        raise MeasureError(f"levels {power_low:g} and {power_high:g} dBm are not in rising order")
    for value in (product_low, product_high):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"product amplitude {value} is not a positive finite number")
    return 20 * math.log10(product_high / product_low) / (power_high - power_low)


def cubic_slopes(power_low, amplitude_low, power_high, amplitude_high, frequency_a, frequency_b):
    """slope of each third-order product between two runs, and whether both lie within the tolerance of 3 dB/dB"""
    found = []
    for product in products(frequency_a, frequency_b):
        try:
            found.append(slope(power_low, amplitude_low[product], power_high, amplitude_high[product]))
        except KeyError:
            raise MeasureError(f"no output amplitude at {product:g} Hz") from None
    return found, all(abs(value - SLOPE) <= SLOPE_TOLERANCE for value in found)


def extrapolated_intercept(levels, tones, products):
    """input and output intercept of a slope-1 line through the tones and a slope-3 line through the products, both in dB,
    fitted over the longest run of levels whose every step grows the tone by 1 and the product by 3 dB/dB within tolerance"""
    if not len(levels) == len(tones) == len(products):
        raise MeasureError(f"{len(levels)} levels, {len(tones)} tones and {len(products)} products do not pair up")
    for label, values in (("level", levels), ("tone", tones), ("product", products)):
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"a {label} is not finite")
    if not all(high > low for low, high in zip(levels, levels[1:])):
        raise MeasureError("levels are not in rising order")
    best, run = (0, 0), (0, 0)
    for index in range(len(levels) - 1):
        step = levels[index + 1] - levels[index]
        tone_slope = (tones[index + 1] - tones[index]) / step
        product_slope = (products[index + 1] - products[index]) / step
        if abs(tone_slope - 1) <= TONE_TOLERANCE and abs(product_slope - SLOPE) <= SLOPE_TOLERANCE:
            run = (run[0], index + 1) if run[1] == index else (index, index + 1)
            if run[1] - run[0] > best[1] - best[0]:
                best = run
    if best == (0, 0):
        raise MeasureError("no step grows the tone by 1 and the product by 3 dB/dB; no small-signal region")
    chosen = range(best[0], best[1] + 1)
    first = sum(tones[n] - levels[n] for n in chosen) / len(chosen)
    third = sum(products[n] - SLOPE * levels[n] for n in chosen) / len(chosen)
    level = (first - third) / (SLOPE - 1)
    return level, level + first, [levels[n] for n in chosen]
