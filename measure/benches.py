import math
import os
import re
import sys
from contextlib import contextmanager

import numpy as np

from .match import TABLE_FILE as MATCH_TABLE
from .match import TABLE_HEADER as MATCH_HEADER
from .match import at_frequency, check_legs, differential_impedance, magnitude_db, pin_capacitance, reflection, worst_db
from .mixer import (
    band_exit_us,
    conversion_gain_db,
    end_drift,
    flatness_db,
    offset_mv,
    power_mw,
    rising_crossing,
    settle_time_us,
    startup_problems,
    supply_drift,
    tail_us,
)
from .noise import (
    baseband_terms,
    count_noisy,
    device_totals,
    nf_dsb_db,
    noise_factor_referred,
    noise_factor_static,
    off_share,
    off_share_check,
    sum_power,
)
from .servo import correction_range, loop_figures
from .spectrum import tone
from .twotone import emf_amplitude, second_order_intercept_dbm
from .waveform import MeasureError, average, log_values, read


def environment_flag(name):
    """a 0 or 1 pin level from the environment, 0 where it is not set"""
    text = os.environ.get(name)
    if text is None:
        return False
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"environment variable {name}={text!r} is not a number") from None
    if value not in (0, 1):
        raise MeasureError(f"environment variable {name}={text!r} is neither 0 nor 1")
    return value == 1


