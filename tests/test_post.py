import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402

STEP = 2e-12


def write(path, time, *columns):
    path.write_text("".join(" ".join(f"{value:.9e}" for pair in zip([t] * len(columns), row) for value in pair) + "\n"
                            for t, row in zip(time, zip(*columns))))


def square(frequency, volts, stop=30e-9, low=0.0):
    time = numpy.arange(0, stop, STEP)
    return time, numpy.where((time * frequency) % 1.0 < 0.5, volts, low)


@pytest.fixture
def run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_clock_swing_is_a_share_of_the_supply(run):
    time, wave = square(1.2e9, 1.2, low=0.12)
    write(run / "clock.dat", time, wave)
    figures = post.clock()
    assert figures["swing_pct"] == pytest.approx(90, abs=0.01)
    assert figures["f_mid_ghz"] == pytest.approx(1.2, rel=1e-3)


def test_tune_reads_each_end_from_its_own_file(run):
    for name, frequency in (("tune_lo.dat", 0.7e9), ("tune_hi.dat", 1.9e9)):
        time, wave = square(frequency, 1.2, low=0.12)
        write(run / name, time, wave, 1.2 - wave)
    figures = post.tune()
    assert figures["f_lo_ghz"] == pytest.approx(0.7, rel=1e-3)
    assert figures["f_hi_ghz"] == pytest.approx(1.9, rel=1e-3)
    assert figures["swing_hi_pct"] == pytest.approx(90, abs=0.01)


def test_tune_reads_the_buffer_not_the_converter(run, capsys):
    # clk_out still crosses vdd/2 with a small swing while the buffer output sits at the rail
    for name in ("tune_lo.dat", "tune_hi.dat"):
        time = numpy.arange(0, 30e-9, STEP)
        small = 0.6 + 0.1 * numpy.sin(2 * numpy.pi * 2.2e9 * time)
        write(run / name, time, small, numpy.full_like(time, 1.2) if name == "tune_hi.dat" else square(0.5e9, 1.2)[1])
    assert post.main(["post.py", "tune"]) == 0
    printed = capsys.readouterr().out
    assert "f_lo_ghz = 0.5" in printed and "f_hi_ghz =" not in printed


def chirp(settled, stop=250e-9, final=1e9):
    """A clock whose period falls linearly from three times its final value and holds from settled on."""
    times, edges, now = [], [0.0], 0.0
    while now < stop:
        period = 1 / final * (1 + 2 * max(0.0, 1 - now / settled))
        now += period
        edges.append(now)
    time = numpy.arange(0, stop, STEP)
    index = numpy.searchsorted(edges, time, side="right") - 1
    start = numpy.array(edges)[index]
    length = numpy.diff(edges)[numpy.minimum(index, len(edges) - 2)]
    return time, numpy.where((time - start) < length / 2, 1.2, 0.0)


@pytest.mark.parametrize("order", [(60e-9, 120e-9), (120e-9, 60e-9)])
def test_startup_takes_the_later_of_both_controls(run, order):
    for name, settled in zip(("startup_lo.dat", "startup_hi.dat"), order):
        time, wave = chirp(settled)
        write(run / name, time, wave, numpy.minimum(time / 50e-9, 1.0) * 0.5)
    figures = post.startup()
    assert figures["t_start_ns"] == pytest.approx(max(figures["t_start_lo_ns"], figures["t_start_hi_ns"]))
    assert 120 < figures["t_start_ns"] < 140
    assert figures["vbn_settle_lo_ns"] == pytest.approx(49, abs=1.5)


def loop_file(path, margin):
    frequency = numpy.logspace(3, 10, 281)
    response = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e7))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(response))) + (margin - 51.8)
    write(path, frequency, 20 * numpy.log10(abs(response)), phase)


@pytest.mark.parametrize("margins", [(70, 60, 80), (80, 70, 60), (60, 80, 70)])
def test_stb_takes_the_least_margin(run, margins):
    for control, margin in zip(("lo", "mid", "hi"), margins):
        loop_file(run / f"stb_{control}.dat", margin)
    figures = post.stb()
    assert figures["pm_deg"] == pytest.approx(60, abs=0.5)
    assert figures["pm_deg"] == min(figures[f"pm_{control}_deg"] for control in ("lo", "mid", "hi"))


def test_flat_clock_gives_no_figure(run, capsys):
    time = numpy.arange(0, 30e-9, STEP)
    write(run / "clock.dat", time, numpy.full_like(time, 0.6))
    assert post.main(["post.py", "clock"]) == 0
    assert "swing_pct =" not in capsys.readouterr().out


def test_missing_or_garbled_file_fails(run):
    assert post.main(["post.py", "tune"]) == 1
    (run / "clock.dat").write_text("0 1.2\n1e-12 oops\n")
    assert post.main(["post.py", "clock"]) == 1


def test_tune_gives_the_end_that_runs_when_the_other_stops(run, capsys):
    time, wave = square(1.9e9, 1.2)
    write(run / "tune_hi.dat", time, wave, wave)
    write(run / "tune_lo.dat", time, numpy.full_like(time, 1.2), numpy.full_like(time, 1.2))
    assert post.main(["post.py", "tune"]) == 0
    printed = capsys.readouterr().out
    assert "f_hi_ghz = 1.9" in printed and "f_lo_ghz =" not in printed
