# ----------------------------------------------------------------------------
# test_cputime.py   Bench run times from run folders
# ----------------------------------------------------------------------------
import os

from uplink import cputime


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_runs_are_summed_per_bench(tmp_path, monkeypatch, capsys):
    make_run(tmp_path / "gain" / "tt", 1000.0, 1060.0)
    make_run(tmp_path / "gain" / "ss", 2000.0, 2030.0)
    make_run(tmp_path / "loop" / "tt", 500.0, 502.0)
    monkeypatch.setattr("sys.argv", ["cputime", str(tmp_path)])
    assert cputime.main() == 0
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[1:]}
    assert rows["gain"] == ["2", "90"]
    assert rows["loop"] == ["1", "2"]
    assert rows["total"] == ["92"]


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cputime", str(tmp_path / "absent")])
    assert cputime.main() == 1


def test_run_with_one_file_fails(tmp_path, monkeypatch):
    (tmp_path / "gain" / "tt").mkdir(parents=True)
    (tmp_path / "gain" / "tt" / "run.sp").write_text("x\n")
    monkeypatch.setattr("sys.argv", ["cputime", str(tmp_path)])
    assert cputime.main() == 1
