import math

import numpy as np
import pytest

from measure.noise import (
    baseband_terms,
    common_source_capacitance,
    common_source_flicker_current,
    count_noisy,
    device_totals,
    nf_dsb_baseband_db,
    nf_dsb_db,
    noise_factor_referred,
    noise_factor_static,
    off_share,
    off_share_check,
    side_share,
    sum_power,
    switching_flicker_current,
    trapezoid_fundamental,
)
from measure.waveform import MeasureError

TABLE = {
    "frequency": np.array([915e6 + 0j]),
    "inoise_spectrum": np.array([2e-9]),
    "onoise_spectrum": np.array([9e-9]),
    "onoise_r1": np.array([3e-9]),
    "onoise_r1_thermal": np.array([3e-9]),
    "onoise_r1_1overf": np.array([0.0]),
    "onoise_r1_b": np.array([4e-9]),
    "onoise_r1_b_thermal": np.array([4e-9]),
    "onoise_r1_b_1overf": np.array([0.0]),
    "onoise_m.xbuf_p.xm1.msky130_fd_pr__nfet_01v8": np.array([6e-9]),
    "onoise_m.xbuf_p.xm1.msky130_fd_pr__nfet_01v8_id": np.array([5e-9]),
    "onoise.m.xbuf_n.xm1.msky130_fd_pr__nfet_01v8": np.array([8e-9]),
    "onoise.m.xbuf_n.xm1.msky130_fd_pr__nfet_01v8.id": np.array([7e-9]),
    "onoise.m.xbuf_n.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([1e-9]),
}


def test_device_totals_drop_sub_terms_and_spectra():
    totals = device_totals(TABLE)
    assert sorted(totals) == [
        "m.xbuf_n.xm1.msky130_fd_pr__nfet_01v8",
        "m.xbuf_p.xm1.msky130_fd_pr__nfet_01v8",
        "r1",
        "r1_b",
    ]


def test_sum_power_of_matching_generators():
    totals = device_totals(TABLE)
    np.testing.assert_allclose(sum_power(totals, r"\.xbuf_[pn]\."), [1e-16])
    np.testing.assert_allclose(sum_power(totals, r"^r1"), [2.5e-17])
    with pytest.raises(MeasureError, match="no noise generator matches"):
        sum_power(totals, r"^r\.xcore\.")
    for bad in (-1e-9, math.nan, math.inf):
        with pytest.raises(MeasureError, match="r1_b.*negative or not finite"):
            sum_power({**totals, "r1_b": np.array([bad])}, r"^r1")


def test_count_noisy():
    totals = {"r.xcore.r1": np.array([3e-9, 2e-9]), "r.xcore.r2": np.array([1e-9, 1e-9]), "r.xcore.r3": np.array([0.0, 0.0])}
    assert count_noisy(totals, r"^r\.xcore\.") == 2
    assert count_noisy(totals, r"^r\.xcore\.r[13]") == 1
    assert count_noisy({**totals, "r.xcore.r2": np.array([1e-9, 0.0])}, r"^r\.xcore\.") == 1
    with pytest.raises(MeasureError, match="no noise generator matches"):
        count_noisy(totals, r"^r\.xbias\.")
    for bad in (-1e-9, math.nan, math.inf):
        with pytest.raises(MeasureError, match="r.xcore.r2 is negative or not finite"):
            count_noisy({**totals, "r.xcore.r2": np.array([1e-9, bad])}, r"^r\.xcore\.")


BASE = dict(
    input_density_915=2e-9,
    temp_celsius=27.0,
    follower_density_if=1e-8,
    gain_load_915=2.0,
    zl_10=300.0,
    zl_915=150.0,
    asf_10=0.8,
)


def test_noise_figure_against_a_hand_computed_number():
    # 4 k 300.15 K 100 ohm = 1.65761e-18, follower 1e-16 / (2 * 2 * 0.8)^2 = 9.76563e-18, 4 k 290 K 100 ohm = 1.60155e-18
    factor = 1 + (4e-18 - 1.6576072e-18 + 9.765625e-18) / 1.60155284e-18
    assert noise_factor_static(**BASE) == pytest.approx(8.560174, rel=1e-6)
    assert nf_dsb_db(**BASE) == pytest.approx(10 * math.log10(math.pi**2 / 8 * factor), abs=1e-6)
    assert nf_dsb_db(**BASE) == pytest.approx(10.236923, abs=1e-5)


