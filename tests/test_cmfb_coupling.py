"""scripts/cmfb_coupling.py on small netlists: tests/cases/cmfb_coupling/balanced.spice (every
coupling within the limits; P2->VCTRL in two C lines, 0.10 + 0.05 fF) and copies of it with one
value changed here: a phase over its limit, unequal output couplings in both orders, a garbled
line, a missing port or node, a missing file."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cmfb_coupling.py")
CASE = os.path.join(ROOT, "tests", "cases", "cmfb_coupling", "balanced.spice")


def run(path):
    out = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    return out.returncode, out.stdout


def variant(tmp_path, old, new):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "v.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def row(stdout, net):
    for line in stdout.splitlines():
        if line.split() and line.split()[0] == net:
            return [float(v) for v in line.split()[1:]]
    raise AssertionError("no row for %s in %r" % (net, stdout))


def test_balanced_known_values():
    rc, out = run(CASE)
    assert rc == 0, out
    p1, p1d, p2, p2d, outp, outn = row(out, "XOTA_VCTRL")
    assert (p1, p1d, p2, p2d) == (0.0, 0.0, 0.15, 0.0)    # both C lines, either node order
    assert (outp, outn) == (2.0, 2.08)                     # 3.8 % apart: equal
    assert row(out, "XOTA_X0_AP")[0] == 0.12
    assert row(out, "XOTA_X0_BN")[1] == 0.02
    assert "all within the limits" in out


def test_phase_over_limit(tmp_path):
    rc, out = run(variant(tmp_path, "Cw1 xota_vctrl P2 5e-17", "Cw1 xota_vctrl P2 1.5e-16"))
    assert rc == 1 and "FAIL P2 -> XOTA_VCTRL 0.250 fF" in out, out


def test_output_couplings_unequal_both_orders(tmp_path):
    for a, b in (("2.0e-15", "2.2e-15"), ("2.2e-15", "2.0e-15")):
        text = open(CASE).read().replace("Cw4 OUTP xota_vctrl 2.0e-15", "Cw4 OUTP xota_vctrl " + a)
        text = text.replace("Cw5 OUTN xota_vctrl 2.08e-15", "Cw5 OUTN xota_vctrl " + b)
        path = tmp_path / ("u%s.spice" % a)
        path.write_text(text)
        rc, out = run(str(path))
        assert rc == 1 and "not equal" in out, out


def test_pair_not_mirrored_both_orders(tmp_path):
    for old, new in (("Cw7 OUTN xota_x0_an 2.25e-15", "Cw7 OUTN xota_x0_an 2.5e-15"),
                     ("Cw6 OUTP xota_x0_ap 2.2e-15", "Cw6 OUTP xota_x0_ap 2.5e-15")):
        rc, out = run(variant(tmp_path, old, new))
        assert rc == 1 and "not mirrored" in out, out
    # 0.004 fF apart (6 %) is within the 0.01 fF floor; 0.03 fF apart is not
    rc, out = run(variant(tmp_path, "Cw9 OUTP xota_x0_an 6.1e-17", "Cw9 OUTP xota_x0_an 3.5e-17"))
    assert rc == 1 and "OUTN -> XOTA_X0_AP 0.065 fF" in out, out


def test_garbled_and_missing_inputs_fail(tmp_path):
    assert run(variant(tmp_path, "Cw5 OUTN xota_vctrl 2.08e-15", "Cw5 OUTN xota_vctrl 2.08f"))[0] == 2
    assert run(variant(tmp_path, "Cw5 OUTN xota_vctrl 2.08e-15", "Cw5 OUTN xota_vctrl"))[0] == 2
    assert run(variant(tmp_path, " P1D P2 P2D", " P2 P2D"))[0] == 2
    assert run(variant(tmp_path, ".subckt gailad_integ1", "* no subckt"))[0] == 2
    rc, out = run(variant(tmp_path, "xota_x0_bn", "xota_x0_zz"))
    assert rc == 2 and "CMFB nodes" in out, out
    assert run(str(tmp_path / "none.spice"))[0] == 2
