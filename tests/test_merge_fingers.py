# =============================================================================
# test_merge_fingers.py  --  one multi-finger device per drawn transistor
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402


def merged(name="merge_fingers_amplifier.spice"):
    text, before, after = merge_fingers.merge((CASES / name).read_text())
    return text.splitlines(), before, after


def device(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def test_fingers_either_way_round_become_one_device():
    lines, before, after = merged()
    assert (before, after) == (8, 5)
    assert device(lines, "X0") == ("X0 tail BIAS VSS VSS sky130_fd_pr__nfet_01v8 "
                                   "ad=1.74 pd=12.87 as=1.74 ps=12.87 w=12 l=1 nf=3")
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_edge_finger_with_other_areas_stays_apart():
    lines, _, _ = merged()
    assert device(lines, "X3").endswith("ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=1")


def test_unlike_drain_and_source_merge_only_the_same_way_round():
    lines, _, _ = merged()
    assert device(lines, "X4").endswith("ad=5.8 pd=41.16 as=2.9 ps=20.58 w=20 l=2 nf=2")
    assert device(lines, "X5") == ("X5 tail IN OUT VSS sky130_fd_pr__nfet_01v8_lvt "
                                   "ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2")


def test_multiplied_devices_capacitors_and_comments_are_copied():
    lines, _, _ = merged()
    source = (CASES / "merge_fingers_amplifier.spice").read_text().splitlines()
    for line in source:
        if not line.startswith(("X0", "X1", "X2", "X4", "X6")):
            assert line in lines


def test_command_writes_the_note_below_the_first_line(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(CASES / "merge_fingers_amplifier.spice"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert lines[0] == "* amp, extracted by Magic"
    assert lines[1].endswith("8 devices as 5")


@pytest.mark.parametrize("name, message", [
    ("merge_fingers_garbled.spice", "unread parameter 'w=4u'"),
    ("merge_fingers_three_nets.spice", "a transistor with 3 nets"),
    ("no_such_netlist.spice", "No such file"),
])
def test_bad_or_missing_netlist_fails(tmp_path, name, message):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "merge_fingers.py"),
                             str(CASES / name), str(target)], capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert not target.exists()
