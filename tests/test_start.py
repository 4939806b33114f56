import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from waveform import MeasureError, pulses_after, running_since  # noqa: E402

STEP = 5e-12
PERIOD = 0.5e-9


def ring(start, stop=40e-9, period=PERIOD):
    """A differential record that rests at zero offset until start and then runs as a sine, first edge rising at start."""
    time = numpy.arange(0, stop, STEP)
    value = numpy.where(time < start, -0.01, 0.3 * numpy.sin(2 * numpy.pi * (time - start) / period))
    return time, value


def test_running_since_finds_the_first_edge_of_the_steady_run():
    time, value = ring(12.0e-9)
    assert running_since(time, value) == pytest.approx(12.0e-9, abs=2 * STEP)
    time, value = ring(3.1e-9)
    assert running_since(time, value) == pytest.approx(3.1e-9, abs=2 * STEP)


def test_running_since_reads_rising_edges_of_p_less_n():
    time, value = ring(12.0e-9)
    assert running_since(time, -value) == pytest.approx(12.0e-9 + PERIOD / 2, abs=2 * STEP)


def test_running_since_skips_irregular_periods():
    time = numpy.arange(0, 30e-9, STEP)
    edges = [1e-9, 3e-9, 4e-9] + list(4e-9 + PERIOD * numpy.arange(1, 40))
    value = numpy.full_like(time, -0.1)
    for edge in edges:
        value[(time >= edge) & (time < edge + 0.2e-9)] = 0.1
    assert running_since(time, value) == pytest.approx(4e-9, abs=2 * STEP)


def test_still_or_slow_records_fail():
    time = numpy.arange(0, 40e-9, STEP)
    with pytest.raises(MeasureError):
        running_since(time, numpy.full_like(time, 0.02))
    time, value = ring(1e-9, period=3e-9)
    with pytest.raises(MeasureError):
        running_since(time, value, longest=2e-9)
    with pytest.raises(MeasureError):
        running_since(time[:3], value[:3])


def test_pulses_after_counts_only_later_rises():
    time = numpy.arange(0, 40e-9, STEP)
    kick = numpy.where(((time > 5e-9) & (time < 9e-9)) | ((time > 20e-9) & (time < 24e-9)), 1.2, 0.0)
    assert pulses_after(time, kick, 0.6, 0.0) == 2
    assert pulses_after(time, kick, 0.6, 10e-9) == 1
    assert pulses_after(time, kick, 0.6, 30e-9) == 0


# RELEASE BENCH

def write(path, time, *columns):
    path.write_text("".join(" ".join(f"{value:.9e}" for pair in zip([t] * len(columns), row) for value in pair) + "\n"
                            for t, row in zip(time, zip(*columns))))


def release_run(folder, name, start, volts, clock_level, kicks=((4e-9, 8e-9),)):
    time, value = ring(start)
    p, n = 0.8 + value / 2, 0.8 - value / 2
    clock = numpy.where(time < start, clock_level, volts * (value > 0))
    kick = numpy.zeros_like(time)
    for rise, fall in kicks:
        kick[(time > rise) & (time < fall)] = volts
    hold = numpy.where(kick > 0, volts, 0.0)
    write(folder / f"release_{name}.dat", time, p, n, clock, kick, hold)


@pytest.fixture
def run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VDD_LO", "1.08")
    monkeypatch.setenv("SIGNOFF_VDD_HI", "1.32")
    return tmp_path


