import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "spice"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEADER = "* pair, extracted by Magic\n.subckt pair d1 d2 g s vss\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(item.split("=") for item in fields[6:])


def test_fingers_one_way_round_become_one_device():
    text = HEADER + (
        "X0 d1 g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=7 as=2 ps=8 w=6 l=0.15\n"
        "X1 s g d1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=3 ps=9 w=6 l=0.15\n"
        "X2 d1 g s vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=7 as=2 ps=8.5 w=6 l=0.15\n"
        "X3 s g d1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=3 ps=9 w=6 l=0.15\n"
        "X4 d1 g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=7 as=2 ps=8 w=6 l=0.15\n"
        ".ends\n"
    )
    found = devices(merge(text))
    assert len(found) == 2
    forward, backward = found
    assert forward[1:4] == ["d1", "g", "s"] and backward[1:4] == ["s", "g", "d1"]
    values = params(forward)
    assert float(values["w"]) == pytest.approx(18)
    assert values["nf"] == "3"
    assert float(values["ad"]) == pytest.approx(3.5)
    assert float(values["as"]) == pytest.approx(6)
    assert float(values["pd"]) == pytest.approx(21)
    assert float(values["ps"]) == pytest.approx(24.5)
    assert params(backward)["nf"] == "2" and float(params(backward)["w"]) == pytest.approx(12)


def test_different_gates_lengths_and_widths_stay_apart():
    text = HEADER + (
        "X0 d1 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n"
        "X1 d2 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n"
        "X2 d1 s g vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n"
        "X3 d1 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.3\n"
        "X4 d1 g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
        "X5 d1 g s vss sky130_fd_pr__pfet_01v8 w=6 l=0.15\n"
        ".ends\n"
    )
    assert len(devices(merge(text))) == 6


def test_passives_pass_unchanged_and_the_netlist_says_it_was_merged():
    text = HEADER + "X0 d1 s vss sky130_fd_pr__res_high_po_5p73 l=1.7\nC0 d1 vss 1.5e-15\n.ends\n"
    merged = merge(text)
    assert "X0 d1 s vss sky130_fd_pr__res_high_po_5p73 l=1.7" in merged
    assert "C0 d1 vss 1.5e-15" in merged
    assert merged.splitlines()[1] == "* parallel fingers merged by spice/merge_fingers.py"


def test_fingers_in_different_subcircuits_stay_apart():
    text = HEADER + "X0 d1 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n.ends\n"
    text += ".subckt other d1 g s vss\nX0 d1 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15\n.ends\n"
    assert len(devices(merge(text))) == 2


@pytest.mark.parametrize("line", [
    "X0 d1 g s vss sky130_fd_pr__nfet_01v8 l=0.15",
    "X0 d1 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=wide",
    "X0 d1 g s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2",
])
def test_garbled_or_merged_transistors_fail(line):
    with pytest.raises(NetlistError):
        merge(HEADER + line + "\n.ends\n")


def test_command_fails_on_a_missing_or_empty_file(tmp_path):
    script = ROOT / "spice" / "merge_fingers.py"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for source in (tmp_path / "missing.spice", empty):
        result = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out.spice")])
        assert result.returncode != 0
