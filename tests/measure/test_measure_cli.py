import math

import numpy as np
import pytest

from measure.noise import baseband_terms, noise_factor_referred
from measure.waveform import read

RF_AMPLITUDE = 0.01


def mixer_columns(time, rf_frequency, gain):
    rf = RF_AMPLITUDE * np.cos(2 * np.pi * rf_frequency * time)
    output = gain * RF_AMPLITUDE * np.cos(2 * np.pi * 10e6 * time + 0.4)
    return {
        "time": time,
        "v(rf_p)": 0.6 + rf / 2,
        "v(rf_n)": 0.6 - rf / 2,
        "v(if_p)": 0.9 + output / 2,
        "v(if_n)": 0.9 - output / 2,
    }


def write_function(folder, uneven_time, write_table, current_end=-1.2e-3):
    time = uneven_time(1.58e-6, 1.8e-6, 10e-12)
    # a double-balanced quad draws its supply ripple at twice the lo
    ripple = 0.1e-3 * np.sin(2 * np.pi * 1810e6 * time)
    current = np.interp(time, (1.6e-6, 1.8e-6), (-1.2e-3, current_end)) + ripple
    write_table(folder / "function.dat", {**mixer_columns(time, 915e6, 3.0), "i(vsupply)": current})


def write_startup(folder, write_table, vgs_end=0.05, scale=1.47, stop=5e-6):
    time = np.linspace(0.0, stop, 5001)
    write_table(
        folder / "startup.dat",
        {
            "time": time,
            "supply": np.interp(time, (0.0, 0.5e-6), (0.0, 1.8)),
            "reference": np.interp(time, (0, 1e-6, 2e-6, 2.1e-6, 2.3e-6, 2.4e-6), (0, 0.054, 0.054, 0.07, 0.07, 0.054)) * scale,
            "startup_vgs": np.interp(time, (0.0, 1e-6), (0.6, vgs_end)),
        },
    )


LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
gain_load_915 = 2.000000e+00
zl_10 = 3.000000e+02
zl_915 = 1.500000e+02
asf_10 = 8.000000e-01
zl_1m = 4.000000e+03
asf_1m = 8.500000e-01
follow_real = 8.000000e-01
follow_imag = -4.000000e-01
lo_gain_905 = 8.000000e-01
replica_ua = 1.100000e+02
replica_gm_ms = 2.000000e+00
side_1_drop_p_mv = 5.000000e+02
side_1_drop_n_mv = 5.000000e-02
side_2_drop_p_mv = 1.000000e-01
side_2_drop_n_mv = 5.000000e+02
"""
SWAPPED_LOG = LOG.replace("side_1_drop_p", "side_0").replace("side_1_drop_n", "side_1_drop_p").replace("side_0", "side_1_drop_n")


# the core's resistors as extraction might number them, with two shorted dummies that make none
def write_noise(
    folder, write_table, core_density=3e-9, core_resistors=4, wire_density=1e-9, log=LOG, rfin=(), quad_devices=4,
    baseband_file=True,
):
    resistors = {}
    for number, density in enumerate(rfin):
        resistors[f"onoise_r.xrfin.x{number}.x0.rbody"] = density
        resistors[f"onoise_r.xrfin.x{number}.x0.rbody_thermal"] = density
    for number in range(core_resistors + 2):
        density = 0.0 if number >= core_resistors else core_density if number == 0 else 1e-9
        for part in ("rbody", "rhead"):
            resistors[f"onoise_r.xcore.x{number}.x0.{part}"] = density if part == "rbody" else 1e-9
            resistors[f"onoise_r.xcore.x{number}.x0.{part}_1overf"] = 0.0
    write_table(
        folder / "noise_load.dat",
        {
            "frequency": np.array([915e6 + 0j]),
            "inoise_spectrum": 2e-9,
            **resistors,
            "onoise_r.xcore.r7": wire_density,
            "onoise.m.xbuf_p.xm1.msky130_fd_pr__nfet_01v8": 5e-9,
            "onoise_spectrum": 9e-9,
        },
    )
    write_table(
        folder / "noise_if.dat",
        {
            "frequency": np.array([10e6 + 0j, 20e6 + 0j]),
            "inoise_spectrum": np.array([1e-8, 2e-8]),
            "onoise.m.xbuf_n.xm1.msky130_fd_pr__nfet_01v8": np.array([8e-9, 1e-9]),
            "onoise.m.xbuf_n.xm1.msky130_fd_pr__nfet_01v8.id": np.array([8e-9, 1e-9]),
            "onoise.m.xbuf_p.xm1.msky130_fd_pr__nfet_01v8": np.array([6e-9, 1e-9]),
            "onoise.m.xbuf_p.xm1.msky130_fd_pr__nfet_01v8.id": np.array([6e-9, 1e-9]),
            "onoise_r.xcore.r1": np.array([4e-9, 1e-9]),
            "onoise_spectrum": np.array([2e-8, 1e-8]),
        },
    )
    baseband = {
        "frequency": np.array([1e6 + 0j]),
        "onoise_spectrum": 40e-9,
        **{f"onoise.m.xcore.x{number}.msky130_fd_pr__nfet_01v8_lvt": 10e-9 for number in range(quad_devices)},
        **{f"onoise.m.xcore.x{number}.msky130_fd_pr__nfet_01v8_lvt.1overf": 9e-9 for number in range(quad_devices)},
        "onoise.m.xcore.x9.msky130_fd_pr__nfet_01v8": 5e-9,
        "onoise.m.xbuf_p.xmf.msky130_fd_pr__nfet_01v8": 20e-9,
    }
    if baseband_file:
        write_table(folder / "noise_1m.dat", baseband)
    write_table(folder / "noise_replica.dat", {"frequency": np.array([1e6 + 0j]), "inoise_spectrum": 5e-9, "onoise_spectrum": 1e-11})
    (folder / "run.log").write_text(log)


def test_function(tmp_path, uneven_time, write_table, run_cli):
    write_function(tmp_path, uneven_time, write_table)
    result, figures = run_cli("function", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["supply_drift_pct", "gain_db", "power_mw"]
    assert figures["supply_drift_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.05)
    assert figures["power_mw"] == pytest.approx(2.16, rel=1e-3)


def test_function_refuses_a_drifting_supply(tmp_path, uneven_time, write_table, run_cli):
    write_function(tmp_path, uneven_time, write_table, current_end=-1.26e-3)
    result, figures = run_cli("function", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 1
    assert list(figures) == ["supply_drift_pct"]
    # halves average 1.215 and 1.245 ma against 1.230 ma overall
    assert figures["supply_drift_pct"] == pytest.approx(100 * 0.03 / 1.23, rel=1e-3)
    assert "error: " in result.stderr and "above 1 %" in result.stderr


def test_function_needs_the_supply_voltage(tmp_path, uneven_time, write_table, run_cli):
    write_function(tmp_path, uneven_time, write_table)
    result, _ = run_cli("function", tmp_path)
    assert result.returncode == 1
    assert "error: environment variable SIGNOFF_VDD not set" in result.stderr


def test_conversion(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "conversion_915.dat", mixer_columns(time, 915e6, 3.7))
    write_table(tmp_path / "conversion_1500.dat", mixer_columns(time, 1500e6, 2.9))
    result, figures = run_cli("conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "gain_1g5_db", "flatness_db"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.7), abs=0.05)
    assert figures["gain_1g5_db"] == pytest.approx(20 * math.log10(2.9), abs=0.05)
    assert figures["flatness_db"] == pytest.approx(20 * math.log10(3.7 / 2.9), abs=0.01)


def test_conversion_refuses_a_ragged_file(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "conversion_915.dat", mixer_columns(time, 915e6, 3.7))
    write_table(tmp_path / "conversion_1500.dat", mixer_columns(time, 1500e6, 2.9))
    path = tmp_path / "conversion_1500.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_cli("conversion", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and "conversion_1500.dat: ragged row at line 41" in result.stderr


def write_offset(folder, write_table, time, difference, ripple=0.0):
    write_table(folder / "offset.dat", {"time": time, "v(if_p)": 0.9 + difference / 2 + ripple, "v(if_n)": 0.9 - difference / 2 - ripple})


def write_offset_tone(folder, write_table, time, difference, if_tone=30e-3, dbm=-20.0, share=0.92):
    """a single 915 MHz tone at the pins, share of the emf of a 100 ohm source at dbm, and its 10 MHz product"""
    rf = share * math.sqrt(8 * 100.0 * 1e-3 * 10 ** (dbm / 10)) * np.cos(2 * np.pi * 915e6 * time + 0.3)
    output = difference + if_tone * np.cos(2 * np.pi * 10e6 * time - 0.8) + 0.05 * np.sin(2 * np.pi * 905e6 * time)
    write_table(
        folder / "offset_tone.dat",
        {"time": time, "v(rf_p)": 0.6 + rf / 2, "v(rf_n)": 0.6 - rf / 2, "v(if_p)": 0.9 + output / 2, "v(if_n)": 0.9 - output / 2},
    )


def test_offset(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 320e-9, 10e-12)
    write_offset(tmp_path, write_table, time, -6e-3, 0.05 * np.sin(2 * np.pi * 905e6 * time))
    write_offset_tone(tmp_path, write_table, time, -5.5e-3)
    result, figures = run_cli("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["offset_mv", "dc_shift_mv", "if_tone_mv", "iip2_dbm"]
    # -20 dBm + 20 log10(30 mV / (2 * 0.5 mV))
    assert figures == {
        "offset_mv": pytest.approx(-6.0, abs=0.01),
        "dc_shift_mv": pytest.approx(0.5, abs=0.01),
        "if_tone_mv": pytest.approx(30.0, rel=1e-3),
        "iip2_dbm": pytest.approx(-20 + 20 * math.log10(30), abs=0.2),
    }


@pytest.mark.parametrize("tone_difference, shift_mv", [(-4e-3, 2.0), (-8e-3, -2.0), (-7e-3, -1.0)])
def test_offset_intercept_takes_the_size_of_the_shift(tmp_path, uneven_time, write_table, run_cli, tone_difference, shift_mv):
    time = uneven_time(0.0, 320e-9, 10e-12)
    write_offset(tmp_path, write_table, time, -6e-3)
    write_offset_tone(tmp_path, write_table, time, tone_difference, if_tone=20e-3)
    result, figures = run_cli("offset", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["dc_shift_mv"] == pytest.approx(shift_mv, abs=0.01)
    assert figures["if_tone_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["iip2_dbm"] == pytest.approx(-20 + 20 * math.log10(20 / (2 * abs(shift_mv))), abs=0.05)


@pytest.mark.parametrize(
    "change, fault",
    [
        ({"dbm": -10.0}, "the rf pins carry 2.91 of the 89.44 mV emf of -20 dBm"),
        ({"dbm": -30.0}, "the rf pins carry 0.291 of the 89.44 mV emf of -20 dBm"),
        ({"share": 1.05}, "the rf pins carry 1.05 of"),
        ({"share": 0.0}, "the rf pins carry 0 of"),
    ],
)
def test_offset_refuses_a_tone_run_at_another_level(tmp_path, write_table, run_cli, change, fault):
    time = np.linspace(0.0, 320e-9, 32001)
    write_offset(tmp_path, write_table, time, -6e-3)
    write_offset_tone(tmp_path, write_table, time, -5.5e-3, **change)
    result, figures = run_cli("offset", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and "offset_tone.dat: " in result.stderr and fault in result.stderr


def test_offset_refuses_an_undecided_intercept(tmp_path, write_table, run_cli):
    time = np.linspace(0.0, 320e-9, 32001)
    write_offset_tone(tmp_path, write_table, time, -6e-3, if_tone=0.0)
    # the same if samples without rf: the tone shifts nothing, so the intercept has no finite value
    toned = read(tmp_path / "offset_tone.dat")
    write_table(tmp_path / "offset.dat", {name: toned[name] for name in ("time", "v(if_p)", "v(if_n)")})
    result, figures = run_cli("offset", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "offset_tone.dat: dc shift 0.0 V is zero or not finite" in result.stderr


def test_offset_missing_file_and_folder(tmp_path, uneven_time, write_table, run_cli):
    result, _ = run_cli("offset", tmp_path)
    assert result.returncode == 1
    assert "error: " in result.stderr and "offset.dat: file missing" in result.stderr
    time = uneven_time(0.0, 320e-9, 10e-12)
    write_offset(tmp_path, write_table, time, -6e-3)
    result, figures = run_cli("offset", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "offset_tone.dat: file missing" in result.stderr
    result, _ = run_cli("offset", None)
    assert result.returncode == 1
    assert "error: no output folder" in result.stderr
    result, _ = run_cli("offset", None, SIGNOFF_DIR=str(tmp_path / "absent"))
    assert result.returncode == 1
    assert "absent: folder missing" in result.stderr


def test_offset_reads_the_folder_from_the_environment(tmp_path, write_table, run_cli):
    time = np.linspace(0.0, 320e-9, 32001)
    write_offset(tmp_path, write_table, time, 10e-3)
    write_offset_tone(tmp_path, write_table, time, 11e-3)
    result, figures = run_cli("offset", None, SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures["offset_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["dc_shift_mv"] == pytest.approx(1.0, abs=1e-3)


def test_startup(tmp_path, write_table, run_cli):
    write_startup(tmp_path, write_table)
    result, figures = run_cli("startup", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    # supply arrives at 0.4995 us, reference falls back through 1.05 * 79.38 mV at 2.3 + 0.1 * 13.3 / 16 us
    assert figures == {"reference_mv": pytest.approx(79.38), "settled": 1, "settle_us": pytest.approx(2.383125 - 0.4995, abs=1e-5)}


def test_startup_reads_a_conducting_start_up_branch_as_unsettled(tmp_path, write_table, run_cli):
    write_startup(tmp_path, write_table, vgs_end=0.3)
    result, figures = run_cli("startup", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    # the whole tail after the supply arrives at 0.4995 us
    assert figures == {"reference_mv": pytest.approx(79.38), "settled": 0, "settle_us": pytest.approx(5 - 0.4995, abs=1e-5)}
    assert "start-up branch still conducts" in result.stderr


def test_startup_reads_a_dead_bias_as_unsettled(tmp_path, write_table, run_cli):
    write_startup(tmp_path, write_table, scale=0.0)
    result, figures = run_cli("startup", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    assert figures == {"reference_mv": 0.0, "settled": 0, "settle_us": pytest.approx(5 - 0.4995, abs=1e-5)}
    assert "outside 20 %" in result.stderr


def test_startup_refuses_a_short_run(tmp_path, write_table, run_cli):
    write_startup(tmp_path, write_table, stop=4e-6)
    result, figures = run_cli("startup", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 1
    assert figures == {}
    assert "short of 3.9 us" in result.stderr


def test_noise(tmp_path, write_table, run_cli):
    write_noise(tmp_path, write_table)
    result, figures = run_cli("noise", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 0, result.stderr
    # follower density sqrt(8^2 + 6^2) nV = 10 nV, the rest as in the noise figure unit test
    assert {name: figures[name] for name in ("off_share", "f_static_db", "nf_dsb_db")} == {
        "off_share": pytest.approx(0.1 / 500.1, rel=1e-6),
        "f_static_db": pytest.approx(9.324826, abs=1e-4),
        "nf_dsb_db": pytest.approx(10.236923, abs=1e-4),
    }
    # the quad's four devices give 20 nV of the 40 nV, and the terms land where the log and tables put them
    expected = baseband_terms(
        noise_factor_referred(2e-9, 27.0), 40e-9, 20e-9, 5e-9, 110e-6, 4e-3, complex(0.8, -0.4), 0.8, 4e3, 0.85, 2.0, 150.0
    )
    assert figures["baseband_nv"] == pytest.approx(1e9 * math.sqrt(40e-9**2 - 20e-9**2), rel=1e-5)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize(
    "change, fault",
    [
        ({"core_density": 0.0}, "noise_load.dat: 3 core resistor bodies make noise, need at least 4"),
        ({"core_density": -3e-9}, "noise_load.dat: noise density of r.xcore.x0.x0.rbody is negative or not finite"),
        ({"core_density": math.nan}, "noise_load.dat: non-finite cell at line 2"),
        ({"core_resistors": 3}, "noise_load.dat: 3 core resistor bodies make noise, need at least 4"),
        ({"core_resistors": 0}, "noise_load.dat: 0 core resistor bodies make noise, need at least 4"),
        ({"log": LOG[: LOG.index("asf_10") + len("asf_10 = 8.000000e")]}, "run.log: asf_10 has no finite number: '8.000000e'"),
        ({"log": LOG.replace("zl_915 = 1.500000e+02\n", "")}, "run.log: zl_915 appears 0 times"),
        ({"log": LOG.replace("side_2_drop_n_mv = 5.000000e+02\n", "")}, "run.log: side_2_drop_n_mv appears 0 times"),
        ({"log": LOG.replace("5.000000e-02", "5.00x")}, "run.log: side_1_drop_n_mv has no finite number: '5.00x'"),
        ({"log": LOG.replace("1.000000e-01", "1.000000e+01")}, "run.log: off quad devices carry 1.96 %"),
        ({"log": LOG.replace("1.000000e-01", "-1.000000e+01")}, "run.log: off quad devices carry -2.04 %"),
        ({"quad_devices": 3}, "noise_1m.dat: 3 quad devices make noise at 1 MHz, need at least 4"),
        ({"baseband_file": False}, "noise_1m.dat: file missing"),
        ({"log": LOG.replace("follow_imag = -4.000000e-01", "follow_imag = 4.000000e-01")}, "not a capacitance"),
        ({"log": LOG.replace("replica_gm_ms = 2.000000e+00\n", "")}, "run.log: replica_gm_ms appears 0 times"),
        ({"log": SWAPPED_LOG}, "run.log: side 1: the off device's load drop 500 is not below"),
    ],
)
def test_noise_refuses_faults(tmp_path, write_table, run_cli, change, fault):
    write_noise(tmp_path, write_table, **change)
    result, figures = run_cli("noise", tmp_path, SIGNOFF_TEMP="27")
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and fault in result.stderr


# rfin's resistors as extraction might number them: twelve termination units and Rb_p and Rb_n, then two shorted dummies
RFIN = [2e-9] * 14 + [0.0] * 2


def test_noise_with_match_high_needs_the_termination_noisy(tmp_path, write_table, run_cli):
    write_noise(tmp_path, write_table, rfin=RFIN)
    result, figures = run_cli("noise", tmp_path, SIGNOFF_TEMP="27", SIGNOFF_MATCH="1")
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10.236923, abs=1e-4)
    write_noise(tmp_path, write_table, rfin=[*RFIN[:13], 0.0, *RFIN[14:]])
    result, figures = run_cli("noise", tmp_path, SIGNOFF_TEMP="27", SIGNOFF_MATCH="1")
    assert result.returncode == 1
    assert figures == {}
    assert "noise_load.dat: 13 rfin resistor bodies make noise with match high, need at least 14" in result.stderr
    write_noise(tmp_path, write_table)
    result, figures = run_cli("noise", tmp_path, SIGNOFF_TEMP="27", SIGNOFF_MATCH="1")
    assert result.returncode == 1
    assert "no noise generator matches" in result.stderr
    result, figures = run_cli("noise", tmp_path, SIGNOFF_TEMP="27", SIGNOFF_MATCH="0")
    assert result.returncode == 0, result.stderr


def test_gain_sweep(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "gain_sweep.dat", mixer_columns(time, 1800e6, 2.2))
    result, figures = run_cli("gain_sweep", tmp_path, SIGNOFF_FRF="1.8e9")
    assert result.returncode == 0, result.stderr
    assert figures == {"gain_db": pytest.approx(20 * math.log10(2.2), abs=0.05)}


@pytest.mark.parametrize(
    "frequency, fault",
    [
        (None, "environment variable SIGNOFF_FRF not set"),
        ("1.5e9", "the 1.5e+09 Hz tone holds"),
        ("1.802e9", "not a whole number"),
        ("5e6", "not above the 1e+07 Hz if"),
    ],
)
def test_gain_sweep_refuses_another_frequency(tmp_path, uneven_time, write_table, run_cli, frequency, fault):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "gain_sweep.dat", mixer_columns(time, 1800e6, 2.2))
    environment = {} if frequency is None else {"SIGNOFF_FRF": frequency}
    result, figures = run_cli("gain_sweep", tmp_path, **environment)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and fault in result.stderr


def test_gain_sweep_refuses_a_missing_or_cut_file(tmp_path, uneven_time, write_table, run_cli):
    result, _ = run_cli("gain_sweep", tmp_path, SIGNOFF_FRF="1.8e9")
    assert result.returncode == 1
    assert "gain_sweep.dat: file missing" in result.stderr
    time = uneven_time(0.0, 250e-9, 10e-12)
    write_table(tmp_path / "gain_sweep.dat", mixer_columns(time, 1800e6, 2.2))
    result, figures = run_cli("gain_sweep", tmp_path, SIGNOFF_FRF="1.8e9")
    assert result.returncode == 1
    assert figures == {}
    assert "window needs 1e-07 to 3e-07 s" in result.stderr


def test_conversion_with_match_high_takes_915_mhz_alone(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "conversion_915.dat", mixer_columns(time, 915e6, 3.7))
    result, figures = run_cli("conversion", tmp_path, SIGNOFF_MATCH="1")
    assert result.returncode == 0, result.stderr
    assert figures == {"gain_db": pytest.approx(20 * math.log10(3.7), abs=0.05)}


def test_conversion_refuses_a_missing_1500_mhz_file_with_match_low(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "conversion_915.dat", mixer_columns(time, 915e6, 3.7))
    for environment in ({}, {"SIGNOFF_MATCH": "0"}):
        result, figures = run_cli("conversion", tmp_path, **environment)
        assert result.returncode == 1
        assert figures == {}
        assert "conversion_1500.dat: file missing" in result.stderr


@pytest.mark.parametrize(
    "level, fault",
    [
        ("1", "conversion_1500.dat: written although match is high"),
        ("2", "SIGNOFF_MATCH='2' is neither 0 nor 1"),
        ("high", "SIGNOFF_MATCH='high' is not a number"),
    ],
)
def test_conversion_refuses_a_run_at_odds_with_match(tmp_path, uneven_time, write_table, run_cli, level, fault):
    time = uneven_time(0.0, 300e-9, 10e-12)
    write_table(tmp_path / "conversion_915.dat", mixer_columns(time, 915e6, 3.7))
    write_table(tmp_path / "conversion_1500.dat", mixer_columns(time, 1500e6, 2.9))
    result, figures = run_cli("conversion", tmp_path, SIGNOFF_MATCH=level)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and fault in result.stderr


MATCH_FREQUENCY = np.linspace(0.5e9, 2e9, 301)


def write_off_load(folder, write_table, capacitance_p=120e-15, capacitance_n=90e-15, current_sign=-1.0, swing_n=-0.5, frequency=MATCH_FREQUENCY):
    """the termination alone, its pins swung 0.5 V in opposite phase into capacitors"""
    omega = 2j * math.pi * frequency
    voltage_p = np.full(len(frequency), 0.5, dtype=complex)
    voltage_n = np.full(len(frequency), swing_n, dtype=complex)
    write_table(
        folder / "off_load.dat",
        {
            "frequency": frequency,
            "v(off_p)": voltage_p,
            "v(off_n)": voltage_n,
            "i(voff_p)": current_sign * omega * capacitance_p * voltage_p,
            "i(voff_n)": current_sign * omega * capacitance_n * voltage_n,
        },
    )


def write_match(folder, write_table, admittance, current_sign=-1.0, frequency=MATCH_FREQUENCY):
    """the two runs of the match bench into a two-pin load, from 50 ohm legs; ngspice's source current is minus the pin's"""
    write_off_load(folder, write_table, frequency=frequency)
    legs = np.eye(2) / 50.0
    for name, emf in (("match_p.dat", np.array([1.0, 0.0])), ("match_n.dat", np.array([0.0, 1.0]))):
        voltage = np.linalg.solve(admittance + legs, legs @ emf)
        current = current_sign * (emf - voltage) / 50.0
        write_table(
            folder / name,
            {
                "frequency": frequency,
                "v(rf_p)": voltage[:, 0],
                "v(rf_n)": voltage[:, 1],
                "i(vrf_p)": current[:, 0],
                "i(vrf_n)": current[:, 1],
            },
        )


def two_pins(frequency, across, capacitance_p=0.0, capacitance_n=0.0):
    omega = 2j * math.pi * frequency
    admittance = np.zeros((len(frequency), 2, 2), dtype=complex)
    admittance[:, 0, 0] = across + omega * capacitance_p
    admittance[:, 1, 1] = across + omega * capacitance_n
    admittance[:, 0, 1] = admittance[:, 1, 0] = -across
    return admittance


def rc_s11_db(frequency):
    x = 2 * math.pi * frequency * 100.0 * 0.5e-12
    return 20 * math.log10(x / math.hypot(2, x))


def test_match_of_a_known_rc(tmp_path, write_table, run_cli):
    # 100 ohm across the pins, 1.2 and 0.8 pF to vss: 0.5 pF differential
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, 0.01, 1.2e-12, 0.8e-12))
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 0, result.stderr
    x = 2 * math.pi * 915e6 * 100.0 * 0.5e-12
    zin = 100.0 / (1 + 1j * x)
    assert figures == {
        "s11_db": pytest.approx(rc_s11_db(1.5e9), abs=1e-4),
        "s11_worst_ghz": pytest.approx(1.5),
        "s11_915_db": pytest.approx(rc_s11_db(915e6), abs=1e-4),
        "s11_2g_db": pytest.approx(rc_s11_db(2e9), abs=1e-4),
        "zin_real_915_ohm": pytest.approx(zin.real, rel=1e-5),
        "zin_imag_915_ohm": pytest.approx(zin.imag, rel=1e-5),
        "off_load_p_ff": pytest.approx(120.0, rel=1e-6),
        "off_load_n_ff": pytest.approx(90.0, rel=1e-6),
        "off_load_ff": pytest.approx(120.0, rel=1e-6),
    }
    assert figures["s11_db"] == pytest.approx(-12.80, abs=0.01)
    table = np.loadtxt(tmp_path / "match.csv", delimiter=",", skiprows=1)
    assert table.shape == (301, 4)
    assert table[200, 0] == pytest.approx(1.5e9) and table[200, 3] == pytest.approx(rc_s11_db(1.5e9), abs=1e-4)


def test_match_worst_of_a_falling_reflection(tmp_path, write_table, run_cli):
    # 100 ohm in series with 1 pF across the pins reflects less as frequency rises
    across = 1 / (100.0 + 1 / (2j * math.pi * MATCH_FREQUENCY * 1e-12))
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, across))
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 0, result.stderr
    x = 2 * math.pi * 0.5e9 * 100.0 * 1e-12
    assert figures["s11_db"] == pytest.approx(-10 * math.log10(1 + (2 * x) ** 2), abs=1e-4)
    assert figures["s11_worst_ghz"] == pytest.approx(0.5)


def test_match_of_a_100_ohm_load_reflects_nothing(tmp_path, write_table, run_cli):
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, 0.01))
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["s11_db"] < -100 and figures["s11_2g_db"] < -100
    assert figures["zin_real_915_ohm"] == pytest.approx(100.0) and figures["zin_imag_915_ohm"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("load_p, load_n", [(130e-15, 70e-15), (70e-15, 130e-15)])
def test_off_load_takes_the_worse_pin_in_either_order(tmp_path, write_table, run_cli, load_p, load_n):
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, 0.01))
    write_off_load(tmp_path, write_table, load_p, load_n)
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["off_load_p_ff"] == pytest.approx(load_p * 1e15, rel=1e-6)
    assert figures["off_load_n_ff"] == pytest.approx(load_n * 1e15, rel=1e-6)
    assert figures["off_load_ff"] == pytest.approx(130.0, rel=1e-6)


@pytest.mark.parametrize(
    "change, fault",
    [
        ("missing", "off_load.dat: file missing"),
        ("sign", "off_load.dat: pin p's load reads -120 fF, not a capacitance"),
        ("phase", "off_load.dat: pin n does not swing -0.5 V"),
    ],
)
def test_off_load_refuses_a_bad_run(tmp_path, write_table, run_cli, change, fault):
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, 0.01))
    if change == "missing":
        (tmp_path / "off_load.dat").unlink()
    elif change == "sign":
        write_off_load(tmp_path, write_table, current_sign=1.0)
    else:
        write_off_load(tmp_path, write_table, swing_n=0.5)
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert fault in result.stderr


def test_match_refuses_a_swapped_current_sign(tmp_path, write_table, run_cli):
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, 0.01, 1e-12, 1e-12), current_sign=1.0)
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "match_p.dat: run match_p: the p leg's emf is off" in result.stderr


def test_match_refuses_swapped_runs(tmp_path, write_table, run_cli):
    write_match(tmp_path, write_table, two_pins(MATCH_FREQUENCY, 0.01, 1e-12, 1e-12))
    (tmp_path / "match_p.dat").rename(tmp_path / "swap.dat")
    (tmp_path / "match_n.dat").rename(tmp_path / "match_p.dat")
    (tmp_path / "swap.dat").rename(tmp_path / "match_n.dat")
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "the p leg's emf is off" in result.stderr


@pytest.mark.parametrize(
    "change, fault",
    [
        ("missing", "match_n.dat: file missing"),
        ("ragged", "match_n.dat: ragged row at line 41"),
        ("text", "match_n.dat: non-numeric cell 'nan(ind)' at line 41"),
        ("column", "match_n.dat: column i(vrf_n) absent"),
        ("short", "band needs 5e+08 to 1.5e+09 Hz"),
        ("shifted", "differ in frequency"),
        ("coarse", "sweep has no point at 9.15e+08 Hz"),
    ],
)
def test_match_refuses_missing_or_garbled_runs(tmp_path, write_table, run_cli, change, fault):
    frequency = {"short": np.linspace(0.5e9, 1.4e9, 181), "coarse": np.linspace(0.5e9, 2e9, 151)}.get(change, MATCH_FREQUENCY)
    write_match(tmp_path, write_table, two_pins(frequency, 0.01, 1e-12, 1e-12), frequency=frequency)
    path = tmp_path / "match_n.dat"
    if change == "shifted":
        other = tmp_path / "shifted"
        other.mkdir()
        write_match(other, write_table, two_pins(frequency, 0.01, 1e-12, 1e-12), frequency=frequency * 1.001)
        path.write_text((other / "match_n.dat").read_text())
    lines = path.read_text().splitlines()
    if change == "ragged":
        lines[40] = lines[40].rsplit(maxsplit=1)[0]
    elif change == "text":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan(ind)", 1)
    elif change == "column":
        lines = [line.rsplit(maxsplit=2)[0] for line in lines]
    path.write_text("\n".join(lines) + "\n")
    if change == "missing":
        path.unlink()
    result, figures = run_cli("match", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and fault in result.stderr
