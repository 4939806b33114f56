import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
FIGURE = re.compile(r"^bias_shift_pct = (\S+)", re.M)


def run_deck(tmp_path, sink="10u", low=1.0, mid=2.0, top=5.0):
    stand_in = (ROOT / "tests/cases/bias_supply_known.sp").read_text()
    stand_in = stand_in.replace("SINK", sink).replace("SHIFT_LOW", repr(low)).replace("SHIFT_MID", repr(mid))
    stand_in = stand_in.replace("SHIFT_TOP", repr(top))
    title, body = (ROOT / "benches/bias_supply.sp").read_text().split("\n", 1)
    header = "\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2 vdd_lo=1.08 vdd_hi=1.32 iref=2e-05",
    ])
    (tmp_path / "deck.sp").write_text("\n".join([title, header, stand_in, body]))
    (tmp_path / ".spiceinit").write_text(f"osdi '{MODELS}/osdi/psp103.osdi'\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = FIGURE.findall(done.stdout)
    return float(found[-1]) if found else None


def test_known_shift_at_mid_control(tmp_path):
    assert run_deck(tmp_path) == pytest.approx(2.0, rel=0.02)


def test_worst_control_picked_in_either_order(tmp_path):
    assert run_deck(tmp_path, low=3.0, mid=1.0) == pytest.approx(3.0, rel=0.02)


def test_shift_falling_with_supply_reads_positive(tmp_path):
    assert run_deck(tmp_path, low=-1.0, mid=-2.0, top=-5.0) == pytest.approx(2.0, rel=0.02)


def test_top_of_range_is_left_out(tmp_path):
    assert run_deck(tmp_path, top=9.0) == pytest.approx(2.0, rel=0.02)


def test_bias_that_sinks_nothing_gives_no_figure(tmp_path):
    assert run_deck(tmp_path, sink="0") is None
