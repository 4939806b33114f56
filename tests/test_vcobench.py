import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import vcobench  # noqa: E402

STEP = 2e-12


def square(frequency, high_share=0.5, volts=1.2, stop=30e-9):
    time = numpy.arange(0, stop, STEP)
    phase = (time * frequency) % 1.0
    return time, numpy.where(phase < high_share, volts, 0.0)


def tuning_curve(control, volts):
    """1.2 GHz at 0.5 V and 1.2 V, with a 1% rise from 1.08 to 1.32 V."""
    return 2.4e9 * control * (1 + 0.01 * (volts - 1.2) / 0.24)


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in {"dir": tmp_path, "vdd": 1.2, "vctrl_lo": 0.2, "vctrl_hi": 0.85, "vdd_lo": 1.08, "vdd_hi": 1.32}.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))
    monkeypatch.setattr(vcobench, "simulate_by_block", fake_blocks)
    return monkeypatch


def fake(curve, high_share=0.5, current=-1e-3):
    def simulate(label, control, volts, step="2p"):
        time, clock = square(curve(control, volts), high_share, volts)
        ripple = 0.2e-3 * numpy.sin(2 * numpy.pi * 1e9 * time)
        return time, clock, current + ripple

    return simulate


def test_supply_spread_is_read_over_the_target(corner):
    corner.setattr(vcobench, "simulate", fake(tuning_curve))
    figures = vcobench.supply_bench()
    assert figures["vctrl_v"] == pytest.approx(0.5, abs=0.003)
    assert figures["df_pct"] == pytest.approx(1.0, rel=0.05)
    assert figures["idd_converter_ua"] == pytest.approx(320, rel=1e-6)
    assert figures["idd_start_ua"] == pytest.approx(1, rel=1e-6)


def test_supply_spread_is_positive_when_frequency_falls_with_supply(corner):
    corner.setattr(vcobench, "simulate", fake(lambda control, volts: tuning_curve(control, 2.4 - volts)))
    assert vcobench.supply_bench()["df_pct"] == pytest.approx(1.0, rel=0.05)


BLOCK_CURRENTS = {"bias": 60e-6, "ota": 20e-6, "core": 899e-6, "converter": 320e-6, "start": 1e-6}


def fake_blocks(label, control, volts):
    time, clock = square(tuning_curve(control, volts), 0.5, volts)
    return time, clock, {block: numpy.full_like(time, current) for block, current in BLOCK_CURRENTS.items()}


def test_power_is_positive_supply_current_in_milliamperes(corner):
    corner.setattr(vcobench, "simulate", fake(tuning_curve, current=-1.3e-3))
    corner.setattr(vcobench, "simulate_by_block", fake_blocks)
    figures = vcobench.power_bench()
    assert figures["f_ghz"] == pytest.approx(1.2, rel=0.005)
    assert figures["idd_ma"] == pytest.approx(1.3, rel=0.01)
    assert figures["idd_core_ua"] == pytest.approx(899, rel=1e-6)
    assert figures["idd_start_ua"] == pytest.approx(1, rel=1e-6)
    assert figures["idd_converter_ua"] == pytest.approx(320, rel=1e-6)
    assert figures["idd_bias_ua"] == pytest.approx(60, rel=1e-6)
    assert figures["idd_blocks_ma"] == pytest.approx(1.3, rel=1e-6)


def test_duty_reads_high_time_not_low_time(corner):
    corner.setattr(vcobench, "simulate", fake(tuning_curve, high_share=0.45))
    figures = vcobench.duty_bench()
    assert figures["f_ghz"] == pytest.approx(1.6, rel=0.005)
    assert figures["duty_pct"] == pytest.approx(45, abs=0.3)


def test_stopped_ring_is_an_error_not_zero():
    time = numpy.arange(0, 30e-9, STEP)
    with pytest.raises(vcobench.MeasureError):
        vcobench.clock_frequency(time, numpy.full_like(time, 0.6), 1.2)


@pytest.mark.parametrize("frequency, expected", [(0.15e9, 0.15e9), (0.217e9, 0.217e9), (1.2e9, 1.2e9)])
def test_slow_ring_is_read_over_fewer_periods(frequency, expected):
    time, clock = square(frequency)
    assert vcobench.clock_frequency(time, clock, 1.2) == pytest.approx(expected, rel=1e-3)