@pytest.mark.parametrize(
    "name, direction",
    [
        ("input_density_915", 1),
        ("follower_density_if", 1),
        ("zl_915", 1),
        ("gain_load_915", -1),
        ("zl_10", -1),
        ("asf_10", -1),
        ("source_ohm", -1),
        ("temp_celsius", -1),
    ],
)
def test_noise_figure_moves_with_every_input(name, direction):
    moved = {**BASE, "source_ohm": 100.0}
    moved[name] *= 2
    # the simulation temperature only sets the source noise taken back out, so it moves the figure least
    assert direction * (nf_dsb_db(**moved) - nf_dsb_db(**BASE)) > 0.04


@pytest.mark.parametrize("name", ["input_density_915", "follower_density_if", "gain_load_915", "zl_10", "zl_915", "asf_10"])
@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf])
def test_noise_figure_refuses_bad_inputs(name, bad):
    with pytest.raises(MeasureError, match="not a positive finite number"):
        nf_dsb_db(**{**BASE, name: bad})


def test_noise_figure_refuses_input_noise_below_the_source():
    with pytest.raises(MeasureError, match="below the source's own"):
        nf_dsb_db(**{**BASE, "input_density_915": 1e-9})
    with pytest.raises(MeasureError, match="temperature in kelvin"):
        nf_dsb_db(**{**BASE, "temp_celsius": -300.0})


def test_off_share_check():
    off_share_check(0.004)
    off_share_check(-0.001)
    for share in (0.02, -0.02, math.nan):
        with pytest.raises(MeasureError, match="off quad devices carry"):
            off_share_check(share)


def test_off_share_against_a_hand_computed_number():
    # side 1 into out_p 500 mV and out_n 0.05 mV, side 2 into out_n 400 mV and out_p 0.2 mV
    assert side_share(500.0, 0.05, 1) == pytest.approx(0.05 / 500.05, rel=1e-12)
    assert off_share(500.0, 0.05, 0.2, 400.0) == pytest.approx(0.2 / 400.2, rel=1e-12)


def test_off_share_takes_the_worse_side_in_either_order():
    assert off_share(500.0, 2.0, 1.0, 500.0) == pytest.approx(2.0 / 502.0, rel=1e-12)
    assert off_share(500.0, 1.0, 2.0, 500.0) == pytest.approx(2.0 / 502.0, rel=1e-12)


def test_off_share_catches_swapped_sides_and_signs():
    with pytest.raises(MeasureError, match="side 1: the off device's load drop 500 is not below"):
        off_share(0.05, 500.0, 0.05, 500.0)
    with pytest.raises(MeasureError, match="side 2: the off device's load drop 500 is not below"):
        off_share(500.0, 0.05, 500.0, 0.05)
    with pytest.raises(MeasureError, match="side 1: the on device's load drop is -500, not positive"):
        off_share(-500.0, -0.05, 0.05, 500.0)
    # a negative off drop beyond the solver's tolerance reads as a negative share, which the check refuses
    with pytest.raises(MeasureError, match="off quad devices carry -2"):
        off_share_check(off_share(500.0, -10.0, 0.05, 500.0))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("position", range(4))
def test_off_share_refuses_a_missing_drop(bad, position):
    drops = [500.0, 0.05, 0.05, 500.0]
    drops[position] = bad
    with pytest.raises(MeasureError, match="not finite"):
        off_share(*drops)


def test_referred_noise_factor_against_a_hand_computed_number():
    # 100 ohm at 290 K with as much noise again doubles the noise power: factor 2
    density = math.sqrt(2 * 4 * 1.380649e-23 * 290 * 100)
    assert noise_factor_referred(density, 290 - 273.15) == pytest.approx(2.0, rel=1e-6)
    # a hot source leaves less of the same density to the circuit
    assert noise_factor_referred(density, 85) < 2.0
    with pytest.raises(MeasureError, match="below the source"):
        noise_factor_referred(density / 2, 27)
    with pytest.raises(MeasureError, match="not a positive"):
        noise_factor_referred(float("nan"), 27)


# 4 k 290 K 100 ohm
AVAILABLE = 4 * 1.380649e-23 * 290 * 100


