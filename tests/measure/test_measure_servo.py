import math

import numpy as np
import pytest

from measure.servo import correction_range, loop_figures, loop_phase_deg, unity_crossings
from measure.waveform import MeasureError

# an ngspice log sweep from 1 mHz to 1 GHz, 20 points a decade
SWEEP = np.logspace(-3, 9, 241)


def poles(frequency, t0, *corners):
    loop_gain = np.full(frequency.shape, t0, dtype=complex)
    for corner in corners:
        loop_gain /= 1 + 1j * frequency / corner
    return loop_gain


def test_one_pole_negative_loop_has_90_degrees():
    figures = loop_figures(SWEEP, poles(SWEEP, 1000.0, 1.0))
    # |L| = 1 at sqrt(1000^2 - 1) Hz, where the phase is -atan(999.9995)
    assert figures["t0_db"] == pytest.approx(60.0, abs=1e-4)
    assert figures["f_hp_hz"] == pytest.approx(999.9995, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(90.0573, abs=0.01)
    assert figures["unity_crossings"] == 1


def test_one_pole_positive_loop_has_minus_90_degrees():
    figures = loop_figures(SWEEP, -poles(SWEEP, 1000.0, 1.0))
    assert figures["t0_db"] == pytest.approx(60.0, abs=1e-4)
    assert figures["f_hp_hz"] == pytest.approx(999.9995, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(-89.9427, abs=0.01)


def test_two_pole_loop_against_a_hand_computed_margin():
    # poles at 1 Hz and 1 kHz: with x = f / 1 kHz, x^2 (1 + x^2) = 1, so x^2 = (sqrt 5 - 1) / 2
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    margin = 180 - math.degrees(math.atan(1000 * x)) - math.degrees(math.atan(x))
    figures = loop_figures(SWEEP, poles(SWEEP, 1000.0, 1.0, 1000.0))
    assert figures["f_hp_hz"] == pytest.approx(1000 * x, rel=5e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)
    assert margin == pytest.approx(51.90, abs=0.01)


def test_three_pole_loop_unwraps_past_minus_180_degrees():
    # poles at 1 Hz and twice at 100 Hz: f (1 + f^2 / 1e4) = 1000 at f = 200 Hz
    margin = 180 - math.degrees(math.atan(200.0)) - 2 * math.degrees(math.atan(2.0))
    figures = loop_figures(SWEEP, poles(SWEEP, 1000.0, 1.0, 100.0, 100.0))
    assert figures["f_hp_hz"] == pytest.approx(200.0, rel=2e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.02)
    assert margin == pytest.approx(-36.58, abs=0.01)


def piecewise(points, phase_deg=-100.0):
    """a loop gain straight in log frequency and dB between points on the sweep, so that crossings are exact"""
    log_frequency, gain_db = zip(*points)
    magnitude = 10 ** (np.interp(np.log10(SWEEP), log_frequency, gain_db) / 20)
    return magnitude * np.exp(1j * math.radians(phase_deg))


@pytest.mark.parametrize(
    "points, corner",
    [
        # falls through 1 at 1 kHz, peaks back above 1 from 10 kHz and falls again at 100 kHz
        (((-3, 40), (1, 40), (3.5, -10), (4.5, 10), (5.5, -10), (9, -80)), 1e5),
        # a notch dips below 1 from 10^0.4 to 10^0.6 Hz before the fall at 1 kHz
        (((-3, 40), (0, 40), (0.5, -10), (1, 40), (2, 40), (4, -40), (9, -140)), 1e3),
    ],
)
def test_several_crossings_take_the_highest_fall(points, corner):
    figures = loop_figures(SWEEP, piecewise(points))
    assert figures["unity_crossings"] == 3
    assert figures["f_hp_hz"] == pytest.approx(corner, rel=1e-9)
    assert figures["phase_margin_deg"] == pytest.approx(80.0, abs=1e-9)
    assert figures["t0_db"] == pytest.approx(40.0, abs=1e-9)


def test_unity_crossings_mark_their_direction():
    crossings = unity_crossings([3.0, -1.0, 1.0, 1.0, -3.0])
    assert crossings == [(0, 0.75, True), (1, 0.5, False), (3, 0.25, True)]


@pytest.mark.parametrize(
    "start, expected",
    [(0.0, 0.0), (90.0, 90.0), (100.0, -260.0), (180.0, -180.0), (-180.0, -180.0), (-100.0, -100.0)],
)
def test_dc_phase_lies_from_minus_270_to_90_degrees(start, expected):
    phase = loop_phase_deg(np.exp(1j * np.radians(start + np.array([0.0, -100.0, -200.0, -300.0]))))
    np.testing.assert_allclose(phase, expected + np.array([0.0, -100.0, -200.0, -300.0]), atol=1e-9)


@pytest.mark.parametrize(
    "frequency, loop_gain, fault",
    [
        (SWEEP, poles(SWEEP, 0.8, 1.0), "at the lowest frequency, 0.001 Hz, not above 1"),
        (SWEEP[SWEEP <= 100], poles(SWEEP[SWEEP <= 100], 1000.0, 1.0), "not below 1"),
        (SWEEP[::-1], poles(SWEEP[::-1], 1000.0, 1.0), "frequencies must rise"),
        (np.concatenate(([0.0], SWEEP[1:])), poles(SWEEP, 1000.0, 1.0), "frequencies must be positive"),
        (SWEEP, np.abs(poles(SWEEP, 1000.0, 1.0)), "loop gain is real"),
        (SWEEP, np.where(SWEEP == 1.0, 0.0, 1.0) * poles(SWEEP, 1000.0, 1.0), "loop gain is zero at 1 Hz"),
        (SWEEP[:1], poles(SWEEP[:1], 1000.0, 1.0), "fewer than 2 points"),
    ],
)
def test_loop_figures_refuse_bad_sweeps(frequency, loop_gain, fault):
    with pytest.raises(MeasureError) as raised:
        loop_figures(frequency, loop_gain)
    assert fault in str(raised.value)


RANGE_CURRENTS = [sign * 2e-6 * step for sign in (-1, 1) for step in range(1, 13)]


def range_log(transresistance=3600.0, positive_limit=12e-6, negative_limit=10e-6, closed=None):
    """a servo that holds the if difference within 0.1 mV up to each limit and lets it go past it"""
    lines = []
    for current in sorted(RANGE_CURRENTS):
        limit = positive_limit if current > 0 else negative_limit
        excess = max(0.0, abs(current) - limit)
        residual = math.copysign(1e-4 if excess == 0 else transresistance * excess + 2e-3, current)
        lines.append(f"closed_point {current:g} {residual:.6g}")
    lines += [f"open_point {current:g} {transresistance * current:.6g}" for current in (-10e-6, 10e-6)]
    return "\n".join(closed if closed is not None else lines) + "\n"


def write_loop(folder, write_table, loop_gain, frequency=SWEEP, log=None):
    # ngspice writes an ac sweep's frequency as a complex pair too
    write_table(folder / "servo_loop.dat", {"frequency": frequency + 0j, "loop_gain": loop_gain})
    (folder / "run.log").write_text(range_log() if log is None else log)


def test_correction_range_by_hand():
    closed = [(-4e-6, 2e-3), (-2e-6, 1e-4), (2e-6, 0.0), (4e-6, -5e-4), (6e-6, 3e-3)]
    positive, negative, transresistance = correction_range(closed, [(10e-6, 0.036), (-10e-6, -0.036)])
    assert transresistance == pytest.approx(3600.0)
    assert positive == pytest.approx(4e-6 * 3600.0)
    assert negative == pytest.approx(2e-6 * 3600.0)
    # a point past the band ends the range even when a larger current lands back inside it
    positive, negative, _ = correction_range([(2e-6, 2e-3), (4e-6, 0.0), (-2e-6, 0.0)], [(-1e-5, -0.02), (1e-5, 0.02)])
    assert (positive, negative) == (0.0, pytest.approx(4e-3))


@pytest.mark.parametrize(
    "closed, open_points, fault",
    [
        ([(2e-6, 0.0)], [(-1e-5, -0.02), (1e-5, 0.02)], "no closed-loop point of sign -1"),
        ([(2e-6, 0.0), (-2e-6, 0.0)], [(1e-5, 0.02)], "1 open-loop points, need 2"),
        ([(2e-6, 0.0), (-2e-6, 0.0)], [(-1e-5, 0.02), (1e-5, -0.02)], "not positive"),
        ([(2e-6, math.nan), (-2e-6, 0.0)], [(-1e-5, -0.02), (1e-5, 0.02)], "not finite"),
    ],
)
def test_correction_range_refuses_bad_points(closed, open_points, fault):
    with pytest.raises(MeasureError, match=fault):
        correction_range(closed, open_points)


@pytest.mark.parametrize("sign, margin", [(1.0, 90.0573), (-1.0, -89.9427)])
def test_servo_loop_bench(tmp_path, write_table, run_cli, sign, margin):
    write_loop(tmp_path, write_table, sign * poles(SWEEP, 1000.0, 1.0))
    result, figures = run_cli("servo_loop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == [
        "t0_db", "f_hp_khz", "phase_margin_deg", "unity_crossings",
        "open_transresistance_ohm", "range_positive_mv", "range_negative_mv", "range_mv",
    ]
    assert figures["range_positive_mv"] == pytest.approx(43.2, rel=1e-4)
    assert figures["range_negative_mv"] == pytest.approx(36.0, rel=1e-4)
    assert figures["range_mv"] == pytest.approx(36.0, rel=1e-4)
    assert figures["t0_db"] == pytest.approx(60.0, abs=1e-4)
    assert figures["f_hp_khz"] == pytest.approx(1.0, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["unity_crossings"] == 1


def test_servo_loop_bench_counts_crossings(tmp_path, write_table, run_cli):
    write_loop(tmp_path, write_table, piecewise(((-3, 40), (1, 40), (3.5, -10), (4.5, 10), (5.5, -10), (9, -80))))
    result, figures = run_cli("servo_loop", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["f_hp_khz"] == pytest.approx(100.0, rel=1e-6)
    assert figures["unity_crossings"] == 3


@pytest.mark.parametrize(
    "change, fault",
    [
        ("missing", "servo_loop.dat: file missing"),
        ("ragged", "servo_loop.dat: ragged row at line 41"),
        ("text", "servo_loop.dat: non-numeric cell 'nan(ind)' at line 41"),
        ("real", "servo_loop.dat: loop gain is real"),
        ("column", "servo_loop.dat: column loop_gain absent"),
        ("falling", "servo_loop.dat: frequencies must rise"),
        ("weak", "servo_loop.dat: |loop gain| is 0.5 at the lowest frequency"),
        ("log", "run.log: 23 closed_point lines, need 24"),
        ("garbled", "run.log: cannot read 'open_point 1e-05 0.0x'"),
    ],
)
def test_servo_loop_bench_refuses_bad_files(tmp_path, write_table, run_cli, change, fault):
    loop_gain = poles(SWEEP, 0.5 if change == "weak" else 1000.0, 1.0)
    frequency = SWEEP
    if change == "falling":
        frequency, loop_gain = SWEEP[::-1], loop_gain[::-1]
    if change == "real":
        write_table(tmp_path / "servo_loop.dat", {"frequency": frequency, "loop_gain": np.abs(loop_gain)})
    else:
        write_loop(tmp_path, write_table, loop_gain, frequency)
    path = tmp_path / "servo_loop.dat"
    lines = path.read_text().splitlines()
    if change == "ragged":
        lines[40] = lines[40].rsplit(maxsplit=1)[0]
    elif change == "text":
        lines[40] = lines[40].replace(lines[40].split()[2], "nan(ind)", 1)
    elif change == "column":
        lines = [line.rsplit(maxsplit=2)[0] for line in lines]
    path.write_text("\n".join(lines) + "\n")
    if change == "missing":
        path.unlink()
    if change == "log":
        (tmp_path / "run.log").write_text("\n".join(range_log().splitlines()[1:]) + "\n")
    if change == "garbled":
        (tmp_path / "run.log").write_text(range_log().replace("open_point 1e-05 0.036", "open_point 1e-05 0.0x"))
    result, figures = run_cli("servo_loop", tmp_path)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and fault in result.stderr


ZIF_RISE = 10.05e-6


def write_zif(folder, write_table, tau=10e-6, start=30.4e-3, final=0.4e-3, stop=170e-6, falling=False):
    """zif ramps to 1.8 V from 10 to 10.1 us, through 0.9 V at 10.05 us, and the if difference decays from there"""
    time = np.linspace(0.0, stop, int(round(stop / 10e-9)) + 1)
    zif = np.interp(time, (10e-6, 10.1e-6), (0.0, 1.8))
    after = np.clip(time - ZIF_RISE, 0.0, None)
    difference = final + (start - final) * np.exp(-after / tau)
    write_table(
        folder / "zif_settle.dat",
        {"time": time, "v(zif)": 1.8 - zif if falling else zif, "v(if_p)": 0.9 + difference / 2, "v(if_n)": 0.9 - difference / 2},
    )


@pytest.mark.parametrize("start, final", [(30.4e-3, 0.4e-3), (-29.6e-3, 0.4e-3), (-30.4e-3, -0.4e-3)])
def test_zif_settle_of_an_exponential(tmp_path, write_table, run_cli, start, final):
    write_zif(tmp_path, write_table, start=start, final=final)
    result, figures = run_cli("zif_settle", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["final_offset_mv", "settled", "zif_settle_us"]
    # 30 mV decays into 1 mV after 10 us ln 30 = 34.012 us
    assert figures["zif_settle_us"] == pytest.approx(34.012, abs=0.01)
    assert figures["settled"] == 1
    assert figures["final_offset_mv"] == pytest.approx(1e3 * final, abs=1e-4)


def test_zif_settle_counts_from_zif_at_half_the_supply(tmp_path, write_table, run_cli):
    write_zif(tmp_path, write_table)
    # at 1.62 V zif crosses 0.81 V at 10.045 us, 5 ns before the decay starts
    result, figures = run_cli("zif_settle", tmp_path, SIGNOFF_VDD="1.62")
    assert result.returncode == 0, result.stderr
    assert figures["zif_settle_us"] == pytest.approx(34.017, abs=0.01)


def test_zif_settle_reads_a_slow_servo_as_the_whole_tail(tmp_path, write_table, run_cli):
    # with 50 us the difference still moves 0.6 mV over the last 20 us, above a quarter of the 1 mV band
    write_zif(tmp_path, write_table, tau=50e-6)
    result, figures = run_cli("zif_settle", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    assert figures["settled"] == 0
    assert figures["zif_settle_us"] == pytest.approx(170 - 10.05, abs=1e-6)
    assert "still moves" in result.stderr and "not settled" in result.stderr


@pytest.mark.parametrize(
    "change, environment, fault",
    [
        ({"stop": 155e-6}, {"SIGNOFF_VDD": "1.8"}, "run ends 144.9 us after zif rises, short of 150 us"),
        ({"falling": True}, {"SIGNOFF_VDD": "1.8"}, "signal starts at or above 0.9"),
        ({}, {}, "environment variable SIGNOFF_VDD not set"),
        ({}, {"SIGNOFF_VDD": "4"}, "signal never reaches 2"),
    ],
)
def test_zif_settle_refuses_a_short_run_a_falling_zif_and_no_supply(tmp_path, write_table, run_cli, change, environment, fault):
    write_zif(tmp_path, write_table, **change)
    result, figures = run_cli("zif_settle", tmp_path, **environment)
    assert result.returncode == 1
    assert figures == {}
    assert "error: " in result.stderr and fault in result.stderr


def test_zif_settle_refuses_a_missing_or_garbled_file(tmp_path, write_table, run_cli):
    result, figures = run_cli("zif_settle", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 1 and figures == {}
    assert "zif_settle.dat: file missing" in result.stderr
    write_zif(tmp_path, write_table)
    path = tmp_path / "zif_settle.dat"
    path.write_text(path.read_text().replace("v(if_n)", "v(if_m)"))
    result, figures = run_cli("zif_settle", tmp_path, SIGNOFF_VDD="1.8")
    assert result.returncode == 1 and figures == {}
    assert "column v(if_n) absent" in result.stderr


def baseband_columns(time, gain, rf_frequency=916e6, if_frequency=1e6):
    rf = 0.01 * np.cos(2 * np.pi * rf_frequency * time + 0.2)
    output = gain * 0.01 * np.cos(2 * np.pi * if_frequency * time - 0.7)
    # lo feedthrough and an offset, which whole periods reject
    leak = 0.02 * np.cos(2 * np.pi * 915e6 * time) + 3e-3
    return {
        "time": time,
        "v(rf_p)": 0.6 + rf / 2,
        "v(rf_n)": 0.6 - rf / 2,
        "v(if_p)": 0.9 + (output + leak) / 2,
        "v(if_n)": 0.9 - (output + leak) / 2,
    }


def test_baseband_gain_at_1_mhz(tmp_path, uneven_time, write_table, run_cli):
    time = uneven_time(0.0, 1.25e-6, 20e-12)
    write_table(tmp_path / "baseband.dat", baseband_columns(time, 2.5))
    result, figures = run_cli("baseband", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"gain_1m_db": pytest.approx(20 * math.log10(2.5), abs=0.02)}


def test_baseband_refuses_a_missing_short_or_garbled_file(tmp_path, uneven_time, write_table, run_cli):
    result, figures = run_cli("baseband", tmp_path)
    assert result.returncode == 1 and figures == {}
    assert "baseband.dat: file missing" in result.stderr
    time = uneven_time(0.0, 1.1e-6, 20e-12)
    write_table(tmp_path / "baseband.dat", baseband_columns(time, 2.5))
    result, figures = run_cli("baseband", tmp_path)
    assert result.returncode == 1 and figures == {}
    assert "window needs 2e-07 to 1.2e-06 s" in result.stderr
    path = tmp_path / "baseband.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(maxsplit=1)[0]
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_cli("baseband", tmp_path)
    assert result.returncode == 1 and figures == {}
    assert "baseband.dat: ragged row at line 41" in result.stderr
