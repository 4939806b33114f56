import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import mismatch  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_every_sample_is_listed_in_order_with_its_figures():
    rows = mismatch.collect(CASES / "mismatch")
    assert [(corner, number) for corner, number, *_ in rows] == [
        ("ff_hot", 2), ("ff_hot", 10), ("ff_hot", 11), ("ss_cold", 1), ("ss_cold", 2), ("ss_cold", 3)]
    figures = {(corner, number): (found, note) for corner, number, found, note in rows}
    assert figures[("ss_cold", 1)][0] == {"vctrl_v": 0.6606, "f_ghz": 1.6006, "duty_pct": 50.25}
    assert figures[("ff_hot", 10)][1] == "outside 47 to 53%"
    assert "did not finish" in figures[("ff_hot", 11)][1]
    assert "f does not increase" in figures[("ss_cold", 3)][1]


def test_summary_takes_least_and_greatest_in_either_order():
    rows = mismatch.collect(CASES / "mismatch")
    found = mismatch.summary(rows, "ss_cold")
    assert (found["least"], found["greatest"], found["measured"], found["samples"]) == (48.75, 50.25, 2, 3)
    assert found["mean"] == pytest.approx(49.5)
    assert found["sigma"] == pytest.approx(1.0607, abs=1e-3)
    swapped = mismatch.summary(list(reversed(rows)), "ss_cold")
    assert (swapped["least"], swapped["greatest"]) == (48.75, 50.25)
    assert mismatch.summary(rows, "ff_hot")["outside"] == 1


def test_folders_of_both_corners_add_up(tmp_path):
    other = tmp_path / "tt_sample_4"
    other.mkdir()
    (other / "command.log").write_text("duty_pct = 49.5\n")
    rows = mismatch.collect(CASES / "mismatch", tmp_path)
    assert len(rows) == 7 and rows[-1][:2] == ("tt", 4)


def test_record_keeps_failures():
    text = mismatch.record(mismatch.collect(CASES / "mismatch"), "commit 0000000")
    assert "commit 0000000" in text.splitlines()[0]
    assert "ss_cold: 2 of 3 samples gave a duty cycle, 48.75 to 50.25%" in text
    assert "ff_hot: 2 of 3 samples" in text and "1 outside 47 to 53%" in text
    assert sum(1 for line in text.splitlines() if line.startswith(("ss_cold ", "ff_hot "))) == 6


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(mismatch.RecordError):
        mismatch.collect(tmp_path / "absent")
    with pytest.raises(mismatch.RecordError):
        mismatch.collect(tmp_path)
    sample = tmp_path / "ss_cold_sample_1"
    sample.mkdir()
    (sample / "command.log").write_text((CASES / "garbled_command.log").read_text())
    figures, note = mismatch.read_sample(sample)
    assert figures == {} and "garbled" in note
    assert mismatch.main(["mismatch.py", "--samples", "3", "label", str(CASES / "mismatch"), str(tmp_path / "absent")]) == 1
    assert mismatch.main(["mismatch.py", "label", str(CASES / "mismatch")]) == 2


def test_sample_count_is_checked_against_the_request(capsys):
    assert len(mismatch.collect(CASES / "mismatch", samples=3)) == 6
    for asked in (2, 4, 30):
        with pytest.raises(mismatch.RecordError, match=f"where {asked} were asked for"):
            mismatch.collect(CASES / "mismatch", samples=asked)
    assert mismatch.main(["mismatch.py", "--samples", "3", "label", str(CASES / "mismatch")]) == 0
    assert "ss_cold: 2 of 3 samples" in capsys.readouterr().out
    assert mismatch.main(["mismatch.py", "--samples", "30", "label", str(CASES / "mismatch")]) == 1