def test_baseband_noise_figure_against_a_hand_computed_number():
    factor = noise_factor_static(**BASE)
    assert nf_dsb_baseband_db(factor, 0.0) == pytest.approx(nf_dsb_db(**BASE), abs=1e-9)
    # pi^2 / 8 * 8.560174 = 10.560691, and the source's own available noise again adds 1
    assert nf_dsb_baseband_db(factor, AVAILABLE) == pytest.approx(10 * math.log10(11.560691), abs=1e-5)
    assert nf_dsb_baseband_db(factor, [0.25 * AVAILABLE, 0.75 * AVAILABLE]) == pytest.approx(10.629838, abs=1e-5)
    # a 50 ohm source makes half the noise, so the same extra power counts twice
    assert nf_dsb_baseband_db(factor, AVAILABLE / 2, source_ohm=50.0) == pytest.approx(10.629838, abs=1e-5)


@pytest.mark.parametrize(
    "f_static, extra, source_ohm",
    [(0.5, 0.0, 100.0), (math.nan, 0.0, 100.0), (2.0, -1e-18, 100.0), (2.0, [1e-18, math.nan], 100.0), (2.0, 0.0, 0.0)],
)
def test_baseband_noise_figure_refuses_bad_inputs(f_static, extra, source_ohm):
    with pytest.raises(MeasureError):
        nf_dsb_baseband_db(f_static, extra, source_ohm)


def test_switching_flicker_current_against_a_hand_computed_number():
    # 1 mA, 100 nV, a 905 MHz sine of 0.6 V differential peak: S T = 2 pi 0.6 V, so 4e-10 / 3.7699 A
    lo_frequency, amplitude = 905e6, 0.6
    slope = 2 * math.pi * lo_frequency * amplitude
    found = switching_flicker_current(1e-3, 100e-9, slope, 1 / lo_frequency)
    assert found == pytest.approx(1.061033e-10, rel=1e-6)
    assert switching_flicker_current(2e-3, 100e-9, slope, 1 / lo_frequency) == pytest.approx(2 * found, rel=1e-12)
    assert switching_flicker_current(1e-3, 100e-9, 2 * slope, 1 / lo_frequency) == pytest.approx(found / 2, rel=1e-12)


def test_switching_flicker_current_of_an_abrupt_pair():
    # a pair that steers all of 1 mA to the higher side; 10 mV at one gate moves both crossings
    phase = np.linspace(0, 2 * np.pi, 2_000_001)[:-1]
    steering = np.mean(1e-3 * np.sign(0.6 * np.cos(phase) + 10e-3))
    slope = 2 * math.pi * 905e6 * 0.6
    assert steering / 10e-3 == pytest.approx(switching_flicker_current(1e-3, 1.0, slope, 1 / 905e6), rel=1e-3)


def test_common_source_flicker_current_against_a_hand_computed_number():
    # 2 * 100 nV * 2 pi 905 MHz * 50 fF / pi = 4 * 100 nV * 905 MHz * 50 fF
    assert common_source_flicker_current(100e-9, 905e6, 50e-15) == pytest.approx(1.81e-11, rel=1e-9)
    assert common_source_flicker_current(100e-9, 1810e6, 50e-15) == pytest.approx(3.62e-11, rel=1e-9)


def test_common_source_flicker_current_is_the_lo_component_through_the_capacitance():
    # the common source follows the higher gate; 0.1 mV at one gate gives it a component of 2 / pi 0.1 mV at the lo
    phase = np.linspace(0, 2 * np.pi, 2_000_001)[:-1]
    common_source = np.maximum(0.3 * np.cos(phase) + 1e-4, -0.3 * np.cos(phase))
    component = 2 * abs(np.mean(common_source * np.exp(-1j * phase)))
    assert component == pytest.approx(2 / np.pi * 1e-4, rel=1e-3)
    current = component * 2 * np.pi * 905e6 * 50e-15
    assert current == pytest.approx(common_source_flicker_current(1e-4, 905e6, 50e-15), rel=1e-3)


@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf])
def test_flicker_currents_refuse_bad_inputs(position, bad):
    arguments = [1e-3, 100e-9, 3.4e9, 1.1e-9]
    arguments[position] = bad
    with pytest.raises(MeasureError, match="not a positive finite number"):
        switching_flicker_current(*arguments)
    if position < 3:
        with pytest.raises(MeasureError, match="not a positive finite number"):
            common_source_flicker_current(*[100e-9, 905e6, 50e-15][:position], bad, *[100e-9, 905e6, 50e-15][position + 1 :])


