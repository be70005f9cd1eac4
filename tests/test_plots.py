# ----------------------------------------------------------------------------
# test_plots.py   Datasheet plots refuse missing and garbled inputs
# ----------------------------------------------------------------------------
import math

import gdstk
import numpy as np
import pytest

from uplink import plots

CORNERS = ("tt_1v80_27C", "ss_1v70_0C", "ff_1v90_70C")
SAMPLES = 2
SPEC    = "build/signoff/upconverter/spec"
PNGS    = ("conversion_gain", "carrier_leakage", "output_compression", "wake", *(f"{block}_layout" for block in plots.DRAWN_BLOCKS))

LIMITS = f"""
[[corner]]
name = "{CORNERS[0]}"
[[corner]]
name = "{CORNERS[1]}"
[[corner]]
name = "{CORNERS[2]}"

[[spec]]
name = "conversion_gain"
min  = 3.0
[[spec]]
name    = "carrier_leakage"
max     = -30.0
samples = {SAMPLES}
[[spec]]
name = "carrier_leakage_stretch"
max  = -40.0
[[spec]]
name = "output_p1db"
min  = -12.0
[[spec]]
name = "wake_time"
max  = 2.0
"""


def write_values(path):
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for frequency in plots.F_RF:
            lines.append(f"conversion_gain,{corner} f_rf={frequency:.1f},9.0,dB,schematic")
        for row, value in (("carrier_leakage_untrimmed", -35.0), ("carrier_leakage", -45.0)):
            lines += [f"{row},{corner} sample {sample},{value},dBc,schematic" for sample in range(1, SAMPLES + 1)]
    path.write_text("\n".join(lines) + "\n")


def write_wake(path):
    time = np.arange(0, 1.2e-6, 0.1e-9)
    vout = np.where(time > 0.2e-6, 0.2, 0.0) * np.sin(2 * math.pi * 836e6 * time)
    path.write_text("time vout\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, vout)))


def write_layout(path, name):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (10, 20), layer=68, datatype=20))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))


@pytest.fixture
def run(tmp_path, monkeypatch):
    root = tmp_path / "run"
    spec = root / SPEC
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "upconverter.limits.toml").write_text(LIMITS)
    spec.mkdir(parents=True)
    write_values(spec / "values.csv")
    for corner in CORNERS:
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "model_sweep.csv").write_text("if_available_dbm,output_dbm\n-30,-21\n-20,-11\n")
        (spec / "model" / corner / "transistor_points.csv").write_text("if_available_dbm,output_dbm\n-25,-16.1\n")
        (spec / "wake" / corner).mkdir(parents=True)
        write_wake(spec / "wake" / corner / "wake.txt")
    (root / "build" / "gds").mkdir(parents=True)
    for block in plots.DRAWN_BLOCKS:
        write_layout(root / "build" / "gds" / f"{block}.gds", block)
    monkeypatch.setattr(plots, "run_commit", lambda root: "abc1234")
    return root


def make_plots(run, monkeypatch, capsys):
    out = run.parent / "plots"
    monkeypatch.setattr("sys.argv", ["plots", str(run), str(out)])
    status = plots.main()
    written = sorted(path.stem for path in out.glob("*.png")) if out.is_dir() else []
    return status, capsys.readouterr().err, written


def test_complete_run_makes_every_plot(run, monkeypatch, capsys):
    status, error, written = make_plots(run, monkeypatch, capsys)
    assert status == 0, error
    assert written == sorted(PNGS)


@pytest.mark.parametrize("name", [
    f"{SPEC}/values.csv",
    f"{SPEC}/wake/ss_1v70_0C/wake.txt",
    f"{SPEC}/model/ff_1v90_70C/model_sweep.csv",
    f"{SPEC}/model/tt_1v80_27C/transistor_points.csv",
    "build/gds/gilbert_core.gds",
    "signoff/upconverter.limits.toml",
])
def test_missing_file_fails(run, monkeypatch, capsys, name):
    (run / name).unlink()
    status, error, written = make_plots(run, monkeypatch, capsys)
    assert status == 1
    assert name in error
    assert written == []


def test_garbled_values_line_fails(run, monkeypatch, capsys):
    path = run / SPEC / "values.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(",9.0,", ",9.O,")
    path.write_text("\n".join(lines) + "\n")
    status, error, written = make_plots(run, monkeypatch, capsys)
    assert status == 1
    assert "values.csv:3" in error
    assert written == []


def test_short_level_line_fails(run, monkeypatch, capsys):
    path = run / SPEC / "model" / "ss_1v70_0C" / "model_sweep.csv"
    path.write_text("if_available_dbm,output_dbm\n-30,-21\n-20\n")
    status, error, written = make_plots(run, monkeypatch, capsys)
    assert status == 1
    assert "model_sweep.csv:3" in error


def test_missing_column_fails(run, monkeypatch, capsys):
    path = run / SPEC / "model" / "tt_1v80_27C" / "transistor_points.csv"
    path.write_text("if_available_dbm,output\n-25,-16.1\n")
    status, error, written = make_plots(run, monkeypatch, capsys)
    assert status == 1
    assert "output_dbm" in error


def test_missing_sample_fails(run, monkeypatch, capsys):
    path = run / SPEC / "values.csv"
    dropped = "carrier_leakage,ff_1v90_70C sample 2,-45.0,dBc,schematic"
    lines = [line for line in path.read_text().splitlines() if line != dropped]
    path.write_text("\n".join(lines) + "\n")
    status, error, written = make_plots(run, monkeypatch, capsys)
    assert status == 1
    assert "sample 2" in error


def test_folder_without_commit_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.run_commit(tmp_path)
