import math

import numpy as np
import pytest

from measure.noise import (
    count_noisy,
    device_totals,
    nf_dsb_db,
    noise_factor_referred,
    noise_factor_static,
    off_share,
    off_share_check,
    side_share,
    sum_power,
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
