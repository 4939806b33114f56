import fcntl
import shutil
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import records  # noqa: E402
from records import RecordError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "plots"


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    return tmp_path


# RUN FOLDER

def test_a_run_still_writing_is_refused(run):
    records.check_finished(run)
    mark = run / ".signoff"
    mark.write_text("")
    records.check_finished(run)
    with open(mark) as held:
        fcntl.flock(held, fcntl.LOCK_EX)
        with pytest.raises(RecordError, match="still writing"):
            records.check_finished(run)


def test_a_folder_without_spec_is_named(tmp_path):
    with pytest.raises(RecordError, match="no spec folder"):
        records.bench_folder(tmp_path, "stb", "tt")


# MODEL

def test_model_points_in_control_order_with_signed_error():
    control, transistor, model = records.model_points(CASES, "tt")
    assert list(control) == [0.2, 0.5, 0.85]
    assert list(transistor) == [0.5, 1.2, 2.0]
    assert records.model_error_pct(transistor, model) == pytest.approx([2.0, -2.5, 0.0])


def test_model_curve():
    control, model = records.model_curve(CASES, "tt")
    assert len(control) == 5 and control[0] == 0.2 and model[-1] == 2.0


def test_model_missing_or_garbled_fails(run):
    with pytest.raises(RecordError, match="no run folder"):
        records.model_points(run, "ss_cold")
    points = run / "spec/model/tt/model.csv"
    points.write_text("control_v,f_model_ghz,f_transistor_ghz\n0.2,0.5,0.5\n")
    with pytest.raises(RecordError, match="header"):
        records.model_points(run, "tt")
    points.write_text("control_v,f_transistor_ghz,f_model_ghz\n0.2,0.5,nan\n")
    with pytest.raises(RecordError, match="not finite"):
        records.model_points(run, "tt")
    points.write_text("control_v,f_transistor_ghz,f_model_ghz\n0.2,0.5\n")
    with pytest.raises(RecordError, match="columns"):
        records.model_points(run, "tt")
    curve = run / "spec/model/tt/curve.csv"
    curve.write_text("control_v,f_model_ghz\n0.5,1.2\n0.2,0.5\n")
    with pytest.raises(RecordError, match="does not increase"):
        records.model_curve(run, "tt")
    curve.unlink()
    with pytest.raises(RecordError, match="cannot read"):
        records.model_curve(run, "tt")


# SUPPLY

def test_supply_sweep_pairs_each_figure_with_its_deck():
    volts, frequency = records.supply_sweep(CASES, "tt")
    assert list(volts) == [1.08, 1.14, 1.2, 1.26, 1.32]
    assert list(frequency) == [1.194, 1.197, 1.2, 1.203, 1.206]
    assert records.spread_pct(frequency, 1.2) == pytest.approx(1.0)
    assert records.spread_pct(frequency[::-1], 1.2) == pytest.approx(1.0)


def test_supply_sweep_that_stopped_or_is_garbled_fails(run):
    log = run / "spec/supply/tt/command.log"
    text = log.read_text()
    log.write_text(text.replace("f_4_ghz = 1.206\n", ""))
    with pytest.raises(RecordError, match="figures for runs"):
        records.supply_sweep(run, "tt")
    log.write_text(text.replace("f_2_ghz = 1.2\n", "f_2_ghz = 1.2x\n"))
    with pytest.raises(RecordError, match="not a number"):
        records.supply_sweep(run, "tt")
    log.write_text(text)
    shutil.rmtree(run / "spec/supply/tt/supply4")
    with pytest.raises(RecordError, match="figures for runs"):
        records.supply_sweep(run, "tt")
    log.unlink()
    with pytest.raises(RecordError, match="cannot read"):
        records.supply_sweep(run, "tt")


# STARTUP

def test_startup_reads_both_ends_and_their_start():
    found = records.startup_records(CASES, "tt", 0.6)
    assert found["lo"][3] == pytest.approx(149.5e-9)
    assert found["hi"][3] == pytest.approx(79.5e-9)
    time, clock, vbn, _ = found["lo"]
    assert len(time) == 251 and vbn[-1] == pytest.approx(0.5) and clock.max() == pytest.approx(1.1)


