#!/usr/bin/env python3
"""gailad noise bench (command): differential output noise, DC to 1 MHz, an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
clocked filter is estimated from three parts, each printed, and their root sum of squares:

  ktc   kT/C of the seven switched sampling branches: 4kT/C_u a period each (differential), shaped
        by the path from its integrator to OUT (design/ladder.py). C_u is read from the netlist: the
        integrators' cap_cmim units are counted and their size measured in an .ac run at this
        corner.
  ota   each OTA's .noise frozen in its transfer and its hold phase (feedback and loads of that
        phase), integrated over 10 Hz..10 GHz: (1 - beta) of the transfer-phase noise stays in its
        integrator's state; every branch that samples an OTA's output takes that phase's full noise
        as a sampled input of its integrator; OUT takes INTEG3's hold-phase noise (the next stage
        reads it in phi2). Correlations between these are neglected.
  dac   the trim DAC's differential current noise (.noise at mid-code), into INTEG1's summing
        nodes: integrated over each period and shaped to OUT. In .noise the clocks are frozen, so
        the DAC's switched-capacitor reference is replaced by its equivalent resistor
        1/(C_ref f_s) in this deck only (the reference current then flows as in operation).

Fixtures of this bench only (not in the IP): an ideal 10 uA bias sink (its noise is common mode to
the OTA's halves), an ideal common-mode loop holding the OTA's CMFB node (differential noise does
not pass through it), 1 MH inductors giving the summing nodes a DC path. A poly-resistor check runs
first: an rppd must show 4kTR in .noise, or the figure is not trusted.

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; exits 1, printing no figure, when
a simulation or a reading fails.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import ladder  # noqa: E402

KB = 1.380649e-23
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class NoiseError(Exception):
    pass


def env(name):
    v = os.environ.get(name, "")
    if not v:
        raise NoiseError("$%s is not set (run through signoff)" % name)
    return v


def spiceinit(workdir):
    pdk = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for o in OSDI:
        path = os.path.join(pdk, o)
        if not os.path.isfile(path):
            raise NoiseError("missing %s" % path)
        lines.append("osdi %s" % path)
    open(os.path.join(workdir, ".spiceinit"), "w").write("\n".join(lines) + "\n")


def run_deck(workdir, name, body, timeout=600):
    deck = os.path.join(workdir, name + ".sp")
    text = "* gailad noise bench: %s\n.include %s\n.include %s\n%s\n.end\n" % (
        name, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), body)
    open(deck, "w").write(text)
    r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    log = r.stdout + r.stderr
    open(os.path.join(workdir, name + ".log"), "w").write(log)
    if r.returncode != 0 or re.search(r"^(Error|.*fatal)", log, re.M | re.I):
        raise NoiseError("ngspice failed on %s (see %s.log)" % (name, name))
    return log


def value(log, name):
    m = re.findall(r"^%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), log, re.M)
    if len(m) != 1:
        raise NoiseError("expected one value of %s in the log, found %d" % (name, len(m)))
    v = float(m[0])
    if not math.isfinite(v):
        raise NoiseError("%s is not finite" % name)
    return v


# ---------------------------------------------------------------- netlist reading

CAP = re.compile(r"^\s*x\S+\s+\S+\s+\S+\s+cap_cmim\s+(.*)$", re.I)


def cap_units(path):
    """Every cap_cmim instance in a file: list of (w, l) in metres."""
    if not os.path.isfile(path):
        raise NoiseError("missing %s" % path)
    out = []
    for line in open(path):
        m = CAP.match(line)
        if not m:
            continue
        kw = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+u?)", m.group(1)))
        try:
            w = float(kw["w"].rstrip("u")) * (1e-6 if kw["w"].endswith("u") else 1.0)
            ln = float(kw["l"].rstrip("u")) * (1e-6 if kw["l"].endswith("u") else 1.0)
        except (KeyError, ValueError):
            raise NoiseError("cap_cmim without readable w and l in %s: %s" % (path, line.strip()))
        out.append((w, ln))
    return out


def integrator_units():
    """Units per integrator, all of one size, and that size; checked against the ladder's counts."""
    units = ladder.drawn_units()
    cu = ladder.CU_UNITS
    expect = {1: 2 * (units[0] + 3 * cu), 2: 2 * (units[1] + 2 * cu), 3: 2 * (units[2] + 2 * cu)}
    size = None
    for k in (1, 2, 3):
        caps = cap_units(os.path.join(ROOT, "cells", "gailad_integ%d.sp" % k))
        if not caps:
            raise NoiseError("no cap_cmim units in gailad_integ%d" % k)
        for c in caps:
            if size is None:
                size = c
            if abs(c[0] - size[0]) > 1e-9 or abs(c[1] - size[1]) > 1e-9:
                raise NoiseError("gailad_integ%d has a capacitor that is not the unit: %s" % (k, c))
        if len(caps) != expect[k]:
            raise NoiseError("gailad_integ%d has %d units, the ladder needs %d" % (k, len(caps), expect[k]))
    return size


