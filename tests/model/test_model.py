import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

CARD = (
    "gm=1e-3 f_zero={zero} f_pole_1=1e15 f_pole_2=1e15 f_pole_3=1e15 k3=0 r_load=1e3 c_load=0 follower_gain=0.5"
    " r_out=100 c_out=0 v_out=0.6 v_steer=1e-3 steer_tail=0 lo_gain=1 g_rf_p=2e-3 c_rf_p=1e-12 input_noise={noise}"
)


def simulate(tmp_path, zero=1e15, noise=0.0):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    osdi = tmp_path / "downmix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "downmix.va"), "-o", str(osdi)], check=True, capture_output=True)
    deck = tmp_path / "deck.sp"
    deck.write_text(
        f"""model check
.model mixer downmix {CARD.format(zero=zero, noise=noise)}
vsupply vdd 0 1.8
vrf rf_p rf_n dc 0 ac 1
rrf rf_n 0 1
vlo lo_p 0 1
rlo lo_n 0 1
nmixer vdd 0 rf_p rf_n lo_p lo_n if_p if_n vdd 0 mixer
.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
ac lin 1 {zero if zero < 1e15 else 1e6} {zero if zero < 1e15 else 1e6}
let gain = mag(v(if_p) - v(if_n))
let pin_current = mag(i(vrf))
print gain pin_current
noise v(if_p, if_n) vrf lin 1 1e6 1e6 1
print inoise_spectrum
.endc
.end
"""
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in ("gain", "pin_current", "inoise_spectrum") and value:
            values[name.strip()] = float(value.split()[0])
    assert result.returncode == 0 and len(values) == 3, result.stdout + result.stderr
    return values


def test_static_gain_is_the_product_of_its_terms(tmp_path):
    # 2 r_load gm follower_gain with the quad fully steered
    assert simulate(tmp_path)["gain"] == pytest.approx(1.0, rel=1e-3)


def test_the_zero_lifts_the_gain_by_root_two(tmp_path):
    assert simulate(tmp_path, zero=0.4e9)["gain"] == pytest.approx(math.sqrt(2), rel=1e-3)


def test_pin_admittance_and_input_noise(tmp_path):
    values = simulate(tmp_path, noise=4e-18)
    # the 1 ohm return leg takes 0.2 % of the source's voltage
    assert values["pin_current"] == pytest.approx(0.998 * math.hypot(2e-3, 2 * math.pi * 1e6 * 1e-12), rel=1e-3)
    assert values["inoise_spectrum"] == pytest.approx(math.sqrt(4e-18 + 4 * 1.380649e-23 * 300.15), rel=0.02)
