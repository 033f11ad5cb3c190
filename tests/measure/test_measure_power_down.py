import math

import numpy as np
import pytest

from measure.mixer import band_exit_us, end_drift, rising_crossing
from measure.waveform import MeasureError

WAKE_NODES = ("vb_rf", "vb_lo", "vb_sf", "g_p", "g_n", "lo_gp", "lo_gn", "out_p", "out_n")


def test_band_exit_of_an_exponential_approach():
    time = np.linspace(0, 5e-6, 50001)
    start, tau = 0.5e-6, 0.2e-6
    signal = np.where(time < start, 0.0, 0.7 * (1 - np.exp(-(time - start) / tau)))
    # 1 % of the end value, which is 0.7 to within 1e-9
    expected = 1e6 * tau * math.log(100)
    assert band_exit_us(time, signal, start, 0.01, 2e-3) == pytest.approx(expected, rel=2e-3)


def test_band_exit_near_zero_uses_the_floor():
    time = np.linspace(0, 5e-6, 50001)
    tau = 0.1e-6
    signal = 10e-3 * np.exp(-time / tau)
    # 1 % of an end value near 0 V is far below 2 mV, so the floor sets the band
    assert band_exit_us(time, signal, 0.0, 0.01, 2e-3) == pytest.approx(1e6 * tau * math.log(5), rel=2e-3)


def test_band_exit_takes_the_last_leaving_and_counts_from_start():
    time = np.linspace(0, 4e-6, 40001)
    signal = np.interp(time, (0, 1e-6, 2e-6, 2.1e-6, 2.3e-6, 2.4e-6), (0, 1, 1, 1.1, 1.1, 1))
    assert band_exit_us(time, signal, 0.5e-6, 0.01, 2e-3) == pytest.approx(2.4 - 0.01 / 0.1 * 0.1 - 0.5, abs=2e-3)
    assert band_exit_us(time, np.ones_like(time), 0.5e-6, 0.01, 2e-3) == 0.0


def test_end_drift_and_rising_crossing():
    time = np.linspace(0, 3e-6, 3001)
    ramp = 1e3 * time
    assert end_drift(time, ramp, 1e-6) == pytest.approx(1e-3, rel=1e-6)
    assert rising_crossing(time, ramp, 1.5e-3) == pytest.approx(1.5e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        end_drift(time, ramp, 4e-6)
    with pytest.raises(MeasureError):
        rising_crossing(time, ramp, 1.0)
    with pytest.raises(MeasureError):
        rising_crossing(time, ramp + 1.0, 0.5)


def write_wake(folder, write_table, slow="out_p", slow_tau=0.3e-6, stop=4.6e-6, drifting=None):
    time = np.linspace(0, stop, 23001)
    rise = 0.5e-6
    columns = {"time": time, "v(en)": np.interp(time, (0, rise, rise + 1e-9), (0, 0, 1.8))}
    after = np.clip(time - rise, 0, None)
    for node in WAKE_NODES:
        tau = slow_tau if node == slow else 0.05e-6
        columns[f"v(xdut.{node})"] = 0.6 * (1 - np.exp(-after / tau))
    if drifting:
        columns[f"v(xdut.{drifting})"] = columns[f"v(xdut.{drifting})"] + 20e-3 * time / stop
    write_table(folder / "wake.dat", columns)
    return rise + 0.5e-9


@pytest.mark.parametrize("slow", ["vb_rf", "out_n"])
def test_wake_takes_the_slowest_node(tmp_path, write_table, run_cli, slow):
    event = write_wake(tmp_path, write_table, slow=slow)
    result, figures = run_cli("wake", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    expected = 1e6 * (0.3e-6 * math.log(100) - (event - 0.5e-6))
    assert figures["wake_us"] == pytest.approx(expected, rel=5e-3)
    assert figures[f"wake_{slow}_us"] == figures["wake_us"]
    assert figures["settled"] == 1
    fast = "g_p"
    assert figures[f"wake_{fast}_us"] == pytest.approx(1e6 * 0.05e-6 * math.log(100), rel=0.05)


def test_wake_reads_a_drifting_node_as_the_whole_tail(tmp_path, write_table, run_cli):
    event = write_wake(tmp_path, write_table, drifting="vb_lo")
    result, figures = run_cli("wake", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    assert figures["settled"] == 0
    assert figures["wake_us"] == pytest.approx(1e6 * (4.6e-6 - event), rel=1e-3)
    assert "vb_lo still moves" in result.stderr


def test_wake_refuses_a_short_run_a_missing_node_and_no_supply(tmp_path, write_table, run_cli):
    write_wake(tmp_path, write_table, stop=3.0e-6)
    result, _ = run_cli("wake", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 1 and "short of" in result.stderr
    write_wake(tmp_path, write_table)
    result, _ = run_cli("wake", tmp_path)
    assert result.returncode == 1 and "SIGNOFF_VDD" in result.stderr
    text = (tmp_path / "wake.dat").read_text().replace("v(xdut.lo_gn)", "v(xdut.lo_gx)")
    (tmp_path / "wake.dat").write_text(text)
    result, _ = run_cli("wake", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 1 and "lo_gn" in result.stderr


def write_power_down(folder, uneven_time, write_table, mean, static=0.5e-9, stop=300e-9):
    time = uneven_time(0.0, stop, 10e-12)
    # capacitive current at twice the lo, which whole periods cancel
    ripple = 2e-6 * np.sin(2 * np.pi * 1810e6 * time)
    write_table(
        folder / "power_down.dat",
        {"time": time, "i(vsupply)": -mean + ripple, "v(if_p)": np.full_like(time, 1.5), "v(if_n)": np.full_like(time, 1.4)},
    )
    (folder / "run.log").write_text(f"No. of Data Rows : 1\nop_current_ua = {1e6 * static:e}\n")


@pytest.mark.parametrize("mean", [30e-9, -30e-9])
def test_power_down_transient_current_and_sign(tmp_path, uneven_time, write_table, run_cli, mean):
    write_power_down(tmp_path, uneven_time, write_table, mean)
    result, figures = run_cli("power_down", tmp_path)
    assert result.returncode == 0, result.stderr
    # the supply delivers current into the ip as a negative branch current, read as positive
    assert figures["transient_current_ua"] == pytest.approx(1e6 * mean, rel=0.02)
    assert figures["if_level_mv"] == pytest.approx(1450, rel=1e-6)


@pytest.mark.parametrize("static, mean", [(40e-9, 10e-9), (10e-9, 40e-9)])
def test_power_down_takes_the_larger_of_operating_point_and_transient(tmp_path, uneven_time, write_table, run_cli, static, mean):
    write_power_down(tmp_path, uneven_time, write_table, mean, static=static)
    result, figures = run_cli("power_down", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pd_current_ua"] == pytest.approx(40e-3, rel=0.02)


def test_power_down_refuses_a_missing_or_short_file_or_log(tmp_path, uneven_time, write_table, run_cli):
    result, _ = run_cli("power_down", tmp_path)
    assert result.returncode == 1 and "missing" in result.stderr
    write_power_down(tmp_path, uneven_time, write_table, 1e-9, stop=200e-9)
    result, _ = run_cli("power_down", tmp_path)
    assert result.returncode == 1 and "window" in result.stderr
    write_power_down(tmp_path, uneven_time, write_table, 1e-9)
    (tmp_path / "run.log").write_text("op_current_ua = nan\n")
    result, _ = run_cli("power_down", tmp_path)
    assert result.returncode == 1 and "op_current_ua" in result.stderr
