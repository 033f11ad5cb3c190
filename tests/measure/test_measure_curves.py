import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from measure.curves import (
    check_extracted,
    config_corners,
    frequency_table,
    if_response_table,
    offset_table,
    parse_where,
    read_values,
    s11_table,
    temperature_table,
)
from measure.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[2]

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
"""
HEADER = "row,where,value,unit,netlist\n"
FREQUENCY = HEADER + "".join(
    f"gain_frequency,{corner} frf={rf},{gain},dB,schematic\n"
    for corner, rf, gain in [("tt", 2e9, 10.5), ("tt", 5e8, 11.25), ("ss_cold", 5e8, 9.75), ("ss_cold", 2e9, -1.5)]
)
TEMPERATURE = HEADER + "".join(
    f"{row},{corner} temp={temp},{value},dB,schematic\n"
    for row, base in (("gain_temperature", 11), ("noise_temperature", 12))
    for corner in ("tt", "ss_cold")
    for temp, value in ((-40, base + 0.5), (85, base - 0.5))
)
OFFSET = HEADER + "".join(f'offset_samples,"tt sample {sample}",{value},mV,schematic\n' for sample, value in ((2, -3.25), (1, 4.5), (3, 0.125)))
EXTRACTED = "* The cells of bench offset\n* core, extracted by Magic\n.subckt core vdd vss\n.ends\n"


def runs(tmp_path, values, cells=EXTRACTED):
    (tmp_path / "spec" / "offset" / "tt_sample_1").mkdir(parents=True)
    (tmp_path / "spec" / "values.csv").write_text(values)
    (tmp_path / "spec" / "offset" / "tt_sample_1" / "cells.spice").write_text(cells)
    (tmp_path / "curves.toml").write_text(CONFIG)
    return tmp_path


def test_where_of_conditions_and_samples():
    assert parse_where("ss_cold temp=-40") == ("ss_cold", {"temp": -40.0}, 0)
    assert parse_where("tt frf=2000000000.0 vdd=1.62") == ("tt", {"frf": 2e9, "vdd": 1.62}, 0)
    assert parse_where("tt sample 17") == ("tt", {}, 17)
    with pytest.raises(MeasureError, match="cannot read 'sample'"):
        parse_where("tt sample")
    with pytest.raises(MeasureError, match="temp is not a number"):
        parse_where("tt temp=cold")


def test_frequency_table_in_corner_and_frequency_order(tmp_path):
    folder = runs(tmp_path, FREQUENCY)
    header, rows = frequency_table(read_values(folder), config_corners(folder / "curves.toml"))
    assert header == ["corner", "rf_mhz", "lo_mhz", "gain_db"]
    assert rows == [
        ["tt", "500", "490", "11.250"],
        ["tt", "2000", "1990", "10.500"],
        ["ss_cold", "500", "490", "9.750"],
        ["ss_cold", "2000", "1990", "-1.500"],
    ]


def test_temperature_table_joins_gain_and_noise(tmp_path):
    folder = runs(tmp_path, TEMPERATURE)
    _, rows = temperature_table(read_values(folder), config_corners(folder / "curves.toml"))
    assert rows[0] == ["tt", "tt", "1.8", "-40", "11.500", "12.500"]
    assert rows[3] == ["ss_cold", "ss", "1.62", "85", "10.500", "11.500"]
    with pytest.raises(MeasureError, match="no value of row noise_temperature"):
        temperature_table(read_values(runs(tmp_path / "gain", TEMPERATURE.split("noise_temperature")[0])), config_corners(folder / "curves.toml"))


def test_offset_table_in_sample_order(tmp_path):
    folder = runs(tmp_path, OFFSET)
    _, rows = offset_table(read_values(folder), config_corners(folder / "curves.toml"))
    assert rows == [["tt", "1", "4.500"], ["tt", "2", "-3.250"], ["tt", "3", "0.125"]]


@pytest.mark.parametrize(
    "values, fault",
    [
        ("", "header is not row,where,value,unit,netlist"),
        (FREQUENCY.replace("10.5,", "10.5x,"), "line 2: value '10.5x' is not a finite number"),
        (FREQUENCY.replace("11.25,", "nan,"), "line 3: value 'nan' is not a finite number"),
        (FREQUENCY.replace(",schematic\n", "\n", 1), "line 2 has 4 cells"),
        (FREQUENCY.replace("tt frf=2000000000.0", "tt frf=2e9 extra"), "cannot read 'extra'"),
        ("\n".join(FREQUENCY.splitlines()[:-1]) + "\n", "ss_cold has frf [500000000.0], not [500000000.0, 2000000000.0]"),
        (FREQUENCY.replace("ss_cold frf=2", "ff_hot frf=2"), "corner ff_hot is not in the configuration"),
        (FREQUENCY.replace("ss_cold frf=2", "tt frf=2"), "tt frf=2e+09 appears twice"),
        (FREQUENCY.replace("tt frf=500000000.0", "tt temp=27"), "conditions ['temp'], expected frf"),
    ],
)
def test_frequency_table_refuses_garbled_values(tmp_path, values, fault):
    folder = runs(tmp_path, values)
    with pytest.raises(MeasureError, match=re.escape(fault)):
        frequency_table(read_values(folder), config_corners(folder / "curves.toml"))


def test_offset_table_refuses_a_repeated_sample(tmp_path):
    folder = runs(tmp_path, OFFSET.replace("sample 3", "sample 1"))
    with pytest.raises(MeasureError, match="a sample twice"):
        offset_table(read_values(folder), config_corners(folder / "curves.toml"))


def test_runs_must_hold_the_extracted_core(tmp_path):
    check_extracted(runs(tmp_path / "extracted", OFFSET))
    with pytest.raises(MeasureError, match="the core is not the extracted layout"):
        check_extracted(runs(tmp_path / "schematic", OFFSET, cells=EXTRACTED.replace("extracted by Magic", "schematic")))
    with pytest.raises(MeasureError, match="no run instantiates the core"):
        check_extracted(runs(tmp_path / "none", OFFSET, cells="* no cells\n"))


def test_command_writes_a_commented_table(tmp_path):
    folder = runs(tmp_path, FREQUENCY)
    output = tmp_path / "gain_frequency.csv"
    arguments = ["--config", str(folder / "curves.toml"), "--runs", str(folder), "--output", str(output)]
    result = subprocess.run([sys.executable, "-m", "measure.curves", "frequency", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[0].startswith("# written by make curves (python3 -m measure.curves frequency) on ")
    assert lines[1:3] == ["corner,rf_mhz,lo_mhz,gain_db", "tt,500,490,11.250"]
    (folder / "spec" / "values.csv").unlink()
    output.unlink()
    result = subprocess.run([sys.executable, "-m", "measure.curves", "frequency", *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "values.csv: file missing" in result.stderr
    assert not output.exists()


MATCH = "frequency_hz,zin_real_ohm,zin_imag_ohm,s11_db\n" + "".join(f"{frequency:.8g},100,-20,{s11}\n" for frequency, s11 in ((5e8, -20.5), (1.5e9, -14.25), (2e9, -12)))


def match_runs(tmp_path, tables):
    (tmp_path / "curves.toml").write_text(CONFIG)
    for corner, text in tables.items():
        (tmp_path / "spec" / "match" / f"{corner}_vcm_0").mkdir(parents=True)
        (tmp_path / "spec" / "match" / f"{corner}_vcm_0" / "match.csv").write_text(text)
    return tmp_path


def test_s11_table_has_a_column_for_each_corner(tmp_path):
    folder = match_runs(tmp_path, {"tt": MATCH, "ss_cold": MATCH.replace("-14.25", "-13.5")})
    header, rows = s11_table(folder, config_corners(folder / "curves.toml"))
    assert header == ["frequency_ghz", "s11_tt_db", "s11_ss_cold_db"]
    assert rows == [["0.5", "-20.500", "-20.500"], ["1.5", "-14.250", "-13.500"], ["2", "-12.000", "-12.000"]]


@pytest.mark.parametrize(
    "ss_cold, fault",
    [
        (None, "ss_cold_vcm_0/match.csv: file missing"),
        ("", "header is not frequency_hz,zin_real_ohm,zin_imag_ohm,s11_db"),
        (MATCH.splitlines()[0] + "\n", "no rows"),
        (MATCH.replace("-14.25", "-inf"), "line 3: frequency or s11 is not a finite number"),
        (MATCH.replace(",-14.25", ""), "line 3 has 3 cells"),
        (MATCH.replace("1.5e+09", "1.51e+09"), "corner ss_cold: frequencies differ from those of tt"),
    ],
)
def test_s11_table_refuses_missing_or_garbled_runs(tmp_path, ss_cold, fault):
    folder = match_runs(tmp_path, {"tt": MATCH} if ss_cold is None else {"tt": MATCH, "ss_cold": ss_cold})
    with pytest.raises(MeasureError, match=re.escape(fault)):
        s11_table(folder, config_corners(folder / "curves.toml"))


def response_text(corner_hz, gain):
    """a first-order high-pass of the given corner and pass-band gain, as ngspice writes v(if_p) and v(if_n)"""
    lines = [" frequency frequency v(if_p) v(if_p) v(if_n) v(if_n)"]
    for frequency in (1e3, 1e5, 1e7, 1e8):
        response = gain * (1j * frequency / corner_hz) / (1 + 1j * frequency / corner_hz) if corner_hz else gain + 0j
        lines.append(f" {frequency:.9e} 0 {response.real / 2:.9e} {response.imag / 2:.9e} {-response.real / 2:.9e} {-response.imag / 2:.9e}")
    return "\n".join(lines) + "\n"


def response_runs(tmp_path, corners):
    (tmp_path / "curves.toml").write_text(CONFIG)
    for corner, (closed, open_path) in corners.items():
        run = tmp_path / "spec" / "if_response" / corner
        run.mkdir(parents=True)
        if closed is not None:
            (run / "if_response.dat").write_text(closed)
        (run / "if_response_open.dat").write_text(open_path)
    return tmp_path


def test_if_response_table_against_a_first_order_high_pass(tmp_path):
    # 25 kHz and 10 kHz corners; the open path of 4 kohm gives the 0 dB line at 10 MHz
    folder = response_runs(tmp_path, {"tt": (response_text(25e3, 4e3), response_text(None, 4e3)),
                                      "ss_cold": (response_text(10e3, 2e3), response_text(None, 4e3))})
    header, rows = if_response_table(folder, config_corners(folder / "curves.toml"))
    assert header == ["frequency_hz", "gain_tt_db", "gain_ss_cold_db"]
    expected_tt = 20 * np.log10(1e3 / 25e3 / np.sqrt(1 + (1e3 / 25e3) ** 2))
    assert float(rows[0][1]) == pytest.approx(expected_tt, abs=2e-3)
    assert float(rows[0][2]) == pytest.approx(20 * np.log10(0.5 * 0.1 / np.sqrt(1.01)), abs=2e-3)
    assert float(rows[2][1]) == pytest.approx(0.0, abs=2e-3)
    assert float(rows[2][2]) == pytest.approx(-6.021, abs=2e-3)


@pytest.mark.parametrize(
    "closed, fault",
    [
        (None, "if_response.dat: file missing"),
        (response_text(25e3, 4e3).replace("1.000000000e+07", "2.000000000e+08"), "frequencies not rising"),
        (response_text(25e3, 4e3).replace("1.000000000e+05", "1.100000000e+05"), "the closed and open sweeps differ in frequency"),
        ("garbled\n", "too few rows: 0"),
        (response_text(25e3, 4e3).replace("v(if_n) v(if_n)", "v(if_m) v(if_m)"), "column v(if_n) absent"),
    ],
)
def test_if_response_table_refuses_missing_or_garbled_runs(tmp_path, closed, fault):
    folder = response_runs(tmp_path, {"tt": (closed, response_text(None, 4e3)), "ss_cold": (response_text(10e3, 4e3), response_text(None, 4e3))})
    with pytest.raises(MeasureError, match=re.escape(fault)):
        if_response_table(folder, config_corners(folder / "curves.toml"))


def test_curves_keep_the_locked_corners():
    def corners(path):
        return tomllib.loads((ROOT / path).read_text())["corner"]

    assert corners("doc/curves/curves.toml") == corners("signoff/downmix.limits.toml")