def test_trapezoid_fundamental_against_its_series():
    # edges of a twelfth of the period: sin(pi / 12) / (pi / 12) of the square wave's 4 / pi
    peak, frequency = 0.6, 905e6
    edge = 1 / (12 * frequency)
    expected = 4 / math.pi * peak * math.sin(math.pi / 12) / (math.pi / 12)
    assert trapezoid_fundamental(peak, edge, frequency) == pytest.approx(expected, rel=1e-12)
    phase = np.linspace(0, 1, 1_200_001)[:-1]
    wave = np.clip((0.25 - np.abs(phase - 0.25)) / (edge * frequency / 2), -1, 1) * peak
    wave = np.where(phase < 0.5, wave, -np.roll(wave, -600_000))
    assert 2 * abs(np.mean(wave * np.exp(-2j * np.pi * phase))) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(MeasureError, match="half a period"):
        trapezoid_fundamental(peak, 0.5 / frequency, frequency)


def test_common_source_capacitance_from_a_known_node():
    # gm (v_g - v_s) = (g + j w C) v_s with gm 4 mS, g 1 mS, C 300 fF
    frequency, gm, conductance, capacitance = 905e6, 4e-3, 1e-3, 300e-15
    follow = gm / (gm + conductance + 2j * math.pi * frequency * capacitance)
    assert common_source_capacitance(follow, gm, frequency) == pytest.approx(capacitance, rel=1e-9)
    assert common_source_capacitance(follow, 2 * gm, frequency) == pytest.approx(2 * capacitance, rel=1e-9)
    with pytest.raises(MeasureError, match="not a capacitance"):
        common_source_capacitance(follow.conjugate(), gm, frequency)
    with pytest.raises(MeasureError, match="zero or not finite"):
        common_source_capacitance(0j, gm, frequency)


def test_baseband_terms_by_hand():
    # 30 nV of output noise, 10 nV of it the quad's; gain 0.5 * 4000 / 200 * 0.8 = 8
    follow = 1 / (1 + 0.5j)
    terms = baseband_terms(4.0, 30e-9, 10e-9, 5e-9, 100e-6, 4e-3, follow, 0.8, 4000.0, 0.8, 0.5, 200.0)
    capacitance = 4e-3 * 0.5 / (2 * math.pi * 905e6)
    slope = 2 * math.pi * 905e6 * 0.8 * trapezoid_fundamental(0.6, 80e-12, 905e6)
    instants = 4 * 100e-6 * 5e-9 * 905e6 / slope
    charging = 2 * 5e-9 * 2 * math.pi * 905e6 * capacitance / math.pi
    flicker = 2 * (4000.0 * 0.8 * (instants + charging)) ** 2
    extra = (30e-9**2 - 10e-9**2 + flicker) * math.pi**2 / 8 / 8.0**2
    available = 4 * 1.380649e-23 * 290.0 * 100.0
    assert terms["common_source_ff"] == pytest.approx(1e15 * capacitance, rel=1e-9)
    assert terms["baseband_nv"] == pytest.approx(1e9 * math.sqrt(800e-18), rel=1e-9)
    assert terms["instants_pa"] == pytest.approx(1e12 * instants, rel=1e-9)
    assert terms["charging_pa"] == pytest.approx(1e12 * charging, rel=1e-9)
    assert terms["nf_1m_db"] == pytest.approx(10 * math.log10(math.pi**2 / 8 * 4.0 + extra / available), rel=1e-9)
    # twice the gate noise raises both flicker terms twice over
    louder = baseband_terms(4.0, 30e-9, 10e-9, 10e-9, 100e-6, 4e-3, follow, 0.8, 4000.0, 0.8, 0.5, 200.0)
    assert louder["quad_flicker_nv"] == pytest.approx(2 * terms["quad_flicker_nv"], rel=1e-9)
    assert louder["nf_1m_db"] > terms["nf_1m_db"]


@pytest.mark.parametrize("quad", [30e-9, 31e-9, -1e-9, math.nan])
def test_baseband_terms_refuse_a_quad_at_or_above_the_output(quad):
    with pytest.raises(MeasureError, match="quad noise"):
        baseband_terms(4.0, 30e-9, quad, 5e-9, 100e-6, 4e-3, 1 / (1 + 0.5j), 0.8, 4000.0, 0.8, 0.5, 200.0)