def test_startup_still_ring_has_no_start(run):
    rows = [f"{1e-9 * t:e} 0.3 {1e-9 * t:e} 0.2" for t in range(40)]
    (run / "spec/startup/tt/startup_hi.dat").write_text("\n".join(rows) + "\n")
    assert records.startup_records(run, "tt", 0.6)["hi"][3] is None


def test_startup_missing_or_garbled_fails(run):
    (run / "spec/startup/tt/startup_lo.dat").write_text("0 0.1 0\n1e-9 0.2 1e-9 0.1\n")
    with pytest.raises(RecordError, match="columns"):
        records.startup_records(run, "tt", 0.6)
    (run / "spec/startup/tt/startup_lo.dat").unlink()
    with pytest.raises(RecordError, match="cannot read"):
        records.startup_records(run, "tt", 0.6)


# STB

def test_loop_gain_margins_and_least():
    loops = records.loop_gains(CASES, "tt")
    # Single pole at 10 kHz with 40 dB: unity near 1 MHz and 90.6 deg. The second pole at 2 MHz leaves 66.2 deg.
    assert loops["mid"][3] == pytest.approx(90.57, abs=0.1)
    assert loops["mid"][4] == pytest.approx(1.0e6, rel=0.01)
    assert loops["lo"][3] == pytest.approx(66.16, abs=0.2)
    assert records.least_margin(loops) == "lo"
    assert records.least_margin(dict(reversed(list(loops.items())))) == "lo"


def test_loop_gain_missing_or_positive_feedback_fails(run):
    path = run / "spec/stb/tt/stb_hi.dat"
    rows = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join([a, g, b, str(float(p) + 180)]) for a, g, b, p in rows) + "\n")
    with pytest.raises(RecordError, match="not negative feedback"):
        records.loop_gains(run, "tt")
    path.unlink()
    with pytest.raises(RecordError, match="cannot read"):
        records.loop_gains(run, "tt")


# DUTY RECORD

def test_duty_samples_keep_failures_in_order():
    found = records.duty_samples(CASES / "duty_mismatch.txt")
    assert found["ff_hot"] == [(1, 47.5), (2, 52.5), (3, None)]
    assert found["ss_cold"] == [(1, 49.0), (2, 54.0)]


def test_duty_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.duty_samples(tmp_path / "absent.txt")
    text = (CASES / "duty_mismatch.txt").read_text()
    path = tmp_path / "duty.txt"
    path.write_text(text.replace("52.5000", "52.5O00"))
    with pytest.raises(RecordError, match="not a number"):
        records.duty_samples(path)
    path.write_text(text.replace("ff_hot          1 ", "ff_hot          "))
    with pytest.raises(RecordError, match="not a sample row"):
        records.duty_samples(path)
    path.write_text("\n".join(text.splitlines()[:2]) + "\n")
    with pytest.raises(RecordError, match="no table header"):
        records.duty_samples(path)


# LIMITS

def test_limits_by_figure_and_corner(tmp_path):
    limits = records.Limits(CASES / "limits.toml")
    assert (limits.bound("duty.duty_pct", "min"), limits.bound("duty.duty_pct", "max")) == (46.0, 54.0)
    assert limits.bound("supply.df_pct", "max") == 4.0
    assert limits.bound("supply.df_pct", "max", stretch=True) == 2.0
    assert (limits.parameter("tt", "vctrl_lo"), limits.parameter("tt", "vctrl_hi")) == (0.25, 0.8)
    assert limits.supply("tt") == 1.2
    with pytest.raises(RecordError, match="no binding row"):
        limits.bound("startup.t_start_ns", "max")
    with pytest.raises(RecordError, match="no corner"):
        limits.parameter("ff_hot", "vctrl_lo")
    with pytest.raises(RecordError, match="cannot read"):
        records.Limits(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = ")
    with pytest.raises(RecordError):
        records.Limits(tmp_path / "garbled.toml")


def test_table_needs_enough_rows(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("control_v,f_model_ghz\n0.2,0.5\n")
    with pytest.raises(RecordError, match="1 data rows"):
        records.read_table(path, records.CURVE_HEADER)
    path.write_text("control_v,f_model_ghz\n0.2,0.5\n0.3,0.7\n")
    assert numpy.allclose(records.read_table(path, records.CURVE_HEADER)["f_model_ghz"], [0.5, 0.7])