# ---------------------------------------------------------------- decks

def measure_unit(workdir, size):
    body = """vt t 0 dc 0 ac 1
xu t 0 cap_cmim w=%gu l=%gu
.control
ac lin 1 1Meg 1Meg
let c = abs(i(vt))/(2*pi*1e6)
print c
.endc
""" % (size[0] * 1e6, size[1] * 1e6)
    c = value(run_deck(workdir, "unit_cap", body), "c")
    if not 5e-15 < c < 200e-15:
        raise NoiseError("unit capacitor reads %.3g F" % c)
    return c


def check_resistor_noise(workdir, temp_c):
    body = """ib 0 b dc 1u ac 1
xr b 0 0 rppd w=1u l=20u b=0
.control
op
let r = v(b)/1u
print r
noise v(b) ib lin 2 1Meg 2Meg
setplot noise1
let s = onoise_spectrum[0]
print s
.endc
"""
    log = run_deck(workdir, "rppd_noise", body)
    r, s = value(log, "r"), value(log, "s")
    want = math.sqrt(4 * KB * (temp_c + 273.15) * r)
    if not 0.7 < s / want < 1.5:
        raise NoiseError("rppd shows %.3g V/rtHz in .noise, 4kTR gives %.3g: the noise figure would not be trusted" % (s, want))
    return s / want


OTA_CFG = {
    # integrator: (C_int units, units from OUT to the summing node besides C_int (delay-free branch),
    #              sampling units from the summing node to AC ground in the transfer phase,
    #              load units at each output in the transfer phase, in the hold phase, extra load F)
    1: (16, 0, 15, 5, 5, 0.0),
    2: (32, 0, 10, 10, 0, 0.0),
    3: (16, 5, 5, 5, 0, 1e-12),
}


def beta(k):
    cint, cdf, cs = OTA_CFG[k][:3]
    return (cint + cdf) / (cint + cdf + cs)


def ota_noise(workdir, k, cu1, phase):
    """Integrated differential output noise (V rms, 10 Hz..10 GHz) of OTA k frozen in one phase."""
    cint, cdf, cs, cl_t, cl_h, cx = OTA_CFG[k]
    if phase == "transfer":
        cf, cs_, cl = (cint + cdf) * cu1, cs * cu1, cl_t * cu1 + cx
    elif phase == "hold":
        cf, cs_, cl = cint * cu1, 1e-18, cl_h * cu1 + cx
    else:
        raise NoiseError("phase must be transfer or hold")
    body = """vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vocm vocm 0 {vdd/2}
ib ibias 0 10u
* the OTA frozen in its transfer phase (its P1 pin high): INP = SUMN, INN = SUMP
xo sumn sump outp outn ibias vocm vddh 0 vdd vddh 0 vcs vcg gailad_ota_core
* ideal common-mode loop on the CMFB node (fixture)
bcm vcg 0 v = v(xo.vbn) + 5*((v(outp)+v(outn))/2 - {vdd/2})
rcs vcs 0 1G
* feedback and loads of the integrator in this phase
cfp outp sump %(cf)g
cfn outn sumn %(cf)g
csp sump sb %(cs)g
csn sumn 0 %(cs)g
clp outp 0 %(cl)g
cln outn 0 %(cl)g
vsb sb 0 dc 0 ac 1
* DC paths: the summing nodes sit VOCM - VCMI below the outputs
lfp outp fp 1e6
vfp fp sump {vdd/2 - vdd/4}
lfn outn fn 1e6
vfn fn sumn {vdd/2 - vdd/4}
.control
op
let vo = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
print vo vcm
noise v(outp,outn) vsb dec 20 10 10G
setplot noise2
let onoise = onoise_total
print onoise
.endc
""" % {"cf": cf, "cs": cs_, "cl": cl}
    log = run_deck(workdir, "ota%d_%s" % (k, phase), body)
    vo, vcm = value(log, "vo"), value(log, "vcm")
    vdd = float(env("SIGNOFF_VDD"))
    if abs(vo) > 0.01 or abs(vcm - vdd / 2) > 0.05:
        raise NoiseError("OTA %d operating point off: differential %.3g V, common mode %.3g V" % (k, vo, vcm))
    return value(log, "onoise")