def test_ring_with_too_few_periods_is_an_error():
    time, clock = square(0.09e9)
    with pytest.raises(vcobench.MeasureError):
        vcobench.clock_frequency(time, clock, 1.2)


def test_ring_stopping_in_the_supply_sweep_gives_no_figure(corner, capsys):
    def simulate(label, control, volts, step="2p"):
        time, clock = square(tuning_curve(control, volts), 0.5, volts)
        return time, (numpy.full_like(time, 0.5) if volts < 1.1 else clock), numpy.full_like(time, -1e-3)

    corner.setattr(vcobench, "simulate", simulate)
    assert vcobench.main(["vcobench.py", "supply"]) == 0
    printed = capsys.readouterr().out
    assert "df_pct =" not in printed and "stopped at 1.080 V" in printed


def test_search_that_cannot_land_gives_no_figure(corner, capsys):
    # A step in the tuning law leaves no control within 0.5% of 1.6 GHz
    corner.setattr(vcobench, "simulate", fake(lambda control, volts: 1.0e9 if control < 0.61 else 2.0e9))
    assert vcobench.main(["vcobench.py", "duty"]) == 0
    printed = capsys.readouterr().out
    assert "duty_pct =" not in printed and "no point within 0.5%" in printed


def test_missing_setting_fails(corner):
    corner.delenv("SIGNOFF_VDD_HI")
    corner.setattr(vcobench, "simulate", fake(tuning_curve))
    with pytest.raises(vcobench.SimulationFailed):
        vcobench.supply_bench()


def test_unreachable_target_gives_no_figure(corner, capsys):
    corner.setattr(vcobench, "simulate", fake(lambda control, volts: 0.5e9 + control * 1e8))
    assert vcobench.main(["vcobench.py", "power"]) == 0
    printed = capsys.readouterr().out
    assert "idd_ma =" not in printed and "no figure" in printed


def ngspice(returncode=0, stdout="", data=None):
    """Stands in for subprocess.run, leaving data as the run's wrdata file."""
    def run(command, cwd, **keywords):
        if data is not None:
            (Path(cwd) / command[-1].replace(".sp", ".dat")).write_text(data)
        return type("Done", (), {"returncode": returncode, "stdout": stdout, "stderr": ""})()

    return run


GOOD = "0 1.2 0 -1e-3\n1e-12 1.2 1e-12 -1e-3\n"


def test_garbled_wave_fails(corner):
    corner.setattr(vcobench.subprocess, "run", ngspice(data="0 1.2 0 -1e-3\n1e-12 x 1e-12 -1e-3\n"))
    with pytest.raises(vcobench.SimulationFailed):
        vcobench.simulate("run1", 0.5, 1.2)


@pytest.mark.parametrize("returncode, stdout", [(1, ""), (0, "doAnalyses: TRAN:  Timestep too small"), (0, "Error: no such vector clk_out")])
def test_failed_ngspice_run_fails(corner, returncode, stdout):
    corner.setattr(vcobench.subprocess, "run", ngspice(returncode, stdout, GOOD))
    with pytest.raises(vcobench.SimulationFailed):
        vcobench.simulate("run1", 0.5, 1.2)


def test_failed_ngspice_run_fails_the_bench(corner):
    corner.setattr(vcobench.subprocess, "run", ngspice(1, "", GOOD))
    assert vcobench.main(["vcobench.py", "power"]) == 1


def test_each_run_has_its_own_folder_and_moves_only_the_ip_supply(corner, tmp_path):
    corner.setenv("SIGNOFF_HEADER", "header.spice")
    corner.setenv("SIGNOFF_NETLIST", "netlist.spice")
    corner.setattr(vcobench.subprocess, "run", ngspice(data=GOOD))
    vcobench.simulate("supply0", 0.5, 1.08)
    vcobench.simulate("supply1", 0.5, 1.32)
    first = (tmp_path / "supply0" / "supply0.sp").read_text()
    assert "vsupply vdd 0 1.08" in first and "vsupply vdd 0 1.32" in (tmp_path / "supply1" / "supply1.sp").read_text()
    assert ".param vdd=" not in first and "vdd_start={vdd} t_ramp=1" in first


