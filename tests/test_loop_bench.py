# ----------------------------------------------------------------------------
# test_loop_bench.py   Loop bench refuses a bias at zero current
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uplink.header import header

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_loop(tmp_path, edit):
    deck = (ROOT / "benches" / "loop.sp").read_text()
    body = edit(deck)
    text = "\n".join([deck.splitlines()[0], header(), f".include {ROOT}/circuits/bias_gm.spice", *body.splitlines()[1:]])
    path = tmp_path / "loop.sp"
    path.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert "peak_gain_db" in figures, result.stdout[-2000:]
    return float(figures["peak_gain_db"]), float(figures["loop_iref_ua"])


def test_running_bias_gives_a_real_loop_gain(tmp_path):
    gain, iref = run_loop(tmp_path, lambda deck: deck)
    assert iref > 10
    assert -40 < gain < 0


def test_bias_held_off_prints_the_failing_value(tmp_path):
    def hold_off(deck):
        deck = deck.replace("ven     en 0 {vdd}", "ven     en 0 0").replace("venb    enb 0 0", "venb    enb 0 {vdd}")
        assert "ven     en 0 0" in deck
        return deck

    gain, iref = run_loop(tmp_path, hold_off)
    assert gain == 99


def test_zero_current_nodeset_never_passes_quietly(tmp_path):
    def zero_nodeset(deck):
        edited = re.sub(r"^\.nodeset .*$", ".nodeset v(gate_out)={vdd} v(gate_in)={vdd} v(xbias.ngate)=0", deck, flags=re.MULTILINE)
        assert edited != deck
        return edited

    gain, iref = run_loop(tmp_path, zero_nodeset)
    assert (iref >= 10 and gain <= -3) or gain == 99