def environment_float(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"environment variable {name} not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"environment variable {name}={text!r} is not a number") from None


@contextmanager
def naming(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


# function bench
FUNCTION_FILE = "function.dat"
FUNCTION_COLUMNS = ("time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)", "i(vsupply)")
FUNCTION_WINDOW = (1.6e-6, 1.8e-6)
FUNCTION_RF = 915e6
FUNCTION_IF = 10e6
DRIFT_LIMIT = 0.01


def function(folder):
    path = folder / FUNCTION_FILE
    table = read(path, FUNCTION_COLUMNS, min_rows=2)
    time, rf_p, rf_n, if_p, if_n, current = (table[name] for name in FUNCTION_COLUMNS)
    vdd = environment_float("SIGNOFF_VDD")
    with naming(path):
        drift = supply_drift(time, current, *FUNCTION_WINDOW)
        yield "supply_drift_pct", 100 * drift
        if drift > DRIFT_LIMIT:
            raise MeasureError(f"supply current drifts {100 * drift:.3g} % over the window, above {100 * DRIFT_LIMIT:g} %")
        yield "gain_db", conversion_gain_db(time, rf_p, rf_n, if_p, if_n, FUNCTION_RF, FUNCTION_IF, *FUNCTION_WINDOW)
        yield "power_mw", power_mw(time, current, vdd, *FUNCTION_WINDOW)


# conversion bench
CONVERSION_LOW = ("conversion_915.dat", 915e6)
CONVERSION_HIGH = ("conversion_1500.dat", 1500e6)
CONVERSION_COLUMNS = ("time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)")
CONVERSION_WINDOW = (100e-9, 300e-9)
CONVERSION_IF = 10e6


def _conversion_gain(path, rf_frequency):
    table = read(path, CONVERSION_COLUMNS, min_rows=2)
    with naming(path):
        return conversion_gain_db(
            *(table[name] for name in CONVERSION_COLUMNS), rf_frequency, CONVERSION_IF, *CONVERSION_WINDOW
        )


def conversion(folder):
    # with match high the deck runs 915 MHz alone, for the cpu budget
    match = environment_flag("SIGNOFF_MATCH")
    low = _conversion_gain(folder / CONVERSION_LOW[0], CONVERSION_LOW[1])
    high_path = folder / CONVERSION_HIGH[0]
    if match:
        if high_path.exists():
            raise MeasureError(f"{high_path}: written although match is high, so the deck did not see the row's match")
        yield "gain_db", low
        return
    high = _conversion_gain(high_path, CONVERSION_HIGH[1])
    yield "gain_db", low
    yield "gain_1g5_db", high
    yield "flatness_db", flatness_db(low, high)


# gain sweep bench, one rf frequency a run
GAIN_SWEEP_FILE = "gain_sweep.dat"
# the rf frequency comes from the environment, not the deck, so the pins must show that it is the one simulated
RF_TONE_SHARE = 0.9


def _tone_share(time, signal, frequency, start, stop):
    mean = average(time, signal, start, stop)
    power = average(time, (signal - mean) ** 2, start, stop)
    if not power > 0:
        return 0.0
    return abs(tone(time, signal, frequency, start, stop)) / math.sqrt(2 * power)


def gain_sweep(folder):
    path = folder / GAIN_SWEEP_FILE
    rf_frequency = environment_float("SIGNOFF_FRF")
    if not rf_frequency > CONVERSION_IF:
        raise MeasureError(f"rf frequency {rf_frequency:g} Hz is not above the {CONVERSION_IF:g} Hz if")
    table = read(path, CONVERSION_COLUMNS, min_rows=2)
    time, rf_p, rf_n, if_p, if_n = (table[name] for name in CONVERSION_COLUMNS)
    with naming(path):
        share = _tone_share(time, rf_p - rf_n, rf_frequency, *CONVERSION_WINDOW)
        if share < RF_TONE_SHARE:
            raise MeasureError(f"the {rf_frequency:g} Hz tone holds {share:.3g} of the rf pins' amplitude, below {RF_TONE_SHARE:g}")
        gain = conversion_gain_db(time, rf_p, rf_n, if_p, if_n, rf_frequency, CONVERSION_IF, *CONVERSION_WINDOW)
    yield "gain_db", gain


# offset bench: a run without rf, and one with a single rf tone for the second-order intercept
OFFSET_FILE = "offset.dat"
OFFSET_COLUMNS = ("time", "v(if_p)", "v(if_n)")
OFFSET_LO = 905e6
OFFSET_WINDOW = (100e-9, 100e-9 + 181 / OFFSET_LO)
OFFSET_TONE_FILE = "offset_tone.dat"
OFFSET_TONE_COLUMNS = ("time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)")
OFFSET_RF = 915e6
OFFSET_IF = 10e6
OFFSET_TONE_DBM = -20.0
# the pins carry about 0.92 of the emf in use, so a share outside this range is a run at another level
OFFSET_TONE_SHARE = (0.4, 1.0)


def offset(folder):
    path, tone_path = folder / OFFSET_FILE, folder / OFFSET_TONE_FILE
    table = read(path, OFFSET_COLUMNS, min_rows=2)
    toned = read(tone_path, OFFSET_TONE_COLUMNS, min_rows=2)
    with naming(path):
        quiet = offset_mv(*(table[name] for name in OFFSET_COLUMNS), *OFFSET_WINDOW)
    time, rf_p, rf_n, if_p, if_n = (toned[name] for name in OFFSET_TONE_COLUMNS)
    with naming(tone_path):
        emf = emf_amplitude(OFFSET_TONE_DBM)
        share = abs(tone(time, rf_p - rf_n, OFFSET_RF, *OFFSET_WINDOW)) / emf
        low, high = OFFSET_TONE_SHARE
        if not low <= share <= high:
            raise MeasureError(
                f"the rf pins carry {share:.3g} of the {1e3 * emf:.4g} mV emf of {OFFSET_TONE_DBM:g} dBm at {OFFSET_RF:g} Hz,"
                f" outside {low:g} to {high:g}"
            )
        shift = 1e-3 * (offset_mv(time, if_p, if_n, *OFFSET_WINDOW) - quiet)
        output = abs(tone(time, if_p - if_n, OFFSET_IF, *OFFSET_WINDOW))
        intercept = second_order_intercept_dbm(OFFSET_TONE_DBM, output, shift)
    yield "offset_mv", quiet
    yield "dc_shift_mv", 1e3 * shift
    yield "if_tone_mv", 1e3 * output
    yield "iip2_dbm", intercept


# startup bench
STARTUP_FILE = "startup.dat"
STARTUP_COLUMNS = ("time", "supply", "reference", "startup_vgs")
LN_K = math.log(8)
# v(rb) sits at 1.47 ut ln k, not ut ln k: the kit's nfet_01v8 has a body-effect slope well under its
# subthreshold slope factor, so the band is centred on the value the bias core gives at tt.
BODY_FACTOR = 1.47
SETTLE_TOLERANCE = 0.05
# the deck runs 4 us past the ramp, twice the settle limit, so that a bias that never settles reads as a miss
STARTUP_TAIL_US = 3.9


def startup(folder):
    path = folder / STARTUP_FILE
    table = read(path, STARTUP_COLUMNS, min_rows=2)
    time, supply, reference, startup_vgs = (table[name] for name in STARTUP_COLUMNS)
    temp = environment_float("SIGNOFF_TEMP")
    with naming(path):
        tail = tail_us(time, supply)
        if not tail >= STARTUP_TAIL_US:
            raise MeasureError(f"run ends {tail:.4g} us after the supply arrives, short of {STARTUP_TAIL_US:g} us")
        problems = startup_problems(reference[-1], temp, LN_K, startup_vgs[-1], factor=BODY_FACTOR)
        settle = tail if problems else settle_time_us(time, supply, reference, SETTLE_TOLERANCE)
    for text in problems:
        print(f"note: {path}: {text}; the bias has not settled, so settle_us is the whole tail after the supply arrives", file=sys.stderr)
    yield "reference_mv", 1e3 * reference[-1]
    yield "settled", 0 if problems else 1
    yield "settle_us", settle


# power-down bench
POWER_DOWN_FILE = "power_down.dat"
POWER_DOWN_COLUMNS = ("time", "i(vsupply)", "v(if_p)", "v(if_n)")
POWER_DOWN_LOG = "run.log"
POWER_DOWN_LO = 905e6
POWER_DOWN_WINDOW = (100e-9, 100e-9 + 181 / POWER_DOWN_LO)


def power_down(folder):
    """the larger of the operating point's supply current and the transient's mean over whole lo periods:
    the transient catches a latched state, and the operating point is exact where the transient's
    residual error, about 1 nA, exceeds the leakage"""
    path = folder / POWER_DOWN_FILE
    table = read(path, POWER_DOWN_COLUMNS, min_rows=2)
    static = log_values(folder / POWER_DOWN_LOG, ("op_current_ua",))["op_current_ua"]
    time, current, if_p, if_n = (table[name] for name in POWER_DOWN_COLUMNS)
    with naming(path):
        level = average(time, (if_p + if_n) / 2, *POWER_DOWN_WINDOW)
        drawn = -1e6 * average(time, current, *POWER_DOWN_WINDOW)
    yield "if_level_mv", 1e3 * level
    yield "transient_current_ua", drawn
    yield "pd_current_ua", max(static, drawn)


# wake bench
WAKE_FILE = "wake.dat"
WAKE_NODES = ("vb_rf", "vb_lo", "vb_sf", "g_p", "g_n", "lo_gp", "lo_gn", "out_p", "out_n")
WAKE_COLUMNS = ("time", "v(en)", *(f"v(xdut.{node})" for node in WAKE_NODES))
WAKE_BAND = 0.01
WAKE_FLOOR = 2e-3
# the deck runs 4 us past en, twice the wake limit, so that a node that never settles reads as a miss
WAKE_TAIL_US = 3.9
WAKE_DRIFT_SPAN = 1e-6


def wake(folder):
    path = folder / WAKE_FILE
    table = read(path, WAKE_COLUMNS, min_rows=2)
    time, enable = table["time"], table["v(en)"]
    vdd = environment_float("SIGNOFF_VDD")
    times, problems = {}, []
    with naming(path):
        event = rising_crossing(time, enable, vdd / 2)
        tail = 1e6 * (time[-1] - event)
        if not tail >= WAKE_TAIL_US:
            raise MeasureError(f"run ends {tail:.4g} us after en rises, short of {WAKE_TAIL_US:g} us")
        for node in WAKE_NODES:
            signal = table[f"v(xdut.{node})"]
            band = max(WAKE_BAND * abs(signal[-1]), WAKE_FLOOR)
            drift = end_drift(time, signal, WAKE_DRIFT_SPAN)
            if drift > band / 4:
                problems.append(f"{node} still moves {1e3 * drift:.3g} mV over the last {1e6 * WAKE_DRIFT_SPAN:g} us, band {1e3 * band:.3g} mV")
            times[node] = band_exit_us(time, signal, event, WAKE_BAND, WAKE_FLOOR)
    for text in problems:
        print(f"note: {path}: {text}; not settled, so wake_us is the whole tail after en rises", file=sys.stderr)
    for node in WAKE_NODES:
        yield f"wake_{node}_us", times[node]
    yield "settled", 0 if problems else 1
    yield "wake_us", tail if problems else max(times.values())


# noise bench
NOISE_LOAD_FILE = "noise_load.dat"
NOISE_LOAD_FREQUENCY = 915e6
NOISE_IF_FILE = "noise_if.dat"
NOISE_IF_FREQUENCY = 10e6
NOISE_LOG = "run.log"
LOAD_DROPS = ("side_1_drop_p_mv", "side_1_drop_n_mv", "side_2_drop_p_mv", "side_2_drop_n_mv")
NOISE_SCALARS = ("gain_load_915", "zl_10", "zl_915", "asf_10", *LOAD_DROPS)
FOLLOWER_GENERATORS = r"\.xbuf_[pn]\."
# extraction renumbers the core's instances; rbody is the body of the kit's poly resistor model.
# The drawn load dummies have both ends on vdd and make none, so the four that carry signal are counted.
CORE_POLY_BODIES = r"^r\.xcore\..+\.rbody$"
CORE_POLY_COUNT = 4
# with match high the termination's noise sets most of the figure, so each of its six units a side must make some.
# Extraction renumbers rfin's instances too, so its resistor bodies are counted: the twelve units and Rb_p and Rb_n.
# The drawn dummies have both ends on vss and make none.
RFIN_POLY_BODIES = r"^r\.xrfin\..+\.rbody$"
RFIN_POLY_COUNT = 14


# baseband terms at 1 MHz with the quad balanced, and the replica of one switching pair
NOISE_BASEBAND_FILE = "noise_1m.dat"
NOISE_REPLICA_FILE = "noise_replica.dat"
NOISE_BASEBAND_FREQUENCY = 1e6
BASEBAND_SCALARS = ("zl_1m", "asf_1m", "follow_real", "follow_imag", "lo_gain_905", "replica_ua", "replica_gm_ms")
# the quad is the core's only nfet_01v8_lvt, whatever extraction names its devices
QUAD_GENERATORS = r"^m\.xcore\..+nfet_01v8_lvt$"
QUAD_COUNT = 4


def _noise_table(path, frequency, names=()):
    table = read(path, ("frequency", *names))
    first = np.real(table["frequency"][0])
    if abs(first - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: first frequency {first:g} Hz, expected {frequency:g} Hz")
    return table


def noise(folder):
    load_path, if_path = folder / NOISE_LOAD_FILE, folder / NOISE_IF_FILE
    load = _noise_table(load_path, NOISE_LOAD_FREQUENCY, ("inoise_spectrum",))
    output = _noise_table(if_path, NOISE_IF_FREQUENCY)
    log_path = folder / NOISE_LOG
    scalars = log_values(log_path, NOISE_SCALARS)
    temp = environment_float("SIGNOFF_TEMP")
    match = environment_flag("SIGNOFF_MATCH")
    with naming(log_path):
        share = off_share(*(scalars[name] for name in LOAD_DROPS))
        off_share_check(share)
    with naming(load_path):
        totals = device_totals(load)
        noisy = count_noisy(totals, CORE_POLY_BODIES)
        if noisy < CORE_POLY_COUNT:
            raise MeasureError(f"{noisy} core resistor bodies make noise, need at least {CORE_POLY_COUNT}")
        if match:
            noisy = count_noisy(totals, RFIN_POLY_BODIES)
            if noisy < RFIN_POLY_COUNT:
                raise MeasureError(f"{noisy} rfin resistor bodies make noise with match high, need at least {RFIN_POLY_COUNT}")
    with naming(if_path):
        follower_density = math.sqrt(sum_power(device_totals(output), FOLLOWER_GENERATORS)[0])
    inputs = (
        load["inoise_spectrum"][0],
        temp,
        follower_density,
        scalars["gain_load_915"],
        scalars["zl_10"],
        scalars["zl_915"],
        scalars["asf_10"],
    )
    # every figure is computed before the first is printed, so that a refusal prints none
    figures = [
        ("off_share", share),
        ("f_static_db", 10 * math.log10(noise_factor_static(*inputs))),
        ("nf_dsb_db", nf_dsb_db(*inputs)),
        *_baseband_noise(folder, load["inoise_spectrum"][0], temp, scalars),
    ]
    yield from figures


def _baseband_noise(folder, input_density_915, temp, static_scalars):
    baseband_path, replica_path = folder / NOISE_BASEBAND_FILE, folder / NOISE_REPLICA_FILE
    baseband = _noise_table(baseband_path, NOISE_BASEBAND_FREQUENCY, ("onoise_spectrum",))
    replica = _noise_table(replica_path, NOISE_BASEBAND_FREQUENCY, ("inoise_spectrum",))
    scalars = log_values(folder / NOISE_LOG, BASEBAND_SCALARS)
    with naming(baseband_path):
        totals = device_totals(baseband)
        noisy = count_noisy(totals, QUAD_GENERATORS)
        if noisy < QUAD_COUNT:
            raise MeasureError(f"{noisy} quad devices make noise at 1 MHz, need at least {QUAD_COUNT}")
        quad_density = math.sqrt(sum_power(totals, QUAD_GENERATORS)[0])
    # the rf side's white noise alone; the followers count at 1 MHz with the other baseband terms
    f_rf = noise_factor_referred(input_density_915, temp)
    with naming(folder / NOISE_LOG):
        terms = baseband_terms(
            f_rf,
            float(np.real(baseband["onoise_spectrum"][0])),
            quad_density,
            float(np.real(replica["inoise_spectrum"][0])),
            1e-6 * scalars["replica_ua"],
            2e-3 * scalars["replica_gm_ms"],
            complex(scalars["follow_real"], scalars["follow_imag"]),
            scalars["lo_gain_905"],
            scalars["zl_1m"],
            scalars["asf_1m"],
            static_scalars["gain_load_915"],
            static_scalars["zl_915"],
        )
    yield from terms.items()


# match bench: one run from each pin's leg, whose emf is 1 V on its own leg and 0 on the other
MATCH_RUNS = (("match_p.dat", 1.0, 0.0), ("match_n.dat", 0.0, 1.0))
MATCH_COLUMNS = ("frequency", "v(rf_p)", "v(rf_n)", "i(vrf_p)", "i(vrf_n)")
MATCH_BAND = (0.5e9, 1.5e9)
MATCH_CENTRE = 915e6
MATCH_TOP = 2e9
OFF_LOAD_FILE = "off_load.dat"
OFF_LOAD_COLUMNS = ("frequency", "v(off_p)", "v(off_n)", "i(voff_p)", "i(voff_n)")
# the termination's own pins swing 0.5 V each, in opposite phase
OFF_LOAD_SWING = 0.5


def _off_load(path):
    table = read(path, OFF_LOAD_COLUMNS)
    frequency = np.real(table["frequency"])
    loads = []
    for pin, sign in (("p", 1.0), ("n", -1.0)):
        voltage = table[f"v(off_{pin})"]
        with naming(path):
            if not np.all(np.abs(voltage - sign * OFF_LOAD_SWING) <= 1e-6):
                raise MeasureError(f"pin {pin} does not swing {sign * OFF_LOAD_SWING:+g} V")
            # ngspice counts a source's current into its + node, which is out of the pin
            capacitance = pin_capacitance(frequency, voltage, -table[f"i(voff_{pin})"])
            load = at_frequency(frequency, capacitance, MATCH_CENTRE)
            if not load > 0:
                raise MeasureError(f"pin {pin}'s load reads {load * 1e15:.4g} fF, not a capacitance")
            loads.append(load)
    return loads


def _match_run(path, emf_p, emf_n):
    table = read(path, MATCH_COLUMNS)
    pins = table["v(rf_p)"], table["v(rf_n)"]
    # ngspice counts a source's current into its + node, which is out of the pin
    currents = -table["i(vrf_p)"], -table["i(vrf_n)"]
    with naming(path):
        check_legs(path.stem, *pins, *currents, emf_p, emf_n)
    return np.real(table["frequency"]), (*pins, *currents)


def match(folder):
    load_p, load_n = _off_load(folder / OFF_LOAD_FILE)
    (frequency, first), (other, second) = (_match_run(folder / file, *emf) for file, *emf in MATCH_RUNS)
    if frequency.shape != other.shape or np.any(np.abs(frequency - other) > 1e-9 * frequency):
        raise MeasureError(f"{folder / MATCH_RUNS[0][0]} and {MATCH_RUNS[1][0]} differ in frequency")
    impedance = differential_impedance(first, second)
    s11_db = magnitude_db(reflection(impedance))
    worst, worst_frequency = worst_db(frequency, s11_db, *MATCH_BAND)
    table = np.column_stack((frequency, impedance.real, impedance.imag, s11_db))
    np.savetxt(folder / MATCH_TABLE, table, fmt="%.8g", delimiter=",", header=",".join(MATCH_HEADER), comments="")
    centre = at_frequency(frequency, impedance, MATCH_CENTRE)
    yield "s11_db", worst
    yield "s11_worst_ghz", worst_frequency / 1e9
    yield "s11_915_db", at_frequency(frequency, s11_db, MATCH_CENTRE)
    yield "s11_2g_db", at_frequency(frequency, s11_db, MATCH_TOP)
    yield "zin_real_915_ohm", centre.real
    yield "zin_imag_915_ohm", centre.imag
    yield "off_load_p_ff", load_p * 1e15
    yield "off_load_n_ff", load_n * 1e15
    yield "off_load_ff", max(load_p, load_n) * 1e15


# servo loop bench: an ac sweep of the zero-if servo's loop gain, minus the return over the injection
SERVO_LOOP_FILE = "servo_loop.dat"
SERVO_LOOP_COLUMNS = ("frequency", "loop_gain")


SERVO_LOOP_LOG = "run.log"
RANGE_POINT = re.compile(r"^(closed|open)_point\s+(\S+)\s+(\S+)\s*$")
RANGE_CLOSED_POINTS = 24
RANGE_OPEN_POINTS = 2


def _range_points(path):
    points = {"closed": [], "open": []}
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file missing") from None
    for line in lines:
        match = RANGE_POINT.match(line)
        if match:
            try:
                points[match.group(1)].append((float(match.group(2)), float(match.group(3))))
            except ValueError:
                raise MeasureError(f"{path}: cannot read {line.strip()!r}") from None
    for kind, count in (("closed", RANGE_CLOSED_POINTS), ("open", RANGE_OPEN_POINTS)):
        if len(points[kind]) != count:
            raise MeasureError(f"{path}: {len(points[kind])} {kind}_point lines, need {count}")
    return points["closed"], points["open"]


def servo_loop(folder):
    path = folder / SERVO_LOOP_FILE
    table = read(path, SERVO_LOOP_COLUMNS, min_rows=2)
    with naming(path):
        figures = loop_figures(table["frequency"], table["loop_gain"])
    log_path = folder / SERVO_LOOP_LOG
    with naming(log_path):
        positive, negative, transresistance = correction_range(*_range_points(log_path))
    yield "t0_db", figures["t0_db"]
    yield "f_hp_khz", figures["f_hp_hz"] / 1e3
    yield "phase_margin_deg", figures["phase_margin_deg"]
    yield "unity_crossings", figures["unity_crossings"]
    yield "open_transresistance_ohm", transresistance
    yield "range_positive_mv", 1e3 * positive
    yield "range_negative_mv", 1e3 * negative
    yield "range_mv", 1e3 * min(positive, negative)


# zif settle bench: the servo switched on by zif, the if difference settling to its final offset
ZIF_SETTLE_FILE = "zif_settle.dat"
ZIF_SETTLE_COLUMNS = ("time", "v(zif)", "v(if_p)", "v(if_n)")
ZIF_BAND = 1e-3
# the limit is 80 us; a run this long after zif rises shows a servo that never settles as a miss
ZIF_TAIL_US = 150.0
ZIF_DRIFT_SPAN = 20e-6


def zif_settle(folder):
    path = folder / ZIF_SETTLE_FILE
    table = read(path, ZIF_SETTLE_COLUMNS, min_rows=2)
    time, zif = table["time"], table["v(zif)"]
    difference = table["v(if_p)"] - table["v(if_n)"]
    vdd = environment_float("SIGNOFF_VDD")
    with naming(path):
        event = rising_crossing(time, zif, vdd / 2)
        tail = 1e6 * (time[-1] - event)
        if not tail >= ZIF_TAIL_US:
            raise MeasureError(f"run ends {tail:.4g} us after zif rises, short of {ZIF_TAIL_US:g} us")
        drift = end_drift(time, difference, ZIF_DRIFT_SPAN)
        settled = drift <= ZIF_BAND / 4
        settle = band_exit_us(time, difference, event, 0.0, ZIF_BAND) if settled else tail
    if not settled:
        print(
            f"note: {path}: the if difference still moves {1e3 * drift:.3g} mV over the last {1e6 * ZIF_DRIFT_SPAN:g} us,"
            f" band {1e3 * ZIF_BAND:g} mV; not settled, so zif_settle_us is the whole tail after zif rises",
            file=sys.stderr,
        )
    yield "final_offset_mv", 1e3 * difference[-1]
    yield "settled", 1 if settled else 0
    yield "zif_settle_us", settle


# baseband bench: rf 916 mhz against lo 915 mhz, so the if is 1 mhz
BASEBAND_FILE = "baseband.dat"
BASEBAND_COLUMNS = ("time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)")
BASEBAND_RF = 916e6
BASEBAND_IF = 1e6
BASEBAND_WINDOW = (0.2e-6, 1.2e-6)


def baseband(folder):
    path = folder / BASEBAND_FILE
    table = read(path, BASEBAND_COLUMNS, min_rows=2)
    with naming(path):
        gain = conversion_gain_db(*(table[name] for name in BASEBAND_COLUMNS), BASEBAND_RF, BASEBAND_IF, *BASEBAND_WINDOW)
    yield "gain_1m_db", gain


BENCHES = {"power_down": power_down, "wake": wake, "function": function, "conversion": conversion, "gain_sweep": gain_sweep, "offset": offset, "startup": startup, "noise": noise, "match": match, "servo_loop": servo_loop, "zif_settle": zif_settle, "baseband": baseband}
