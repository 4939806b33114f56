import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
LIMITS = ROOT / "signoff" / "vco.limits.toml"


def test_a_missing_record_draws_nothing(tmp_path, capsys):
    out = tmp_path / "png"
    assert plots.main(["--run", str(CASES), "--limits", str(LIMITS), "--corners", "tt,ss_cold", "--out", str(out),
                       "tuning", "supply"]) == 1
    message = capsys.readouterr().err
    assert "tuning:" in message and "supply:" in message and "ss_cold" in message
    assert not out.exists()


def test_every_plot_of_the_case_run_is_drawn(tmp_path):
    out = tmp_path / "png"
    names = ["tuning", "model_error", "supply", "startup", "loop_gain"]
    assert plots.main(["--run", str(CASES), "--limits", str(LIMITS), "--corners", "tt", "--out", str(out), *names]) == 0
    assert plots.main(["--duty", str(CASES / "duty_mismatch.txt"), "--limits", str(LIMITS), "--out", str(out), "duty_mismatch"]) == 0
    assert sorted(path.stem for path in out.iterdir()) == sorted(names + ["duty_mismatch"])


def test_an_unknown_plot_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        plots.main(["--run", str(CASES), "bode"])
    assert stop.value.code == 2
    assert "no plot bode" in capsys.readouterr().err
