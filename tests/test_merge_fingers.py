import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "fingers.spice"


def devices(lines):
    found = {}
    for line in lines:
        if line.startswith("Xmerged"):
            tokens = line.split()
            found[tuple(tokens[1:5])] = dict(re.findall(r"(\w+)=(\S+)", line))
    return found


def test_parallel_fingers_add_up_with_a_reversed_finger_swapped():
    merged = devices(merge_fingers.merge(CASE.read_text().splitlines()))
    assert set(merged) == {("a", "g", "vss", "vss"), ("b", "g", "vss", "vss")}
    three = merged[("a", "g", "vss", "vss")]
    assert three["w"] == "6u" and three["ng"] == "3" and three["l"] == "0.5u"
    # X1 runs from vss to a, so its source area 0.10p lands on a and its drain area 0.38p on vss
    assert float(three["ad"][:-1]) == pytest.approx(0.38 + 0.10 + 0.38)
    assert float(three["as"][:-1]) == pytest.approx(0.68 + 0.38 + 0.38)
    assert float(three["pd"][:-1]) == pytest.approx(2.38 + 1.00 + 2.38)
    assert float(three["ps"][:-1]) == pytest.approx(4.68 + 2.38 + 2.38)
    assert merged[("b", "g", "vss", "vss")]["ng"] == "1"


def test_capacitors_and_subcircuit_lines_are_kept_and_the_dummy_dropped():
    lines = merge_fingers.merge(CASE.read_text().splitlines())
    assert "C0 a b 1.5e-15" in lines and "C1 a vss 2e-15" in lines
    assert lines[1].startswith(".subckt cell") and lines[-1] == ".ends cell"
    assert not any(line.split()[1:5] == ["vss"] * 4 for line in lines if line.startswith("X"))


def test_other_lengths_are_not_merged():
    lines = CASE.read_text().splitlines()
    lines = [line.replace("l=0.5u", "l=1u") if line.startswith("X2 ") else line for line in lines]
    merged = [line for line in merge_fingers.merge(lines) if line.startswith("Xmerged")]
    assert sorted(re.search(r"ng=(\d+)", line).group(1) for line in merged) == ["1", "1", "2"]
    assert sum("l=1u" in line for line in merged) == 1


@pytest.mark.parametrize("line", [
    "X9 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u l=0.5u",
    "X9 a g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38q ps=2.38u w=2u l=0.5u",
    "X9 a g vss",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge([".subckt cell a g vss", line, ".ends cell"])


def test_missing_or_empty_netlist_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    (tmp_path / "empty.spice").write_text(".subckt cell a\n.ends cell\n")
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
