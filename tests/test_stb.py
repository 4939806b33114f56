import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from loop import phase_margin  # noqa: E402

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
FREQUENCY = numpy.logspace(3, 10, 281)
WIRE = 4e-15  # the bench's own estimate on rep


def run_stb(tmp_path, source):
    title, body = (ROOT / "benches/stb.sp").read_text().split("\n", 1)
    stand_in = (ROOT / "tests/cases/stb_known.spice").read_text().replace("RSOURCE", source)
    header = "\n".join([
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        ".param vdd=1.2 vctrl_lo=0.2 vctrl_mid=0.5 vctrl_hi=0.85 iref=2e-05",
    ])
    for name in ("sources.sp", "fixture.sp"):
        (tmp_path / name).write_text((ROOT / "benches" / name).read_text())
    wires = (ROOT / "spice/vco_wires.sp").read_text()
    (tmp_path / "deck.sp").write_text("\n".join([title, header, stand_in, wires, body]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    post = subprocess.run([sys.executable, str(ROOT / "benches/post.py"), "stb"], capture_output=True, text=True,
                          env=environment, timeout=60)
    assert post.returncode == 0, post.stdout + post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines() if " = " in line)
    return {name: float(value) for name, value in figures.items()}


def expected(source):
    """Margin and crossover of T = 100 / (1 + s 10k 1p) x Zload / (R + Zload), Zload the OTA input and the wire."""
    s = 2j * numpy.pi * FREQUENCY
    load = 1 / (s * (1e-12 + WIRE))
    loop = 100 / (1 + s * 10e3 * 1e-12) * load / (float(source) + load)
    return phase_margin(FREQUENCY, 20 * numpy.log10(abs(loop)), numpy.degrees(numpy.unwrap(numpy.angle(loop))))


@pytest.mark.parametrize("source", ["200", "1000"])
def test_replica_loop_margin_has_a_known_answer(tmp_path, source):
    figures = run_stb(tmp_path, source)
    margin, crossover = expected(source)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["f_unity_lo_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)
