import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import records  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"


def test_values_are_read_by_row():
    values, units = records.read_values(CASES / "values.csv")
    assert values["f_low"] == [("tt", 0.33), ("ff_hot", 0.595), ("ss_cold", 0.244)]
    assert units["replica"] == "mV"


def test_spread_finds_both_ends_in_either_order():
    entries = [("tt", 1.0), ("ss_cold", 3.0), ("ff_hot", 0.5)]
    for order in (entries, entries[::-1]):
        least, typical, greatest = records.spread(order)
        assert least == ("ff_hot", 0.5) and greatest == ("ss_cold", 3.0) and typical == 1.0


def test_spread_of_samples_has_no_typical():
    values, _ = records.read_values(CASES / "values.csv")
    least, typical, greatest = records.spread(values["replica"])
    assert typical is None and greatest == ("ff_hot sample 4", 23.3)


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text((CASES / "values.csv").read_text().replace("0.595", "0.5x5"))
    with pytest.raises(records.RecordError):
        records.read_values(bad)
    bad.write_text("row,where,value\nf_low,tt,0.3\n")
    with pytest.raises(records.RecordError):
        records.read_values(bad)
    with pytest.raises(records.RecordError):
        records.read_values(tmp_path / "missing.csv")


def test_bench_figures_and_current_table():
    figures = records.bench_figures(CASES / "run", "power", "tt")
    assert figures["idd_core_ua"] == 551.501
    text, found = datasheet.current_table(CASES / "run")
    assert "551.5" in text and "1115.6" in text and found["f_ghz"] == 1.20008


def test_missing_bench_fails():
    with pytest.raises(records.RecordError):
        records.bench_figures(CASES / "run", "noise", "tt")


def test_rows_table_marks_where_each_row_comes_from(tmp_path):
    text = datasheet.rows_table([("signoff/vco.toml", CASES / "values.csv")])
    assert "frequency at the bottom of the control range" in text
    assert "0.244" in text and "0.595" in text and "ss_cold / ff_hot" in text
    assert "extracted core" in text
    assert datasheet.source_of("signoff/vco.toml", "model") == "model"
    assert datasheet.source_of("signoff/vco.toml", "model_shipped") == "model"
    assert datasheet.source_of("signoff/vco_core.toml", "f_low") == "extracted"
