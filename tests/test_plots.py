"""scripts/plots.py: each plot fails on a missing input and writes nothing; the hooks for the model.

The response and calibration plots read the ac and whole benches' data through benches/measure.py,
whose own tests are tests/test_measure.py; the plots from real runs are made by hand (docs/datasheet.md
names the runs), not here.
"""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "plots")
SCRIPT = os.path.join(ROOT, "scripts", "plots.py")


def plot(*args, out):
    return subprocess.run([sys.executable, SCRIPT, "--out", str(out), *args], capture_output=True, text=True)


def test_sfdr_hook_writes_a_small_plot(tmp_path):
    out = tmp_path / "sfdr.png"
    r = plot("sfdr", "case", os.path.join(CASE, "sfdr"), out=out)
    assert r.returncode == 0, r.stderr
    assert 0 < out.stat().st_size < 60 * 1024


def test_sfdr_without_spectrum_fails(tmp_path):
    d = tmp_path / "sfdr"
    shutil.copytree(os.path.join(CASE, "sfdr"), d)
    (d / "sfdr_spectrum.txt").unlink()
    out = tmp_path / "sfdr.png"
    r = plot("sfdr", "case", str(d), out=out)
    assert r.returncode == 1 and "sfdr_spectrum.txt: missing" in r.stderr
    assert not out.exists()


def test_sfdr_garbled_spectrum_fails(tmp_path):
    d = tmp_path / "sfdr"
    shutil.copytree(os.path.join(CASE, "sfdr"), d)
    (d / "sfdr_spectrum.txt").write_text("100000 0.0 1\n200000 -72\n")
    out = tmp_path / "sfdr.png"
    r = plot("sfdr", "case", str(d), out=out)
    assert r.returncode == 1 and not out.exists()


def test_sfdr_without_its_figure_fails(tmp_path):
    d = tmp_path / "sfdr"
    shutil.copytree(os.path.join(CASE, "sfdr"), d)
    (d / "command.log").write_text("simulated: model\n")
    r = plot("sfdr", "case", str(d), out=tmp_path / "sfdr.png")
    assert r.returncode == 1 and "sfdr_db" in r.stderr


def test_response_missing_ac_folder_fails(tmp_path):
    out = tmp_path / "response.png"
    r = plot("response", "case", str(tmp_path / "nofolder"), out=out)
    assert r.returncode == 1 and "no such run folder" in r.stderr
    assert not out.exists()


def test_response_ac_folder_without_data_fails(tmp_path):
    d = tmp_path / "tt"
    d.mkdir()
    (d / "run.sp").write_text("* empty deck\n.param vddh=3.3\n")
    out = tmp_path / "response.png"
    r = plot("response", "case", str(d), out=out)
    assert r.returncode == 1 and not out.exists()


def test_calibration_missing_folder_fails(tmp_path):
    out = tmp_path / "calibration.png"
    r = plot("calibration", "case", str(tmp_path / "nofolder"), out=out)
    assert r.returncode == 1 and not out.exists()


def test_model_hook_refuses_a_bench_without_its_figures():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    import plots
    try:
        plots.model_points(os.path.join(CASE, "model"))
    except plots.PlotError as e:
        assert "gain_100k_model_db" in str(e)
    else:
        raise AssertionError("the model hook took a folder without its figures")
