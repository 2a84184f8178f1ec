"""scripts/layout_margins.py on small GDS files made here: shapes at a rule's limit, just over it,
the worst of several in both orders, runs too short to count, and files it can't read.

The GDS files are written and measured with the klayout module of $PYTHON_EXE (default
/opt/eda/bin/python3); without it these tests fail.
"""
import json
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCRIPT = os.path.join(ROOT, "scripts", "layout_margins.py")

WRITE = """
import json, sys
import klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("T")
for layer, dt, x1, y1, x2, y2 in json.loads(sys.argv[2]):
    top.shapes(ly.layer(layer, dt)).insert(db.DBox(x1, y1, x2, y2))
ly.write(sys.argv[1])
"""

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)


def gds(tmp_path, name, boxes):
    path = str(tmp_path / (name + ".gds"))
    subprocess.run([PY, "-c", WRITE, path, json.dumps([[*l, *b] for l, b in boxes])], check=True)
    return path


def run(path):
    out = subprocess.run([PY, SCRIPT, path], capture_output=True, text=True)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\S+)_margin_um = (-?[\d.]+)", out.stdout, re.M)}
    return out.returncode, figures, out


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)), (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def test_lu_b_at_the_limit_and_just_over(tmp_path):
    # tie at x 0..1; N+ from 11 to 21: its far corners are 20.0 um from the tie
    rc, fig, _ = run(gds(tmp_path, "at", tie(0, 0) + [(ACTIV, (11, 0, 21, 1))]))
    assert rc == 0 and abs(fig["lu_b"]) < 0.002
    rc, fig, _ = run(gds(tmp_path, "over", tie(0, 0) + [(ACTIV, (11, 0, 21.1, 1))]))
    assert rc == 1 and abs(fig["lu_b"] + 0.1) < 0.002


def test_lu_b_worst_of_two_in_both_orders(tmp_path):
    # N+ 15 um and 18 um from the tie, on either side in turn: the margin is 20 - 18
    a = tie(0, 0) + [(ACTIV, (10, 0, 16, 1)), (ACTIV, (-18, 0, -10, 1))]
    b = tie(0, 0) + [(ACTIV, (10, 0, 19, 1)), (ACTIV, (-15, 0, -10, 1))]
    for name, boxes in (("a", a), ("b", b)):
        rc, fig, _ = run(gds(tmp_path, name, boxes))
        assert rc == 0 and abs(fig["lu_b"] - 2.0) < 0.002, name


def test_lu_b_ignores_n_plus_in_a_well_and_fails_without_a_tie(tmp_path):
    rc, fig, _ = run(gds(tmp_path, "well", tie(0, 0) + [(ACTIV, (40, 0, 41, 1)), ((31, 0), (39, -1, 42, 2))]))
    assert rc == 0 and "lu_b" not in fig  # the only N+ is in a well: nothing to measure
    rc, fig, out = run(gds(tmp_path, "notie", [(ACTIV, (0, 0, 1, 1)), ((8, 0), (0, 0, 1, 1))]))
    assert rc == 1 and fig == {} and "no substrate tie" in out.stderr


def test_metal2_wide_space_at_the_limit_and_under(tmp_path):
    m2 = (10, 0)
    rc, fig, _ = run(gds(tmp_path, "at", [(m2, (0, 0, 0.5, 5)), (m2, (0.74, 0, 0.94, 5))]))
    assert rc == 0 and abs(fig["metal2_wide0.39_space"]) < 0.002
    rc, fig, _ = run(gds(tmp_path, "under", [(m2, (0, 0, 0.5, 5)), (m2, (0.73, 0, 0.93, 5))]))
    assert rc == 1 and abs(fig["metal2_wide0.39_space"] + 0.01) < 0.002


def test_worst_space_of_two_in_both_orders(tmp_path):
    m3 = (30, 0)
    for name, (left, right) in (("a", (0.30, 0.40)), ("b", (0.40, 0.30))):
        boxes = [(m3, (0, 0, 0.5, 5)), (m3, (-left - 0.2, 0, -left, 5)), (m3, (0.5 + right, 0, 0.7 + right, 5))]
        rc, fig, _ = run(gds(tmp_path, name, boxes))
        assert rc == 0 and abs(fig["metal3_wide0.39_space"] - 0.06) < 0.002, name


def test_narrow_line_or_short_run_is_not_judged(tmp_path):
    m2 = (10, 0)
    # 0.39 um is not wider than 0.39: the 0.21 um space is legal
    rc, fig, _ = run(gds(tmp_path, "narrow", [(m2, (0, 0, 0.39, 5)), (m2, (0.6, 0, 0.8, 5))]))
    assert rc == 0 and "metal2_wide0.39_space" not in fig
    # a run of exactly 1 um is not above 1 um
    rc, fig, _ = run(gds(tmp_path, "short", [(m2, (0, 0, 0.5, 5)), (m2, (0.72, 2, 0.92, 3))]))
    assert rc == 0 and "metal2_wide0.39_space" not in fig


def test_metal1_wide10_class_and_topmetal2(tmp_path):
    rc, fig, _ = run(gds(tmp_path, "m1", [((8, 0), (0, 0, 0.4, 3)), ((8, 0), (0.62, 0, 0.8, 3))]))
    assert rc == 0 and abs(fig["metal1_wide0.3_space"]) < 0.002
    # Metal4: 12 um wide, 20 um run, 0.5 um away: the 0.6 um rule is broken by 0.1
    rc, fig, _ = run(gds(tmp_path, "m4", [((50, 0), (0, 0, 12, 20)), ((50, 0), (12.5, 0, 13, 20))]))
    assert rc == 1 and abs(fig["metal4_wide10_space"] + 0.1) < 0.002
    # TopMetal2: 6 um wide, 60 um run, 5 um away: at the limit; a 40 um run is not judged
    rc, fig, _ = run(gds(tmp_path, "tm2", [((134, 0), (0, 0, 6, 60)), ((134, 0), (11, 0, 13, 60))]))
    assert rc == 0 and abs(fig["topmetal2_wide5_space"]) < 0.002
    rc, fig, _ = run(gds(tmp_path, "tm2s", [((134, 0), (0, 0, 6, 60)), ((134, 0), (11, 10, 13, 50))]))
    assert rc == 0 and "topmetal2_wide5_space" not in fig


def test_garbled_and_missing_files_fail(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    rc, fig, _ = run(str(bad))
    assert rc == 1 and fig == {}
    rc, fig, _ = run(str(tmp_path / "missing.gds"))
    assert rc == 1 and fig == {}
