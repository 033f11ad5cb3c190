import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

CARD = (
    "gm=1e-3 f_zero={zero} f_pole_1=1e15 f_pole_2=1e15 f_pole_3=1e15 k3=0 r_load=1e3 c_load=0 follower_gain=0.5"
    " r_out=100 c_out=0 v_out=0.6 v_steer=1e-3 steer_tail=0 lo_gain=1 g_rf_p=2e-3 c_rf_p=1e-12 input_noise={noise}"
    " i_supply=0.8e-3 i_power_down=0.3e-6 v_out_power_down=1.3 {modes}"
)
MATCH = "g_match=10e-3 c_match=-0.3e-12"
ZIF = "f_hp=20e3 t0_db=50 zif_offset=2e-3 i_servo=30e-6"
# pin p's admittance in CARD
PIN = (2e-3, 1e-12)
# the source's return leg, in ohms
LEG = 1.0


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = tmp_path_factory.mktemp("model") / "downmix.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "downmix.va"), "-o", str(path)], check=True, capture_output=True)
    return path


def simulate(osdi, tmp_path, zero=1e15, noise=0.0, modes="", vdd=1.8, en=None, match=0.0, zif=0.0, frequency=1e6,
             source_ohm=0.0, noise_run=True):
    en = vdd if en is None else en
    card = CARD.format(zero=zero, noise=noise, modes=modes)
    if source_ohm > 0:
        source = f"vrf rf_source rf_n dc 0 ac 1\nrsource rf_source rf_p {source_ohm}"
    else:
        source = "vrf rf_p rf_n dc 0 ac 1"
    names = ["gain", "pin_real", "pin_imaginary", "supply_current", "output_level", "output_offset"]
    noise_lines = ""
    if noise_run:
        names.append("inoise_spectrum")
        noise_lines = f"noise v(if_p, if_n) vrf lin 1 {frequency} {frequency} 1\nprint inoise_spectrum"
    deck = tmp_path / "deck.sp"
    deck.write_text(
        f"""model check
.model mixer downmix {card}
vsupply vdd 0 {vdd}
ven en 0 {en}
vmatch match 0 {match}
vzif zif 0 {zif}
{source}
rrf rf_n 0 {LEG}
vlo lo_p 0 1
rlo lo_n 0 1
nmixer vdd 0 rf_p rf_n lo_p lo_n if_p if_n en match zif mixer
.control
pre_osdi {osdi}
op
let supply_current = -i(vsupply)
let output_level = v(if_p)
let output_offset = v(if_p) - v(if_n)
print supply_current output_level output_offset
ac lin 1 {frequency} {frequency}
let gain = mag(v(if_p) - v(if_n))
let pin_real = real(-i(vrf))
let pin_imaginary = imag(-i(vrf))
print gain pin_real pin_imaginary
{noise_lines}
.endc
.end
"""
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names and value:
            values[name.strip()] = float(value.split()[0])
    assert result.returncode == 0 and len(values) == len(names), result.stdout + result.stderr
    return values


def pin_current(frequency, termination=0j):
    """current from the 1 V source: pin p's admittance in series with the return leg, and the termination"""
    pin = PIN[0] + 2j * math.pi * frequency * PIN[1]
    return pin / (1 + LEG * pin) + termination


def test_static_gain_is_the_product_of_its_terms(osdi, tmp_path):
    # 2 r_load gm follower_gain with the quad fully steered
    assert simulate(osdi, tmp_path)["gain"] == pytest.approx(1.0, rel=1e-3)


def test_the_zero_lifts_the_gain_by_root_two(osdi, tmp_path):
    assert simulate(osdi, tmp_path, zero=0.4e9, frequency=0.4e9)["gain"] == pytest.approx(math.sqrt(2), rel=1e-3)


def test_pin_admittance_and_input_noise(osdi, tmp_path):
    values = simulate(osdi, tmp_path, noise=4e-18)
    assert complex(values["pin_real"], values["pin_imaginary"]) == pytest.approx(pin_current(1e6), rel=1e-3)
    assert values["inoise_spectrum"] == pytest.approx(math.sqrt(4e-18 + 4 * BOLTZMANN * KELVIN * LEG), rel=0.02)


def test_en_high_and_match_low_keep_every_figure(osdi, tmp_path):
    values = simulate(osdi, tmp_path, modes=MATCH, frequency=1e9, noise_run=False)
    assert values["gain"] == pytest.approx(1.0, rel=1e-3)
    pin = complex(values["pin_real"], values["pin_imaginary"])
    assert abs(pin - pin_current(1e9)) < 1e-3 * abs(pin_current(1e9))
    assert values["supply_current"] == pytest.approx(0.8e-3, rel=1e-6)
    assert values["output_level"] == pytest.approx(0.6, abs=1e-6)


def test_en_low_stops_the_signal_and_draws_the_power_down_current(osdi, tmp_path):
    values = simulate(osdi, tmp_path, en=0.0, noise_run=False)
    assert values["gain"] < 1e-9
    assert values["supply_current"] == pytest.approx(0.3e-6, rel=1e-3)
    assert values["output_level"] == pytest.approx(1.3, abs=1e-6)
    # the pins stay passive in power-down
    assert complex(values["pin_real"], values["pin_imaginary"]) == pytest.approx(pin_current(1e6), rel=1e-3)


@pytest.mark.parametrize("vdd", [1.8, 1.0])
def test_en_switches_at_half_the_supply(osdi, tmp_path, vdd):
    above = simulate(osdi, tmp_path, vdd=vdd, en=0.6 * vdd, noise_run=False)
    below = simulate(osdi, tmp_path, vdd=vdd, en=0.4 * vdd, noise_run=False)
    assert above["gain"] == pytest.approx(1.0, rel=1e-3)
    assert below["gain"] < 1e-2


def test_match_high_adds_the_termination_across_the_pins(osdi, tmp_path):
    values = simulate(osdi, tmp_path, modes=MATCH, match=1.8, frequency=1e9, noise_run=False)
    pin = complex(values["pin_real"], values["pin_imaginary"])
    termination = pin - pin_current(1e9)
    assert termination.real == pytest.approx(10e-3, rel=1e-3)
    assert termination.imag == pytest.approx(2 * math.pi * 1e9 * -0.3e-12, rel=1e-3)
    # the ideal source holds the pins, so the gain stays
    assert values["gain"] == pytest.approx(1.0, rel=1e-3)


def test_the_termination_makes_the_noise_of_its_conductance(osdi, tmp_path):
    # from a 100 ohm source the 100 ohm termination's current noise adds 4kT 100 ohm at the emf
    unit = 4 * BOLTZMANN * KELVIN
    low = simulate(osdi, tmp_path, modes=MATCH, source_ohm=100)
    high = simulate(osdi, tmp_path, modes=MATCH, match=1.8, source_ohm=100)
    assert low["inoise_spectrum"] ** 2 == pytest.approx(unit * (100 + LEG), rel=0.02)
    assert high["inoise_spectrum"] ** 2 == pytest.approx(unit * (100 + 100 + LEG), rel=0.02)


def servo_loop(frequency, t0_db, f_hp, f_servo_pole=math.inf):
    """the model's loop gain: an integrator's pole placed so that |t| is one at f_hp, and a second pole"""
    t0 = 10 ** (t0_db / 20)
    f_integrator = f_hp / math.sqrt(t0**2 / (1 + (f_hp / f_servo_pole) ** 2) - 1)
    return t0 / ((1 + 1j * frequency / f_integrator) * (1 + 1j * frequency / f_servo_pole))


@pytest.mark.parametrize("frequency", [1e3, 1e6])
def test_zif_high_makes_a_first_order_high_pass_at_f_hp(osdi, tmp_path, frequency):
    values = simulate(osdi, tmp_path, modes=ZIF, zif=1.8, frequency=frequency, noise_run=False)
    ratio = frequency / 20e3
    # 1/20 at 1 kHz, where twice or half the corner gives 1/40 or 1/10
    assert values["gain"] == pytest.approx(ratio / math.hypot(1, ratio), rel=0.01)
    assert values["gain"] == pytest.approx(abs(1 / (1 + servo_loop(frequency, 50, 20e3))), rel=1e-3)


def test_the_second_pole_sets_the_peaking_at_f_hp(osdi, tmp_path):
    # with the second pole at f_hp the loop's phase there is near -135 degrees, so the gain is near 1 / (2 cos 67.5)
    values = simulate(osdi, tmp_path, modes=f"{ZIF} f_servo_pole=20e3", zif=1.8, frequency=20e3, noise_run=False)
    loop = servo_loop(20e3, 50, 20e3, 20e3)
    assert abs(loop) == pytest.approx(1.0, rel=1e-9)
    assert values["gain"] == pytest.approx(abs(1 / (1 + loop)), rel=1e-3)
    assert values["gain"] == pytest.approx(1 / (2 * math.cos(math.radians(67.5))), rel=0.01)


def test_zif_high_holds_the_residual_offset_and_draws_the_servo_current(osdi, tmp_path):
    values = simulate(osdi, tmp_path, modes=ZIF, zif=1.8, noise_run=False)
    assert values["output_offset"] == pytest.approx(2e-3, rel=1e-6)
    assert values["supply_current"] == pytest.approx(0.8e-3 + 30e-6, rel=1e-6)


def test_zif_low_keeps_the_gain_the_supply_and_no_offset(osdi, tmp_path):
    # at 1 kHz the closed servo would take the gain to a twentieth
    plain = simulate(osdi, tmp_path, frequency=1e3)
    values = simulate(osdi, tmp_path, modes=ZIF, frequency=1e3)
    for name in ("gain", "pin_real", "pin_imaginary", "supply_current", "output_level", "inoise_spectrum"):
        assert values[name] == pytest.approx(plain[name], rel=1e-9)
    assert values["gain"] == pytest.approx(1.0, rel=1e-3)
    assert abs(values["output_offset"]) < 1e-12


def test_en_low_stops_the_servo(osdi, tmp_path):
    values = simulate(osdi, tmp_path, modes=ZIF, en=0.0, zif=1.8, noise_run=False)
    assert abs(values["output_offset"]) < 1e-12
    assert values["supply_current"] == pytest.approx(0.3e-6, rel=1e-3)
