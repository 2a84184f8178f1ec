"""scripts/pn_wiring.py on a small netlist written here (values as Magic writes them): every pair's sum of C lines (either node
order, continuation lines, a net named by its last part), the 2 % limit on either side of it, a
missing net, a garbled line."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "pn_wiring.py")

BASE = """* two halves
.subckt gailad_ota INP INN OUTP OUTN VSS
C0 INP VSS 10e-15
C1 VSS INN 10.1e-15
C2 x0_fn x0_fp 2e-15
C3 x0_fn VSS 8e-15
C4 x0_fp VSS
+ 8.1e-15
C5 x0_gn VSS 5e-15
C6 x0_gp VSS 5e-15
C7 x0_dn VSS 4e-15
C8 x0_dp VSS 4e-15
C9 OUTP x0_ap 1e-15
C10 OUTN x0_an 1e-15
C11 x0_bp VSS 1e-15
C12 x0_bn VSS 1e-15
.ends
"""


def run(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    out = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    return out.returncode, out.stdout


def pair(stdout, p):
    for line in stdout.splitlines():
        w = line.split()
        if w and w[0] == p:
            return float(w[1]), float(w[3]), float(w[4])
    raise AssertionError("no row %s in %r" % (p, stdout))


def test_known_sums(tmp_path):
    rc, out = run(tmp_path, BASE)
    assert rc == 0, out
    assert pair(out, "INP") == (10.0, 10.1, 1.0)       # 0.1 over the smaller 10.0
    assert pair(out, "FN")[:2] == (10.0, 10.1)         # the FN-FP capacitor counts for both
    assert pair(out, "OUTP")[:2] == (1.0, 1.0)
    assert "every pair within 2 %" in out


def test_over_the_limit_either_side(tmp_path):
    rc, out = run(tmp_path, BASE.replace("C7 x0_dn VSS 4e-15", "C7 x0_dn VSS 4.1e-15"))
    assert rc == 1 and "FAIL DN/DP 2.50 % apart" in out
    rc, out = run(tmp_path, BASE.replace("C8 x0_dp VSS 4e-15", "C8 x0_dp VSS 4.07e-15"))
    assert rc == 0, out                                # 1.75 % is within


def test_missing_net_and_garbled_line(tmp_path):
    rc, out = run(tmp_path, BASE.replace("C12 x0_bn VSS 1e-15\n", ""))
    assert rc == 2 and "no net BN" in out
    rc, out = run(tmp_path, BASE.replace("C5 x0_gn VSS 5e-15", "C5 x0_gn VSS five"))
    assert rc == 2 and "unparsed value" in out
