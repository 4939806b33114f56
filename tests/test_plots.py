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


# CONTENT OF THE DRAWINGS

def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def drawn(monkeypatch, name, corners="tt"):
    """The matplotlib figure of one plot of the case run, caught before it is saved."""
    caught = []
    monkeypatch.setattr(plots, "save", lambda drawing, path, room=None: caught.append(drawing))
    arguments = ["--run", str(CASES), "--limits", str(LIMITS), "--corners", corners, "--duty", str(CASES / "duty_mismatch.txt")]
    assert plots.main([*arguments, "--out", "unused", name]) == 0
    assert len(caught) == 1
    return caught[0]


def labelled(axes, label):
    lines = [line for line in axes.get_lines() if line.get_label() == label]
    assert len(lines) == 1, f"no single line labelled {label!r}"
    return lines[0]


def test_every_png_has_the_datasheet_size(tmp_path):
    out = tmp_path / "png"
    assert plots.main(["--run", str(CASES), "--limits", str(LIMITS), "--corners", "tt", "--out", str(out), "supply"]) == 0
    assert png_size(out / "supply.png") == (plots.SIZE[0] * plots.DPI, plots.SIZE[1] * plots.DPI)


def test_the_supply_plot_draws_the_deviation_of_each_point(monkeypatch):
    axes = drawn(monkeypatch, "supply").axes[0]
    line = labelled(axes, "tt, spread 1.00%")
    assert list(line.get_xdata()) == pytest.approx([1.08, 1.14, 1.2, 1.26, 1.32])
    assert list(line.get_ydata()) == pytest.approx([-0.5, -0.25, 0.0, 0.25, 0.5])


def test_the_model_error_plot_signs_the_error_against_the_transistors(monkeypatch):
    axes = drawn(monkeypatch, "model_error").axes[0]
    line = labelled(axes, "tt")
    points = dict(zip(line.get_xdata(), line.get_ydata()))
    # The model reads 1.17 GHz where the transistors read 1.2, and 0.51 where they read 0.5
    assert points[0.5] == pytest.approx(-2.5)
    assert points[0.2] == pytest.approx(2.0)
    assert sorted(points) == list(line.get_xdata())


def test_the_tuning_plot_holds_the_limits_and_the_model_curve(monkeypatch):
    axes = drawn(monkeypatch, "tuning").axes[0]
    curve = labelled(axes, "tt")
    assert list(curve.get_xdata())[:2] == pytest.approx([0.2, 0.35])
    assert list(curve.get_ydata())[:2] == pytest.approx([0.51, 0.82])
    levels = sorted(line.get_ydata()[0] for line in axes.get_lines() if line.get_linestyle() == "--")
    assert levels == pytest.approx([0.8, 1.6])


def test_the_loop_gain_plot_marks_the_least_margin_of_the_three_controls(monkeypatch):
    loops = plots.records.loop_gains(CASES, "tt")
    margins = {control: loops[control][3] for control in loops}
    least = min(margins, key=margins.get)
    assert len(set(margins.values())) == 3, "the case needs three different margins"
    magnitude = drawn(monkeypatch, "loop_gain").axes[0]
    labels = [line.get_label() for line in magnitude.get_lines() if line.get_label().startswith("tt")]
    assert labels == [f"tt, vctrl_{least}: {margins[least]:.1f} deg at {loops[least][4] / 1e6:.1f} MHz"]


def test_the_startup_plot_names_the_settling_time_of_each_end(monkeypatch):
    titles = [axes.get_title() for axes in drawn(monkeypatch, "startup").axes]
    found = plots.records.startup_records(CASES, "tt", plots.records.Limits(LIMITS).supply("tt") / 2)
    for end in ("lo", "hi"):
        start = found[end][3]
        words = "not settled" if start is None else f"settled {1e9 * start:.0f} ns"
        assert f"tt, vctrl_{end}, {words}" in titles


def test_the_duty_plot_counts_the_samples_that_gave_a_figure(monkeypatch):
    axes = drawn(monkeypatch, "duty_mismatch").axes[0]
    hot = labelled(axes, "ff_hot, 2 of 3 samples")
    cold = labelled(axes, "ss_cold, 2 of 2 samples")
    assert sorted(zip(hot.get_xdata(), hot.get_ydata())) == [(1, 47.5), (2, 52.5)]
    assert sorted(zip(cold.get_xdata(), cold.get_ydata())) == [(1, 49.0), (2, 54.0)]