def ota_injections(et, eh):
    """Where each OTA's settled noise goes (et: transfer phase, eh: hold phase; V rms by OTA).

    The charge left in an integrator's state is (1 - beta) of its OTA's settled output noise; a
    branch that samples an OTA's output takes the full noise of that phase; OUT is read in phi2,
    INTEG3's hold phase.
    """
    return [
        (0, ((1 - beta(1)) * et[1]) ** 2), ("b1", et[1] ** 2), ("b0", eh[1] ** 2),
        (1, ((1 - beta(2)) * et[2]) ** 2), ("b0", et[2] ** 2), ("b2", et[2] ** 2),
        (2, ((1 - beta(3)) * et[3]) ** 2), ("b1", et[3] ** 2), ("out", eh[3] ** 2),
    ]


def dac_noise(workdir, cu1):
    req = 1.0 / (ladder.FS * cu1)
    body = """.include %(dac)s
vdd vdd 0 {vdd}
ib ibias 0 2u
vt6 t6 0 {vdd}
vt0 t0 0 0
* code 64, no dither
xd t0 t0 t0 t0 t0 t0 t6 t0 ioutp ioutn ibias x x vdd 0 gailad_dac_core
* the SC reference replaced by its equivalent resistor 1/(C_ref f_s) (.noise freezes the clocks)
rref x 0 %(req)g
* the summing nodes, held at VCMI; the differential current read as a voltage (1 V per A)
vsp ioutp vcmi 0
vsn ioutn vcmi 0
vcmi vcmi 0 {vdd/4}
hdi nd 0 poly(2) vsp vsn 0 1 -1
vin nd0 0 dc 0 ac 1
rin nd0 0 1
.control
op
let iref = v(x)/%(req)g
print iref
noise v(nd) vin dec 10 10 10Meg
setplot noise1
print onoise_spectrum > dac_psd.txt
.endc
""" % {"req": req, "dac": os.path.join(ROOT, "cells", "gailad_dac.sp")}
    log = run_deck(workdir, "dac", body)
    iref = value(log, "iref")
    if not 20e-9 < iref < 1e-6:
        raise NoiseError("DAC reference current %.3g A: not operating" % iref)
    f, s = read_psd(os.path.join(workdir, "dac_psd.txt"))
    return f, s ** 2, iref


def read_psd(path):
    if not os.path.isfile(path):
        raise NoiseError("missing %s" % path)
    f, s = [], []
    for line in open(path):
        m = re.match(r"^\s*\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", line)
        if m:
            f.append(float(m.group(1)))
            s.append(float(m.group(2)))
    if len(f) < 10:
        raise NoiseError("no PSD read from %s" % path)
    return np.array(f), np.array(s)


def main():
    try:
        workdir = env("SIGNOFF_DIR")
        temp_c = float(env("SIGNOFF_TEMP"))
        spiceinit(workdir)
        ratio = check_resistor_noise(workdir, temp_c)
        size = integrator_units()
        cu1 = measure_unit(workdir, size)
        cu = ladder.CU_UNITS * cu1
        tk = temp_c + 273.15
        ktc = ladder.ktc_noise_vrms(temp_k=tk, cu_f=cu)
        et = {k: ota_noise(workdir, k, cu1, "transfer") for k in (1, 2, 3)}
        eh = {k: ota_noise(workdir, k, cu1, "hold") for k in (1, 2, 3)}
        ota = ladder.injected_noise_vrms(ota_injections(et, eh))
        f, s_i, iref = dac_noise(workdir, cu1)
        dac = ladder.dac_noise_vrms(f, s_i, cu)
    except (NoiseError, ValueError, subprocess.TimeoutExpired, OSError) as e:
        print("noise.py: %s" % e, file=sys.stderr)
        return 1
    total = math.sqrt(ktc ** 2 + ota ** 2 + dac ** 2)
    print("estimated: kT/C of the seven branches + OTAs' .noise in transfer phase + DAC .noise (not a periodic noise analysis)")
    print("rppd_noise_ratio = %.4g" % ratio)
    print("unit_cap_ff = %.5g" % (cu1 * 1e15))
    for k in (1, 2, 3):
        print("ota%d_transfer_uvrms = %.5g" % (k, et[k] * 1e6))
        print("ota%d_hold_uvrms = %.5g" % (k, eh[k] * 1e6))
    print("dac_iref_na = %.5g" % (iref * 1e9))
    print("ktc_uvrms = %.5g" % (ktc * 1e6))
    print("ota_uvrms = %.5g" % (ota * 1e6))
    print("dac_uvrms = %.5g" % (dac * 1e6))
    print("out_noise_uvrms = %.5g" % (total * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
