import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import klayout.db as db  # noqa: E402
import rules  # noqa: E402

LAYERS = rules.kit_layers()


def write(tmp_path, shapes, name="case.gds"):
    """shapes: (layer name, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer_name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer_name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def substrate_tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# LU.B

@pytest.mark.parametrize("gap, far", [(19.5, False), (20.5, True)])
def test_latchup_distance(tmp_path, gap, far):
    nplus = ("Activ", gap, 0, 1 + gap, 1)  # far edge at gap from the tie
    results = rules.check(write(tmp_path, substrate_tie(0, 0) + [nplus]))
    assert bool(results["LU.b"]) is far


def test_latchup_diagonal(tmp_path):
    # 14.5 um in x and y is 20.5 um away, though each axis alone is close
    nplus = ("Activ", 15.5, 15.5, 16.5, 16.5)
    assert rules.check(write(tmp_path, substrate_tie(0, 0) + [nplus]))["LU.b"]


def test_latchup_every_part(tmp_path):
    nplus = ("Activ", 5, 0, 25, 1)
    far = rules.check(write(tmp_path, substrate_tie(0, 0) + [nplus]))["LU.b"]
    assert len(far) == 1
    assert far[0].left == pytest.approx(21.0, abs=0.05)
    assert far[0].right == pytest.approx(25.0)


def test_latchup_ignores_nwell_and_uncontacted_tie(tmp_path):
    inside_well = [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]
    assert not rules.check(write(tmp_path, substrate_tie(0, 0) + inside_well))["LU.b"]

    no_contact = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Activ", 5, 0, 6, 1)]
    assert rules.check(write(tmp_path, no_contact, "bare.gds"))["LU.b"]


# WIDE-METAL SPACING

def two_lines(layer_name, width, space, run, other_width=0.2):
    return [(layer_name, 0, 0, run, width), (layer_name, 0, width + space, run, width + space + other_width)]


@pytest.mark.parametrize("rule, layer_name, width, run, space", rules.SPACING_RULES)
def test_spacing_both_sides_of_each_limit(tmp_path, rule, layer_name, width, run, space):
    wide, long_run = width + 0.1, run + 1.0
    assert not rules.check(write(tmp_path, two_lines(layer_name, wide, space + 0.02, long_run)))[rule]
    spaces = rules.check(write(tmp_path, two_lines(layer_name, wide, space - 0.02, long_run), "bad.gds"))[rule]
    assert spaces and min(spaces) == pytest.approx(space - 0.02, abs=0.002)

    # a line exactly at the width limit, or a run exactly at the run limit, is not yet wide or long
    assert not rules.check(write(tmp_path, two_lines(layer_name, width, space - 0.02, long_run), "narrow.gds"))[rule]
    assert not rules.check(write(tmp_path, two_lines(layer_name, wide, space - 0.02, run), "short.gds"))[rule]


@pytest.mark.parametrize("first, second", [(0.21, 0.18), (0.18, 0.21)])
def test_spacing_reports_least(tmp_path, first, second):
    shapes = [("Metal1", 0, 0, 2, 0.4), ("Metal1", 0, 0.4 + first, 2, 0.6 + first),
              ("Metal1", 0, -second - 0.2, 2, -second)]
    spaces = rules.check(write(tmp_path, shapes))["M1.e"]
    assert len(spaces) == 2
    assert min(spaces) == pytest.approx(0.18, abs=0.002)


def test_single_wide_line_passes(tmp_path):
    assert not any(rules.check(write(tmp_path, [("Metal2", 0, 0, 20, 12)])).values())


# INPUTS

def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(str(tmp_path / "none.gds"))
    assert rules.main([str(tmp_path / "none.gds")]) == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(rules.RuleError):
        rules.check(str(path))
    assert rules.main([str(path)]) == 2


def test_layer_table_missing_fails(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.read_layer_table(str(tmp_path / "none.lyp"))


def test_violation_exit_code(tmp_path, capsys):
    path = write(tmp_path, substrate_tie(0, 0) + [("Activ", 30, 0, 31, 1)])
    assert rules.main([path]) == 1
    assert "LU.b violated" in capsys.readouterr().out