@pytest.mark.parametrize("order", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_release_takes_the_latest_run_and_the_highest_clock(run, order):
    release_run(run, "lo_hi", order[0], 1.08, 0.054)
    release_run(run, "lo_vdd", order[1], 1.08, 0.108 if order[0] < order[1] else 0.0)
    release_run(run, "hi_hi", 9e-9, 1.32, 0.0)
    release_run(run, "hi_vdd", 9e-9, 1.32, 0.0)
    figures = post.release()
    assert figures["t_run_ns"] == pytest.approx(20, abs=0.02)
    assert figures["t_run_ns_lo_hi"] == pytest.approx(order[0] * 1e9, abs=0.02)
    assert figures["clk_still_pct"] == pytest.approx(10 if order[0] < order[1] else 5, rel=1e-6)
    assert figures["kicks_running"] == 0


def test_release_counts_a_kick_while_running(run):
    for name, volts in (("lo_hi", 1.08), ("lo_vdd", 1.08), ("hi_hi", 1.32)):
        release_run(run, name, 10e-9, volts, 0.0)
    release_run(run, "hi_vdd", 10e-9, 1.32, 0.0, kicks=((4e-9, 8e-9), (25e-9, 28e-9)))
    figures = post.release()
    assert figures["kicks_running"] == 1
    assert figures["kicks_running_hi_vdd"] == 1
    assert figures["kicks_hi_vdd"] == 2


def test_release_fails_on_a_missing_or_garbled_run(run, capsys):
    for name, volts in (("lo_hi", 1.08), ("lo_vdd", 1.08), ("hi_hi", 1.32)):
        release_run(run, name, 10e-9, volts, 0.0)
    assert post.main(["post.py", "release"]) == 1
    (run / "release_hi_vdd.dat").write_text("0 1 0 1\nnot numbers\n")
    assert post.main(["post.py", "release"]) == 1


def test_release_gives_no_figure_for_a_ring_that_stays_still(run, capsys):
    for name, volts in (("lo_hi", 1.08), ("lo_vdd", 1.08), ("hi_hi", 1.32)):
        release_run(run, name, 10e-9, volts, 0.0)
    release_run(run, "hi_vdd", 50e-9, 1.32, 0.0)
    assert post.main(["post.py", "release"]) == 0
    printed = capsys.readouterr().out
    assert "no figure" in printed and "t_run_ns =" not in printed


# BALANCED BENCH

def balanced_runs(folder, starts):
    for index, start in enumerate(starts):
        time, value = ring(start, stop=32e-9)
        write(folder / f"balanced_{index}.dat", time, 0.8 + value / 2, 0.8 - value / 2, numpy.zeros_like(time))


def test_balanced_counts_still_runs_and_takes_the_latest_start(run):
    balanced_runs(run, [3e-9, 40e-9, 12e-9, 2e-9, 5e-9, 40e-9, 4e-9, 6e-9, 7e-9, 8e-9])
    figures = post.balanced()
    assert figures["still_runs"] == 2
    assert figures["runs"] == 10
    assert figures["t_run_ns"] == pytest.approx(12, abs=0.02)


def test_balanced_fails_on_missing_or_garbled_runs(run):
    balanced_runs(run, [3e-9] * 9)
    assert post.main(["post.py", "balanced"]) == 1
    balanced_runs(run, [3e-9] * 10)
    (run / "balanced_4.dat").write_text("0 1 0 1 0 0\nbad row\n")
    assert post.main(["post.py", "balanced"]) == 1


# SLOW RAMP BENCH

def test_slow_ramp_times_from_the_end_of_the_ramp_and_takes_the_latest(run):
    for control, settled in (("mid", 50e-9), ("hi", 120e-9), ("vdd", 80e-9)):
        time = numpy.arange(0, 2.3e-6, 20e-12)
        # ring runs during the ramp at a slower period, then at 1 GHz from the end of the ramp plus settled
        period = numpy.where(time < post.SLOW_RAMP + settled, 1.37e-9, 1e-9)
        phase = numpy.cumsum(20e-12 / period)
        write(run / f"slow_ramp_{control}.dat", time, numpy.where(phase % 1.0 < 0.5, 1.2, 0.0))
    figures = post.slow_ramp()
    assert figures["t_start_ns"] == pytest.approx(figures["t_start_hi_ns"])
    assert figures["t_start_hi_ns"] == pytest.approx(120 + 10, abs=2)
    assert figures["t_start_mid_ns"] == pytest.approx(50 + 10, abs=2)


def test_slow_ramp_fails_on_a_missing_run(run):
    time = numpy.arange(0, 2.3e-6, 20e-12)
    phase = numpy.cumsum(numpy.full_like(time, 20e-12 / 1e-9))
    write(run / "slow_ramp_mid.dat", time, numpy.where(phase % 1.0 < 0.5, 1.2, 0.0))
    assert post.main(["post.py", "slow_ramp"]) == 1


def test_clock_while_the_ring_runs_unevenly_is_not_read_as_still(run):
    # The ring swings unevenly from 6 ns and steadily from 10 ns; clk_out follows it from 6 ns.
    for name, volts in (("lo_hi", 1.08), ("lo_vdd", 1.08), ("hi_hi", 1.32), ("hi_vdd", 1.32)):
        time, value = ring(10e-9)
        early = (time >= 6e-9) & (time < 10e-9)
        value[early] = 0.2 * numpy.sign(numpy.sin(2 * numpy.pi * time[early] / 0.7e-9))
        clock = numpy.where(time >= 6e-9, volts * (value > 0), 0.0)
        clock[(time > 5.2e-9) & (time < 5.4e-9)] = 0.3 * volts if name == "hi_vdd" else 0.0
        kick = numpy.zeros_like(time)
        write(run / f"release_{name}.dat", time, 0.8 + value / 2, 0.8 - value / 2, clock, kick, kick)
    figures = post.release()
    assert figures["clk_still_pct"] == pytest.approx(30, rel=1e-6)
    assert figures["clk_still_pct_lo_hi"] == pytest.approx(0, abs=1e-9)


def test_quiet_since_marks_only_the_time_after_the_last_edge():
    time = numpy.arange(0, 20e-9, STEP)
    value = numpy.where((time > 3e-9) & (time < 3.5e-9), 0.1, -0.1)
    still = post.quiet_since(time, value, 2e-9)
    assert still[time < 3e-9].all()
    assert not still[(time > 3.01e-9) & (time < 4.99e-9)].any()
    assert still[time > 5.01e-9].all()


def test_release_of_a_ring_never_still_after_the_settle_time_gives_no_clock_level(run, capsys):
    for name, volts in (("lo_hi", 1.08), ("lo_vdd", 1.08), ("hi_hi", 1.32), ("hi_vdd", 1.32)):
        release_run(run, name, 2e-9 if name != "hi_vdd" else 3e-9, volts, 0.0)
    assert post.main(["post.py", "release"]) == 0
    printed = capsys.readouterr().out
    assert "t_run_ns = 3" in printed and "clk_still_pct =" not in printed
