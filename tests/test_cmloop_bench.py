# ----------------------------------------------------------------------------
# test_cmloop_bench.py   IF common-mode loop bench refuses a dead regulator
# ----------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uplink.header import header

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ("bias_gm", "lo_balun", "gilbert_core", "offset_dac", "output_stage")
FAILING = -99.0

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_cmloop(tmp_path, edit_deck=lambda deck: deck, edit_bias=lambda text: text):
    deck = edit_deck((ROOT / "benches" / "cmloop.sp").read_text())
    bias = tmp_path / "bias_gm.spice"
    bias.write_text(edit_bias((ROOT / "circuits" / "bias_gm.spice").read_text()))
    cells = [str(bias)] + [f"{ROOT}/circuits/{block}.spice" for block in BLOCKS[1:]]
    lines = [deck.splitlines()[0], header(), ".option reltol=1e-4 method=gear"]
    lines += [f".include {cell}" for cell in cells]
    lines += deck.splitlines()[1:]
    path = tmp_path / "cmloop.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    assert "phase_margin_deg" in figures, result.stdout[-2000:]
    return figures


SOURCES = ("floating", "c1000", "c1500", "c2200")


def test_running_regulator_gives_a_real_margin(tmp_path):
    figures = run_cmloop(tmp_path)
    for source in SOURCES:
        assert 0 < figures[f"phase_margin_{source}_deg"] < 180
        assert figures[f"crossover_{source}_mhz"] > 0.1
    assert figures["phase_margin_deg"] == min(figures[f"phase_margin_{source}_deg"] for source in SOURCES)


def test_macro_held_off_prints_the_failing_value(tmp_path):
    def hold_off(deck):
        edited = deck.replace("ven     en  0 {vdd}", "ven     en  0 0")
        assert edited != deck
        return edited

    figures = run_cmloop(tmp_path, edit_deck=hold_off)
    assert figures["phase_margin_deg"] == FAILING


def test_pass_device_held_off_prints_the_failing_value(tmp_path):
    def gate_at_vdd(text):
        edited = re.sub(r"^(Xpass\s+vcm_if\s+)agate(\s)", r"\1vdd\2", text, flags=re.MULTILINE)
        assert edited != text
        return edited

    figures = run_cmloop(tmp_path, edit_bias=gate_at_vdd)
    for source in SOURCES:
        assert figures[f"phase_margin_{source}_deg"] == FAILING
    assert figures["phase_margin_deg"] == FAILING


def test_dead_nodeset_never_passes_quietly(tmp_path):
    def dead_nodeset(deck):
        dead = ".nodeset v(pgate)={vdd} v(xbias.ngate)=0 v(xbias.nbias)=0 v(vcm_if)=0 v(sense)=0 v(xbias.agate)={vdd}"
        edited = re.sub(r"^\.nodeset .*$", dead, deck, flags=re.MULTILINE)
        assert edited != deck
        return edited

    figures = run_cmloop(tmp_path, edit_deck=dead_nodeset)
    running = abs(figures["cm_vcm_error_floating_mv"]) < 50 and figures["cm_pass_floating_ua"] > 50
    assert running or figures["phase_margin_deg"] == FAILING
