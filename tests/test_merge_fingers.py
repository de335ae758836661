import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_fingers import NetlistError, merge  # noqa: E402

HEADER = "* core, extracted by Magic"


def finger(name, drain, gate, source, w="5u", ad="1p", as_="2p", pd="3u", ps="4u", l="0.5u"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l} pre_layout=0")


def test_fingers_of_one_device_become_one():
    lines, before, after = merge([
        ".subckt core a b c vss",
        finger("X0", "a", "g", "b"),
        finger("X1", "a", "g", "b", w="3u"),
        "Cw0 a b 1e-15",
        ".ends core",
    ])
    assert (before, after) == (2, 1)
    device = lines[1].split()
    assert device[:6] == ["X0", "a", "g", "b", "vss", "sg13_lv_nmos"]
    assert "w=8u" in device and "ng=2" in device
    assert "ad=2p" in device and "as=4p" in device
    assert lines[2] == "Cw0 a b 1e-15"


def test_a_finger_drawn_the_other_way_adds_to_the_other_node():
    lines, _, after = merge([
        finger("X0", "a", "g", "b", ad="1p", as_="2p", pd="3u", ps="4u"),
        finger("X1", "b", "g", "a", ad="5p", as_="7p", pd="11u", ps="13u"),
    ])
    assert after == 1
    device = lines[0].split()
    # drain a: 1p from X0's drain and 7p from X1's source
    assert "ad=8p" in device and "as=7p" in device
    assert "pd=16u" in device and "ps=15u" in device


def test_other_gate_length_or_bulk_stays_apart():
    lines, _, after = merge([
        finger("X0", "a", "g", "b"),
        finger("X1", "a", "g", "b", l="0.3u"),
        finger("X2", "a", "h", "b"),
    ])
    assert after == 3
    assert all("ng=1" in line for line in lines)


def test_a_dummy_keeps_its_junction_total():
    lines, _, _ = merge([finger("X0", "vss", "vss", "vss", ad="1p", as_="1p")])
    assert "ad=1p" in lines[0].split() and "as=1p" in lines[0].split()


def test_missing_parameter_fails():
    with pytest.raises(NetlistError):
        merge(["X0 a g b vss sg13_lv_nmos w=5u l=0.5u"])


def test_parameter_without_value_fails():
    with pytest.raises(NetlistError):
        merge([finger("X0", "a", "g", "b") + " pre_layout"])


def test_multi_finger_input_fails():
    with pytest.raises(NetlistError):
        merge([finger("X0", "a", "g", "b") + " ng=2"])


def test_no_device_fails():
    with pytest.raises(NetlistError):
        merge([".subckt core a vss", ".ends core"])


def test_netlist_not_from_magic_fails(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text("* core\n" + finger("X0", "a", "g", "b") + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                             str(source), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True)
    assert result.returncode == 1


def test_header_says_what_was_done(tmp_path):
    source = tmp_path / "core.spice"
    source.write_text(HEADER + "\n" + finger("X0", "a", "g", "b") + "\n")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "merge_fingers.py"),
                             str(source), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode == 0
    first = (tmp_path / "out.spice").read_text().splitlines()[0]
    assert first == HEADER + ", parallel fingers merged by tools/merge_fingers.py"
