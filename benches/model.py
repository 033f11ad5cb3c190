import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import fit, twotone  # noqa: E402
from measure.benches import FOLLOWER_GENERATORS, LOAD_DROPS, baseband  # noqa: E402
from measure.constants import BOLTZMANN, REFERENCE_KELVIN  # noqa: E402
from measure.mixer import conversion_gain_db  # noqa: E402
from measure.noise import (  # noqa: E402
    device_totals,
    noise_factor_referred,
    noise_factor_static,
    off_share,
    off_share_check,
    sum_power,
)
from measure.spectrum import hann_tone, tone  # noqa: E402
from measure.waveform import MeasureError, log_values, read  # noqa: E402

DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "downmix.osdi"
DOWNMIX = ROOT / "spice" / "downmix.spice"

RF, RF_2, LO, IF = 915e6, 920e6, 905e6, 10e6
IF_2 = RF_2 - LO
LO_AMPLITUDE, LO_EDGE = 0.6, 80e-12
IF_LOAD = 1e-12
LEG_OHM = 50.0
SOURCE_OHM = 100.0
WINDOW = (100e-9, 300e-9)
HANN_WINDOW = (100e-9, 500e-9)
# the model's runs are cheap, so they settle longer: a starved follower has a pole near the if
MODEL_SETTLE = 400e-9
SINGLE_LEVELS = (-30.0, 5.0, 4)
SINGLE_RETRIES = 2
SINGLE_ADDED = 3
PIN_LIMIT_DB = 0.2
# the lower of two two-tone levels 5 dB apart sits this far below the intercept that the single-tone fit
# predicts; the third-order products then sit 40 and 50 dB under the tones, clear of the window's leakage
# and of compression
PAIR_BELOW_DB = 25.0
LOAD_FIT_TOP = 1e9
# one zero and three poles hold to 0.1 dB up to here, above the datasheet's 2 GHz, and bend away beyond
GM_FIT_TOP = 2.5e9
PIN_NAMES = ("v(rf_source_p)", "v(rf_source_n)", "v(rf_p)", "v(rf_n)")
STEERING = re.compile(r"^steering\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"environment variable {name} not set")
    return value


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Runs:
    def __init__(self, folder, header, netlist, vdd, temp):
        self.folder, self.header, self.netlist, self.vdd, self.temp = folder, header, netlist, vdd, temp

    def deck(self, template, name, params, model=None):
        lines = (DECKS / template).read_text().splitlines()
        out = [lines[0]]
        if model is None:
            out += [f".include {self.header}", f".include {self.netlist}"]
        else:
            out += [f".temp {self.temp}", f".include {model}"]
        wanted = dict(params, vdd=self.vdd)
        found = set()
        for line in lines[1:]:
            if line.startswith(".include "):
                target = (DECKS / line.split(None, 1)[1]).resolve()
                if target != DOWNMIX:
                    raise MeasureError(f"{template}: unexpected include {line!r}")
                if model is None:
                    out.append(f".include {target}")
                continue
            if line.startswith(".param "):
                def replace(match):
                    key = match.group(1)
                    if key in wanted:
                        found.add(key)
                        return f"{key}={wanted[key]:.9g}"
                    return match.group(0)

                line = re.sub(r"(\w+)=(\S+)", replace, line)
            if line.strip() == ".control" and model is not None:
                out += [line, f"pre_osdi {OSDI}"]
                continue
            out.append(line)
        missing = set(wanted) - found
        if missing:
            raise MeasureError(f"{template}: no .param for {', '.join(sorted(missing))}")
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(out) + "\n")
        return path

    def start(self, template, name, params=None, model=None):
        deck = self.deck(template, name, params or {}, model)
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT)
        return process, log

    def simulate(self, template, name, params=None, model=None):
        return finish([self.start(template, name, params, model)])[0]


def finish(started):
    """wait for ngspice runs started together; any error voids them all"""
    failures = []
    for process, log in started:
        code = process.wait()
        errors = [line for line in log.read_text().splitlines() if line.lstrip().lower().startswith("error")]
        if code != 0 or errors:
            failures.append(f"{log}: ngspice failed (exit {code}): {'; '.join(errors[:3])}")
    if failures:
        raise MeasureError("; ".join(failures))
    return [log for _, log in started]


def folder_runs(runs, name):
    """runs in a folder of their own, so that they may run beside others"""
    folder = runs.folder / name
    folder.mkdir(exist_ok=True)
    return Runs(folder, runs.header, runs.netlist, runs.vdd, runs.temp)


