import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.benches import FOLLOWER_GENERATORS as FOLLOWERS  # noqa: E402
from measure.constants import BOLTZMANN, REFERENCE_KELVIN, ZERO_CELSIUS  # noqa: E402
from measure.noise import device_totals  # noqa: E402
from measure.waveform import log_values, read  # noqa: E402

# schematic names; the extracted core renumbers its devices, so the budget runs on the schematic
GROUPS = (
    ("source resistance", r"^rrf_[pn]$"),
    ("RF pair M1, M2", r"^m\.xcore\.xm[12]\."),
    ("Rdeg", r"^r\.xcore\.xrdeg"),
    ("quad M3 to M6", r"^m\.xcore\.xm[3-6]\."),
    ("loads RL", r"^r\.xcore\.xrl"),
    ("rfin gate bias resistors", r"^r\.xrfin\."),
    ("bias block", r"\.xbias\."),
    ("quad gate legs", r"^rlo_[pn]$"),
)


def budget(folder, temp_celsius):
    """input-referred noise resistance of each group, differential, at 915 MHz"""
    folder = Path(folder)
    scalars = log_values(folder / "run.log", ("gain_load_915", "zl_10", "zl_915", "asf_10"))
    four_kt = 4 * BOLTZMANN * (temp_celsius + ZERO_CELSIUS)
    load = device_totals(read(folder / "noise_load.dat"))
    rows, claimed = [], set()
    for label, pattern in GROUPS:
        names = [name for name in load if re.search(pattern, name)]
        if not names:
            raise SystemExit(f"no generator matches {pattern!r}")
        claimed.update(names)
        power = sum(float(load[name][0]) ** 2 for name in names)
        rows.append((label, power / scalars["gain_load_915"] ** 2 / four_kt))
    rest = [name for name in load if name not in claimed and not re.search(FOLLOWERS, name)]
    rows.append(("others", sum(float(load[name][0]) ** 2 for name in rest) / scalars["gain_load_915"] ** 2 / four_kt))
    output = device_totals(read(folder / "noise_if.dat"))
    followers = sum(float(output[name][0]) ** 2 for name in output if re.search(FOLLOWERS, name))
    # referred as the noise bench refers them: through the 915 MHz gain to the loads and the follower gain at 10 MHz
    reference = scalars["gain_load_915"] * scalars["zl_10"] / scalars["zl_915"] * scalars["asf_10"]
    rows.append(("followers", followers / reference**2 / four_kt))
    return rows


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: doc/noise_budget.py NOISE_RUN_FOLDER TEMP_CELSIUS")
    temp = float(sys.argv[2])
    rows = budget(sys.argv[1], temp)
    total = sum(value for _, value in rows)
    print("| Source | Input-referred, differential | Share |")
    print("|---|---|---|")
    for label, value in rows:
        print(f"| {label} | {value:.1f} ohm | {100 * value / total:.1f} % |")
    own = total - rows[0][1]
    # the noise factor counts the circuit's noise against the source's at 290 K
    factor = 1 + own / rows[0][1] * (temp + ZERO_CELSIUS) / REFERENCE_KELVIN
    print(f"| total | {total:.1f} ohm | |")
    print(f"\nF_static {factor:.3g} ({10 * math.log10(factor):.2f} dB), DSB {10 * math.log10(math.pi**2 / 8 * factor):.2f} dB")
