"""scripts/bench_minutes.py on made-up run folders with known file times."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_minutes  # noqa: E402


def make_run(path, start, end, middle=None):
    os.makedirs(path)
    for name, t in (("run.sp", start), ("run.log", end), ("cells.spice", middle or start)):
        f = os.path.join(path, name)
        open(f, "w").write("x")
        os.utime(f, (t, t))


def test_known_minutes(tmp_path):
    spec = tmp_path / "spec"
    make_run(str(spec / "whole" / "tt"), 1000.0, 1000.0 + 600.0, 1100.0)
    make_run(str(spec / "whole" / "ss_cold"), 2000.0, 2000.0 + 300.0)
    make_run(str(spec / "ac" / "tt"), 5000.0, 5000.0 + 120.0)
    t = bench_minutes.bench_minutes(str(spec))
    assert sorted(t["whole"]) == pytest.approx([5.0, 10.0])
    assert t["ac"] == pytest.approx([2.0])


def test_longest_in_either_order(tmp_path):
    spec = tmp_path / "spec"
    make_run(str(spec / "b" / "r1"), 0.0, 60.0)
    make_run(str(spec / "b" / "r2"), 0.0, 180.0)
    assert max(bench_minutes.bench_minutes(str(spec))["b"]) == pytest.approx(3.0)
    spec2 = tmp_path / "spec2"
    make_run(str(spec2 / "b" / "r1"), 0.0, 180.0)
    make_run(str(spec2 / "b" / "r2"), 0.0, 60.0)
    assert max(bench_minutes.bench_minutes(str(spec2))["b"]) == pytest.approx(3.0)


def test_link_to_an_older_file_is_not_the_run(tmp_path):
    # the whole bench's folder links the logic's image, built long before the run began
    old = tmp_path / "image.vvp"
    old.write_text("x")
    os.utime(old, (10.0, 10.0))
    spec = tmp_path / "spec"
    make_run(str(spec / "whole" / "tt"), 4000.0, 4000.0 + 720.0)
    os.symlink(str(old), str(spec / "whole" / "tt" / "cosim1"))
    assert bench_minutes.bench_minutes(str(spec))["whole"] == pytest.approx([12.0])


def test_missing_or_empty_fails(tmp_path):
    with pytest.raises(ValueError):
        bench_minutes.bench_minutes(str(tmp_path / "nothing"))
    os.makedirs(tmp_path / "spec" / "b" / "r1")
    with pytest.raises(ValueError):
        bench_minutes.bench_minutes(str(tmp_path / "spec"))