def level_runs(runs, name, levels):
    """one folder and one run for each level, so that the levels run side by side"""
    return [folder_runs(runs, f"{name}_{index}") for index in range(len(levels))]


def column(table, name):
    return np.asarray(table[name], dtype=complex)


def difference(table, positive, negative):
    return column(table, positive) - column(table, negative)


def single_frequency(path, frequency, names):
    table = read(path, ("frequency", *names))
    found = np.real(table["frequency"])
    if found.size != 1 or abs(found[0] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: expected one point at {frequency:g} Hz")
    return table


def block_terms(runs):
    """quad held static: pins, transconductance with zero and poles, loads, followers, steering, noise"""
    log = runs.simulate("blocks.sp", "blocks")
    folder = runs.folder
    terms = {}
    scalars = log_values(log, (*LOAD_DROPS, "gain_load_915", "zl_915", "zl_10", "asf_10"))
    share = off_share(*(scalars[name] for name in LOAD_DROPS))
    off_share_check(share)
    terms["off_share"] = share

    rf_names = ("v(rf_source_p)", "v(rf_source_n)", "v(rf_p)", "v(rf_n)", "v(out_p)", "v(out_n)")
    at_rf = single_frequency(folder / "rf_915.dat", RF, rf_names)
    for side in ("p", "n"):
        pin = column(at_rf, f"v(rf_{side})")[0]
        current = (column(at_rf, f"v(rf_source_{side})")[0] - pin) / LEG_OHM
        terms[f"g_rf_{side}"], terms[f"c_rf_{side}"] = fit.pin_admittance(RF, current / pin)
    pin_915 = difference(at_rf, "v(rf_p)", "v(rf_n)")[0]
    emf_915 = difference(at_rf, "v(rf_source_p)", "v(rf_source_n)")[0]
    load_915 = difference(at_rf, "v(out_p)", "v(out_n)")[0]
    terms["pin_ratio"] = abs(pin_915 / emf_915)

    sweep = read(folder / "rf_sweep.dat", ("frequency", *rf_names))
    loads = read(folder / "load_sweep.dat", ("frequency", "v(out_p)", "v(out_n)"))
    frequency = np.real(sweep["frequency"])
    if not np.allclose(frequency, np.real(loads["frequency"]), rtol=1e-9):
        raise MeasureError("rf and load sweeps differ in frequency")
    impedance = difference(loads, "v(out_p)", "v(out_n)")
    gm_data = difference(sweep, "v(out_p)", "v(out_n)") / difference(sweep, "v(rf_p)", "v(rf_n)") / impedance
    band = frequency <= GM_FIT_TOP
    gm, zero, pole_1, pole_2, pole_3, worst = fit.transconductance_fit(frequency[band], gm_data[band])
    terms.update(gm=gm, f_zero=zero, f_pole_1=pole_1, f_pole_2=pole_2, f_pole_3=pole_3, gm_fit_error_db=worst)

    at_if = single_frequency(folder / "load_10.dat", IF, ("v(out_p)", "v(out_n)", "v(if_p)", "v(if_n)"))
    load_if = difference(at_if, "v(out_p)", "v(out_n)")[0]
    band = frequency <= LOAD_FIT_TOP
    terms["r_load"], terms["c_load"] = fit.load_fit(
        np.concatenate(([IF], frequency[band])), np.concatenate(([load_if], impedance[band]))
    )
    gain_if = difference(at_if, "v(if_p)", "v(if_n)")[0] / load_if
    output = single_frequency(folder / "output_10.dat", IF, ("v(if_p)", "v(if_n)"))
    output_impedance = difference(output, "v(if_p)", "v(if_n)")[0]
    terms["follower_gain"], terms["r_out"], terms["c_out"] = fit.follower_fit(IF, gain_if, output_impedance, IF_LOAD)

    # static chain at 915 MHz for the switching efficiency that the transistor conversion run implies
    terms["static_chain"] = abs(load_915 / pin_915) / scalars["zl_915"] * scalars["zl_10"] * scalars["asf_10"]

    delta, gain = [], []
    for line in log.read_text().splitlines():
        match = STEERING.match(line)
        if match:
            delta.append(float(match.group(1)))
            gain.append(complex(float(match.group(2)), float(match.group(3))))
    knee, tail_knee, tail_share, worst = fit.steering_fit(delta, gain)
    terms.update(v_steer=knee, v_steer_tail=tail_knee, steer_tail=tail_share, steer_fit_error=worst)

    load_noise = read(folder / "noise_load.dat", ("frequency", "inoise_spectrum"))
    if_noise = read(folder / "noise_if.dat", ("frequency",))
    follower_density = math.sqrt(sum_power(device_totals(if_noise), FOLLOWER_GENERATORS)[0])
    factor = noise_factor_static(
        float(np.real(load_noise["inoise_spectrum"][0])),
        runs.temp,
        follower_density,
        scalars["gain_load_915"],
        scalars["zl_10"],
        scalars["zl_915"],
        scalars["asf_10"],
    )
    terms["f_static"] = factor
    # the excess noise referred to the emf, moved to the pins
    terms["input_noise"] = (factor - 1) * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * terms["pin_ratio"] ** 2
    return terms


def pins_differential(table):
    """admittance between the pins as the floating source sees it, and the pins' share of its emf"""
    pin = difference(table, "v(rf_p)", "v(rf_n)")
    current = (column(table, "v(rf_source_p)") - column(table, "v(rf_p)")) / LEG_OHM
    emf = difference(table, "v(rf_source_p)", "v(rf_source_n)")
    return current / pin, np.abs(pin / emf)


def lo_terms(runs):
    """lo path, the termination that match adds, and the power-down current"""
    log = runs.simulate("lo_path.sp", "lo_path")
    terms = {}
    scalars = log_values(log, ("output_mid", "supply_current", "output_down", "supply_current_down"))
    terms["v_out"], terms["i_supply"] = scalars["output_mid"], scalars["supply_current"]
    if not scalars["supply_current_down"] >= 0:
        raise MeasureError(f"{log}: supply current with en low is {scalars['supply_current_down']:.4g} A, negative")
    terms["i_power_down"], terms["v_out_power_down"] = scalars["supply_current_down"], scalars["output_down"]

    low = read(runs.folder / "pins_low.dat", ("frequency", *PIN_NAMES))
    high = read(runs.folder / "pins_high.dat", ("frequency", *PIN_NAMES))
    frequency = np.real(low["frequency"])
    if not np.allclose(frequency, np.real(high["frequency"]), rtol=1e-9):
        raise MeasureError("pin sweeps with match low and high differ in frequency")
    terms["g_match"], terms["c_match"], terms["match_fit_error"] = fit.termination_fit(
        frequency, pins_differential(low)[0], pins_differential(high)[0]
    )
    terms["match_pin_ratio"] = float(pins_differential(single_frequency(runs.folder / "pins_high_915.dat", RF, PIN_NAMES))[1][0])

    names = ("v(lo_source_p)", "v(lo_source_n)", "v(lo_p)", "v(lo_n)", "v(xdut.lo_gp)", "v(xdut.lo_gn)")
    table = single_frequency(runs.folder / "lo_905.dat", LO, names)
    for side in ("p", "n"):
        pin = column(table, f"v(lo_{side})")[0]
        current = (column(table, f"v(lo_source_{side})")[0] - pin) / LEG_OHM
        terms[f"g_lo_{side}"], terms[f"c_lo_{side}"] = fit.pin_admittance(LO, current / pin)
    ratio = difference(table, "v(xdut.lo_gp)", "v(xdut.lo_gn)")[0] / difference(table, "v(lo_p)", "v(lo_n)")[0]
    terms["lo_gain"], terms["f_lo_pole"] = fit.lo_path_fit(LO, ratio)
    return terms


def servo_terms(runs):
    """loop gain of the zero-if servo, the current it draws and the residual offset with zif high"""
    started = [runs.start("servo_loop.sp", "servo_loop"), runs.start("zif_offset.sp", "zif_offset")]
    loop_log, offset_log = finish(started)
    table = read(runs.folder / "servo_loop.dat", ("frequency", "loop_gain"), min_rows=2)
    terms = {}
    terms["t0_db"], terms["f_hp"], terms["f_servo_pole"], terms["phase_margin"], terms["servo_fit_error_db"] = (
        fit.servo_fit(table["frequency"], table["loop_gain"])
    )
    supply = log_values(loop_log, ("supply_zif_high", "supply_zif_low"))
    terms["i_servo"] = supply["supply_zif_high"] - supply["supply_zif_low"]
    if not terms["i_servo"] >= 0:
        raise MeasureError(f"{loop_log}: the servo draws {terms['i_servo']:.4g} A with zif high, negative")
    # the mean of the two lo states, as in the zif offset bench
    states = log_values(offset_log, ("state_1_offset", "state_2_offset"))
    terms["zif_offset"] = (states["state_1_offset"] + states["state_2_offset"]) / 2
    return terms


def baseband_gain(runs):
    return dict(baseband(runs.folder))["gain_1m_db"]


def pin_and_gain(path):
    names = ("time", "v(rf_p)", "v(rf_n)", "v(if_p)", "v(if_n)")
    table = read(path, names, min_rows=2)
    time, rf_p, rf_n, if_p, if_n = (np.real(table[name]) for name in names)
    pin = abs(tone(time, rf_p - rf_n, RF, *WINDOW))
    return pin, conversion_gain_db(time, rf_p, rf_n, if_p, if_n, RF, IF, *WINDOW)


def pair_amplitudes(path, settle=0.0):
    names = ("time", "v(if_p)", "v(if_n)")
    table = read(path, names, min_rows=2)
    time = np.real(table["time"])
    output = np.real(table["v(if_p)"]) - np.real(table["v(if_n)"])
    frequencies = (IF, IF_2, *twotone.products(IF, IF_2))
    start, stop = (edge + settle for edge in HANN_WINDOW)
    return {frequency: abs(hann_tone(time, output, frequency, start, stop)) for frequency in frequencies}


def single_tones(runs):
    """compression of the whole circuit at 915 MHz; while the low end is not cubic, lower levels are added"""
    first, step, count = SINGLE_LEVELS
    amplitude, gain = [], []
    for attempt in range(SINGLE_RETRIES + 1):
        levels = [first + index * step for index in range(count)]
        folders = level_runs(runs, f"single_{attempt}", levels)
        params = [dict(conversion_run=0, single_first=level, single_count=1, pair_count=0) for level in levels]
        finish([inner.start("tones.sp", "tones", level_params) for inner, level_params in zip(folders, params)])
        for level, inner in zip(levels, folders):
            pin, gain_db = pin_and_gain(inner.folder / "single_0.dat")
            amplitude.append(pin)
            gain.append(10 ** (gain_db / 20))
            print(f"note: single tone at {level:g} dBm: pin {1e3 * pin:.4g} mV, gain {gain_db:.4f} dB", file=sys.stderr)
        try:
            return fit.compression_fit(amplitude, gain)
        except MeasureError as error:
            print(f"note: {error}", file=sys.stderr)
        first, count = first - step * SINGLE_ADDED, SINGLE_ADDED
    raise MeasureError(f"no cubic region down to {first + step * SINGLE_ADDED:g} dBm")


def lo_gate_wave(terms, samples=2048):
    """the bench's lo trapezoid at the model's quad gates, through its pins' division and its lo path"""
    emf = fit.trapezoid(samples, LO_AMPLITUDE, LO_EDGE * LO)

    def response(frequency):
        conductance = (terms["g_lo_p"] + terms["g_lo_n"]) / 2
        capacitance = (terms["c_lo_p"] + terms["c_lo_n"]) / 2
        admittance = conductance + 2j * math.pi * frequency * capacitance
        division = 1 / (1 + LEG_OHM * admittance)
        return division * terms["lo_gain"] / (1 + 1j * frequency / terms["f_lo_pole"])

    return fit.filtered(emf, LO, response)


MODEL_PARAMETERS = (
    "g_rf_p", "c_rf_p", "g_rf_n", "c_rf_n",
    "g_lo_p", "c_lo_p", "g_lo_n", "c_lo_n", "lo_gain", "f_lo_pole", "v_steer", "v_steer_tail", "steer_tail",
    "gm", "f_zero", "f_pole_1", "f_pole_2", "f_pole_3", "k3",
    "r_load", "c_load", "follower_gain", "r_out", "c_out", "v_out", "i_supply", "input_noise",
    "i_power_down", "v_out_power_down", "g_match", "c_match",
    "f_hp", "t0_db", "f_servo_pole", "zif_offset", "i_servo",
)
NO_POLE = 1e15


def write_model(folder, terms):
    values = {name: terms[name] for name in MODEL_PARAMETERS}
    for name in ("f_lo_pole", "f_servo_pole"):
        if math.isinf(values[name]):
            values[name] = NO_POLE
    card = " ".join(f"{name}={value:.9g}" for name, value in values.items())
    path = folder / "model.spice"
    path.write_text(
        f".model downmix_fitted downmix {card}\n"
        ".subckt downmix vdd vss rf_p rf_n lo_p lo_n if_p if_n en match zif\n"
        "nmixer vdd vss rf_p rf_n lo_p lo_n if_p if_n en match zif downmix_fitted\n"
        ".ends downmix\n"
    )
    (folder / "model.json").write_text(json.dumps(values, indent=1) + "\n")
    return path


def pair_levels(ratio, pin_ratio):
    intercept = twotone.available_dbm(fit.intercept_amplitude(ratio) / pin_ratio)
    return round(intercept - PAIR_BELOW_DB, 1), intercept


def pair_intercept(paths, low, label, settle=0.0):
    high = low + 5
    amplitudes = [pair_amplitudes(path, settle) for path in paths]
    slopes, cubic = twotone.cubic_slopes(low, amplitudes[0], high, amplitudes[1], IF, IF_2)
    intercepts = [twotone.two_tone(level, found, IF, IF_2) for level, found in zip((low, high), amplitudes)]
    for level, found in zip((low, high), amplitudes):
        listed = ", ".join(f"{f / 1e6:g} MHz {1e3 * a:.4g} mV" for f, a in sorted(found.items()))
        print(f"note: {label} two tones at {level:g} dBm: {listed}", file=sys.stderr)
    return slopes, cubic, min(intercepts)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    runs = Runs(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    corner = environment("SIGNOFF_CORNER")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI}: compiled model missing; run make model")

    terms = block_terms(runs)
    terms.update(lo_terms(runs))
    terms.update(servo_terms(runs))
    # the transistor conversion runs with match low and high and the baseband run with zif high, no input to any
    # fit, run beside the single tones and the model's runs
    conversion_params = dict(conversion_run=1, single_count=0, pair_count=0)
    alongside = [runs.start("tones.sp", "transistor", conversion_params)]
    match_runs = folder_runs(runs, "match")
    alongside.append(match_runs.start("tones.sp", "transistor", dict(conversion_params, match=1)))
    baseband_runs = folder_runs(runs, "baseband")
    alongside.append(baseband_runs.start("baseband.sp", "transistor"))
    # the single tones' own small-signal gain is no input to the model
    ratio, _, used, cubic_miss = single_tones(runs)
    response = fit.transfer(RF, terms["f_zero"], terms["f_pole_1"], terms["f_pole_2"], terms["f_pole_3"])
    terms["a3_a1"] = ratio
    terms["k3"] = ratio / abs(response) ** 2
    model = write_model(folder, terms)
    for name in MODEL_PARAMETERS:
        report(f"fit_{name}", terms[name] if math.isfinite(terms[name]) else NO_POLE)

    low, predicted = pair_levels(ratio, terms["pin_ratio"])
    # the transistor two tones at tt start as soon as their levels are known
    pair_folders = []
    if corner == "tt":
        pair_folders = level_runs(runs, "pair", (low, low + 5))
        for pair, level in zip(pair_folders, (low, low + 5)):
            params = dict(conversion_run=0, single_count=0, pair_first=level, pair_count=1)
            alongside.append(pair.start("tones.sp", "tones", params))
    # with match high the pins see about half the emf, so the two tones start higher
    match_low, _ = pair_levels(ratio, terms["match_pin_ratio"])
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    inner = Runs(model_folder, runs.header, runs.netlist, runs.vdd, runs.temp)
    model_match = folder_runs(inner, "match")
    model_baseband = folder_runs(inner, "baseband")
    params = dict(conversion_run=1, single_count=0, pair_first=low, pair_count=2, pair_settle=MODEL_SETTLE)
    finish([
        inner.start("tones.sp", "tones", params, model=model),
        model_match.start("tones.sp", "tones", dict(params, pair_first=match_low, match=1), model=model),
        model_baseband.start("baseband.sp", "model", model=model),
    ])
    inner.simulate("noise.sp", "noise", model=model)
    finish(alongside)

    pin_transistor, gain_transistor = pin_and_gain(folder / "conversion.dat")
    pin_transistor_match, gain_transistor_match = pin_and_gain(match_runs.folder / "conversion.dat")
    pin_model, gain_model = pin_and_gain(model_folder / "conversion.dat")
    model_pairs = [model_folder / f"pair_{index}.dat" for index in (0, 1)]
    model_slopes, model_cubic, model_intercept = pair_intercept(model_pairs, low, "model", MODEL_SETTLE)
    pin_model_match, gain_model_match = pin_and_gain(model_match.folder / "conversion.dat")
    match_pairs = [model_match.folder / f"pair_{index}.dat" for index in (0, 1)]
    match_slopes, match_cubic, match_intercept = pair_intercept(match_pairs, match_low, "model, match high", MODEL_SETTLE)

    noise = read(model_folder / "noise.dat", ("frequency", "inoise_spectrum"))
    density = float(np.real(noise["inoise_spectrum"][0]))
    model_factor = noise_factor_referred(density, runs.temp)

    eta_model = fit.switching_efficiency(lo_gate_wave(terms), terms["v_steer"], terms["v_steer_tail"], terms["steer_tail"])
    eta_implied = 10 ** (gain_transistor / 20) / (2 / math.pi * terms["static_chain"])
    pin_error = 20 * math.log10(pin_model / pin_transistor)

    report("off_share", terms["off_share"])
    report("gm_fit_error_db", terms["gm_fit_error_db"])
    report("steer_fit_error", terms["steer_fit_error"])
    report("f_static_db", 10 * math.log10(terms["f_static"]))
    report("model_f_static_db", 10 * math.log10(model_factor))
    report("a3_a1", ratio)
    report("cubic_points", used)
    report("cubic_miss_db", cubic_miss)
    report("intercept_predicted_dbm", predicted)
    report("eta_model", eta_model)
    report("eta_implied", eta_implied)
    report("gain_db", gain_transistor)
    report("model_gain_db", gain_model)
    report("gain_error_db", abs(gain_model - gain_transistor))
    report("pin_ratio", terms["pin_ratio"])
    report("pin_error_db", pin_error)
    for index, value in enumerate(model_slopes):
        report(f"model_im3_slope_{index + 1}", value)
    if abs(pin_error) > PIN_LIMIT_DB:
        print(f"note: model pins differ from the transistors' by {pin_error:.3g} dB, above {PIN_LIMIT_DB:g} dB;"
              " iip3_dbm withheld", file=sys.stderr)
    elif not model_cubic:
        print("note: model third-order products do not grow by 3 dB/dB; iip3_dbm withheld", file=sys.stderr)
    else:
        report("iip3_dbm", model_intercept)
    model_printed = abs(pin_error) <= PIN_LIMIT_DB and model_cubic

    match_pin_error = 20 * math.log10(pin_model_match / pin_transistor_match)
    report("match_fit_error", terms["match_fit_error"])
    report("match_pin_ratio", terms["match_pin_ratio"])
    report("match_pin_error_db", match_pin_error)
    report("match_gain_db", gain_transistor_match)
    report("model_match_gain_db", gain_model_match)
    report("match_gain_error_db", abs(gain_model_match - gain_transistor_match))
    for index, value in enumerate(match_slopes):
        report(f"model_match_im3_slope_{index + 1}", value)
    if abs(match_pin_error) > PIN_LIMIT_DB:
        print(f"note: with match high the model pins differ from the transistors' by {match_pin_error:.3g} dB,"
              f" above {PIN_LIMIT_DB:g} dB; match_iip3_dbm withheld", file=sys.stderr)
    elif not match_cubic:
        print("note: with match high the model third-order products do not grow by 3 dB/dB; match_iip3_dbm withheld",
              file=sys.stderr)
    else:
        report("match_iip3_dbm", match_intercept)
        if model_printed:
            report("match_iip3_shift_db", match_intercept - model_intercept)

    gain_baseband = baseband_gain(baseband_runs)
    gain_model_baseband = baseband_gain(model_baseband)
    report("servo_phase_margin_deg", terms["phase_margin"])
    report("servo_fit_error_db", terms["servo_fit_error_db"])
    report("baseband_gain_db", gain_baseband)
    report("model_baseband_gain_db", gain_model_baseband)
    report("baseband_gain_error_db", abs(gain_model_baseband - gain_baseband))

    if pair_folders:
        paths = [pair.folder / "pair_0.dat" for pair in pair_folders]
        slopes, cubic, intercept = pair_intercept(paths, low, "transistor")
        for index, value in enumerate(slopes):
            report(f"im3_slope_{index + 1}", value)
        report("transistor_iip3_dbm", intercept)
        if cubic and model_printed:
            report("iip3_error_db", abs(model_intercept - intercept))
        elif not model_printed:
            print("note: no model iip3, so no iip3_error_db", file=sys.stderr)
        else:
            print("note: transistor third-order products do not grow by 3 dB/dB within 0.3 dB; no iip3_error_db",
                  file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