def test_stopped_ring_in_the_tuning_table_gives_no_figure(corner, capsys):
    def simulate(label, control, volts, step="2p"):
        time = numpy.arange(0, 30e-9, STEP)
        if control < 0.3:
            return time, numpy.full_like(time, 0.6), numpy.full_like(time, -1e-3)
        return fake(tuning_curve)(label, control, volts, step)

    corner.setattr(vcobench, "simulate", simulate)
    assert vcobench.main(["vcobench.py", "tuning"]) == 0
    printed = capsys.readouterr().out
    assert "_ghz =" not in printed and "did not run at 0.200 V, 0.250 V" in printed


def test_tuning_names_each_frequency_by_its_control(corner):
    corner.setattr(vcobench, "simulate", fake(tuning_curve))
    figures = vcobench.tuning_bench()
    assert len(figures) == 14
    assert figures["f_200mv_ghz"] == pytest.approx(0.48, rel=0.005)
    assert figures["f_850mv_ghz"] == pytest.approx(2.04, rel=0.005)


# CURRENT BY BLOCK

TOP = (Path(__file__).resolve().parents[1] / "spice/vco.sp").read_text()


def test_split_top_gives_each_block_its_supply():
    text = vcobench.split_top(TOP)
    assert ".subckt vco_split vdd_bias vdd_ota vdd_core vdd_converter vdd_start vss vctrl iref clk_out" in text
    assert "xcore vdd_core vss vbp vbn rep" in text
    assert "xd2s vdd_converter vss ph3p ph3n vbn hold clk_out vco_d2s" in text
    assert "xstart vdd_start vss ph0p ph0n ph2p ph2n ph3p ph3n hold vco_start" in text
    assert " vdd " not in text.replace("vdd_", "")


def test_split_top_finds_a_new_block_by_itself():
    top = TOP.replace(".ends vco", "xstart vdd vss ph0p ph0n hold vco_start\n.ends vco")
    assert vcobench.block_supplies(top)["xstart"] == "vdd_start"
    text = vcobench.split_top(top)
    assert ".subckt vco_split vdd_bias vdd_ota vdd_core vdd_converter vdd_start vss" in text
    assert "xstart vdd_start vss ph0p ph0n hold vco_start" in text


def test_power_reads_every_block_it_is_given(corner):
    corner.setattr(vcobench, "simulate", fake(tuning_curve, current=-1.3e-3))

    def with_start(label, control, volts):
        time, clock, blocks = fake_blocks(label, control, volts)
        return time, clock, {**blocks, "start": numpy.full_like(time, 5e-6)}

    corner.setattr(vcobench, "simulate_by_block", with_start)
    figures = vcobench.power_bench()
    assert figures["idd_start_ua"] == pytest.approx(5, rel=1e-6)
    assert figures["idd_blocks_ma"] == pytest.approx(1.304, rel=1e-6)


def test_split_top_refuses_a_block_off_vdd():
    with pytest.raises(vcobench.SimulationFailed):
        vcobench.split_top(TOP.replace("xota vdd vss", "xota vss vdd"))
    with pytest.raises(vcobench.SimulationFailed):
        vcobench.split_top(TOP.replace(".ends vco", "xstart vss vdd hold vco_start\n.ends vco"))


def test_split_top_refuses_a_top_without_its_blocks():
    with pytest.raises(vcobench.SimulationFailed):
        vcobench.split_top("\n".join(line for line in TOP.splitlines() if not line.startswith("xd2s")))


def test_quiet_reads_the_start_circuit_and_counts_its_kicks(corner):
    def simulate_by_block(label, control, volts, nodes=()):
        time, clock = square(tuning_curve(control, volts), 0.5, volts)
        kick = numpy.where((time > 10e-9) & (time < 12e-9) & (label == "quiet_vdd"), volts, 0.0)
        blocks = {block: numpy.full_like(time, 2e-9 if label == "quiet_lo" else 5e-9) for block in BLOCK_CURRENTS}
        return time, clock, blocks, {"xvco.xstart.kick": kick}

    corner.setattr(vcobench, "simulate_by_block", simulate_by_block)
    figures = vcobench.quiet_bench()
    assert figures["kicks_lo"] == 0 and figures["kicks_vdd"] == 1 and figures["kicks"] == 1
    assert figures["idd_start_lo_ua"] == pytest.approx(0.002, rel=1e-6)
    assert figures["idd_start_ua"] == pytest.approx(0.005, rel=1e-6)
