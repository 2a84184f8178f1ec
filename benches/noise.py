#!/usr/bin/env python3
"""gailad noise bench (command): differential output noise, DC to 1 MHz, an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
clocked filter is estimated from its parts, each printed, and their root sum of squares. OUT is V3
sampled at the end of phi2 (as the gain rows read it); every band is 10 Hz (flicker is integrated
from there) or DC to 1 MHz.

  ktc   kT/C of the seven switched sampling branches: 4kT/C_u a period each (differential), shaped
        by the path from its integrator to OUT (design/ladder.py). C_u is read from the netlist: the
        integrators' cap_cmim units are counted and their size measured in an .ac run at this
        corner.
  ota   each OTA's .noise frozen in its transfer and in its hold phase (feedback and loads of that
        phase), read at its summing node (x) and at its output (e), 10 Hz to 10 GHz. Each OTA's
        noise is split (design review DR-14):
          lf  its summing-node noise below f_s/2 (flicker and the thermal floor), which passes at
              baseband through the ladder's transfer from that OTA to OUT: x enters the state
              through the sampling capacitors on the summing node and is read with the outputs
              in both phases, half a period apart (ladder.ota_noise_gain2, part "lf");
          wb  its noise above f_s/2, sampled at the end of each phase and spread white over the
              Nyquist band: the transfer phase's x (variance above f_s/2) and the hold phase's
              e (likewise), each through its own path to OUT (parts "transfer" and "hold").
        r = e/x in the hold phase at 10 kHz (1 + the summing node's parasitics over C_int) is the
        factor with which x reaches the output.
  dac   the trim DAC's differential current noise (.noise at mid-code), into INTEG1's summing
        nodes: integrated over each period and shaped to OUT. In .noise the clocks are frozen, so
        the DAC's switched-capacitor reference is replaced by its equivalent resistor
        1/(C_ref f_s) in this deck only, C_ref read from gailad_dac's netlist and measured.

Bias: gailad_bias at the run's corner gives each OTA run its IBIAS and VOCM, and the DAC run its
IBIAS (R3-1). Fixtures of this bench only (not in the IP): an ideal common-mode loop holding the OTA's CMFB node (differential noise does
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
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402
import spice_env  # noqa: E402

KB = 1.380649e-23


class NoiseError(Exception):
    pass


def env(name):
    return spice_env.env(name, NoiseError)


def spiceinit(workdir):
    spice_env.spiceinit(workdir, NoiseError)


def run_deck(workdir, name, body, timeout=600):
    deck = os.path.join(workdir, name + ".sp")
    # .option sparse: ngspice's .noise does not run under the KLU solver that the configuration
    # chooses for the transient benches ('Noise simulation is not (yet) supported with option KLU')
    text = "* gailad noise bench: %s\n.include %s\n.option sparse\n.include %s\n%s\n.end\n" % (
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


def cap_size(line, where):
    """(w, l) in metres of a cap_cmim instance line, or None if the line is not one."""
    m = CAP.match(line)
    if not m:
        return None
    kw = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+u?)", m.group(1)))
    try:
        w = float(kw["w"].rstrip("u")) * (1e-6 if kw["w"].endswith("u") else 1.0)
        ln = float(kw["l"].rstrip("u")) * (1e-6 if kw["l"].endswith("u") else 1.0)
    except (KeyError, ValueError):
        raise NoiseError("cap_cmim without readable w and l in %s: %s" % (where, line.strip()))
    return (w, ln)


def cap_units(path):
    """Every cap_cmim instance in a file: list of (w, l) in metres."""
    if not os.path.isfile(path):
        raise NoiseError("missing %s" % path)
    out = []
    for line in open(path):
        c = cap_size(line, path)
        if c is not None:
            out.append(c)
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

def measure_unit(workdir, size, name="unit_cap"):
    body = """vt t 0 dc 0 ac 1
xu t 0 cap_cmim w=%gu l=%gu
.control
ac lin 1 1Meg 1Meg
let c = abs(i(vt))/(2*pi*1e6)
print c
.endc
""" % (size[0] * 1e6, size[1] * 1e6)
    c = value(run_deck(workdir, name, body), "c")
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


F_SPLIT = ladder.FS / 2      # below: baseband (lf); above: sampled and folded (wb)
F_LO, F_HI = 10.0, 1e6       # the row's band; flicker from 10 Hz
F_RATIO = 1e6                # where r = e/x is read: above the DC-path fixture's L-C resonance (~150 Hz), far below every pole


def ota_config(k):
    """Integrator k's feedback and loads, in C_u units from the ladder's drawn counts:
    (C_int, delay-free units from OUT to the summing node, sampling units on the summing node in
    the transfer phase, load units on each output in the transfer phase, in the hold phase, extra
    load in F in both phases)."""
    cint = ladder.drawn_units()
    cu = ladder.CU_UNITS
    return {1: (cint[0], 0, 3 * cu, cu, cu, 0.0),       # INTEG2's V1 branch reads V1 in phi1, own V1 branch in phi2
            2: (cint[1], 0, 2 * cu, 2 * cu, 0, 0.0),    # INTEG1's and INTEG3's V2 branches read V2 in phi2
            3: (cint[2], cu, cu, cu, 0, 1e-12)}[k]      # INTEG2's V3 branch in phi1; 1 pF OUT load


def ota_cell(k):
    """The OTA cell that integrator k instantiates (its XOTA line), so a variant cell is followed."""
    path = os.path.join(ROOT, "cells", "gailad_integ%d.sp" % k)
    if not os.path.isfile(path):
        raise NoiseError("missing %s" % path)
    names = re.findall(r"^XOTA\s+(?:\S+\s+){11}(\S+)\s*$", open(path).read(), re.M | re.I)
    if len(names) != 1:
        raise NoiseError("gailad_integ%d: expected one XOTA line with 11 pins, found %d" % (k, len(names)))
    return names[0]


def ota_noise(workdir, k, cu1, phase):
    """.noise of OTA k frozen in one phase: (f, S_e, S_x), the output's and the summing node's
    differential PSDs in V^2/Hz, 10 Hz to 10 GHz."""
    cint, cdf, cs, cl_t, cl_h, cx = ota_config(k)
    if phase == "transfer":
        cf, cs_, cl = (cint + cdf) * cu1, cs * cu1, cl_t * cu1 + cx
    elif phase == "hold":
        cf, cs_, cl = cint * cu1, 1e-18, cl_h * cu1 + cx
    else:
        raise NoiseError("phase must be transfer or hold")
    name = "ota%d_%s" % (k, phase)
    body = """vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
* IBIAS and VOCM from gailad_bias at this corner (R3-1); its noise reaches the OTA as common mode
xb ibias ib2 ib3 ibc ibd vocm vcmi vdd 0 gailad_bias
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}
* the OTA with its P1 pin high in both phases' runs (the CMFB switches load the outputs' common
* mode, which the differential noise does not see): INP = SUMN, INN = SUMP
xo sumn sump outp outn ibias vocm vddh 0 vdd vddh 0 vcs vcg %(core)s
* ideal common-mode loop on the CMFB node (fixture)
bcm vcg 0 v = v(xo.vbr) + 5*((v(outp)+v(outn))/2 - v(vocm))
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
setplot noise1
print onoise_spectrum > %(name)s_e.txt
noise v(sump,sumn) vsb dec 20 10 10G
setplot noise3
print onoise_spectrum > %(name)s_x.txt
.endc
""" % {"cf": cf, "cs": cs_, "cl": cl, "core": ota_cell(k) + "_core", "name": name}
    log = run_deck(workdir, name, body)
    vo, vcm = value(log, "vo"), value(log, "vcm")
    vdd = float(env("SIGNOFF_VDD"))
    if abs(vo) > 0.01 or abs(vcm - vdd / 2) > 0.05:
        raise NoiseError("OTA %d operating point off: differential %.3g V, common mode %.3g V" % (k, vo, vcm))
    f, se = read_psd(os.path.join(workdir, name + "_e.txt"))
    fx, sx = read_psd(os.path.join(workdir, name + "_x.txt"))
    if len(f) != len(fx) or np.any(np.abs(f / fx - 1) > 1e-6):
        raise NoiseError("%s: the two spectra are on different frequencies" % name)
    return f, se ** 2, sx ** 2


def band_power(f, s, f_lo, f_hi):
    """Integral of the PSD s (V^2/Hz, at increasing frequencies f) from f_lo to f_hi, log-log
    interpolated between points (exact for a power law between two points). f must cover the band."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise NoiseError("need matching frequency and PSD arrays")
    if not np.all(np.diff(f) > 0) or np.any(f <= 0) or np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise NoiseError("the spectrum needs increasing positive frequencies and positive finite values")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or not f_lo < f_hi:
        raise NoiseError("the spectrum (%.3g..%.3g Hz) does not cover %.3g..%.3g Hz" % (f[0], f[-1], f_lo, f_hi))
    fl = np.clip(f, f_lo, f_hi)
    sl = np.exp(np.interp(np.log(fl), np.log(f), np.log(s)))
    total = 0.0
    for i in range(len(fl) - 1):
        a, b = fl[i], fl[i + 1]
        if b <= a:
            continue
        n = math.log(sl[i + 1] / sl[i]) / math.log(b / a)     # s ~ f^n on this segment
        if abs(n + 1) < 1e-9:
            total += sl[i] * a * math.log(b / a)
        else:
            total += sl[i] * a / (n + 1) * ((b / a) ** (n + 1) - 1)
    return total


def ota_terms(k, f, se_t, sx_t, se_h, sx_h, fs=ladder.FS):
    """OTA k's noise at OUT (V rms, 10 Hz / DC to 1 MHz): (lf, wb_transfer, wb_hold, r).

    lf: the transfer phase's summing-node PSD below f_s/2, through ladder part "lf" (with r);
    wb_transfer: the variance of x above f_s/2 (transfer phase), white over 0..f_s/2 (one-sided
    PSD 2 var / f_s), through part "transfer"; wb_hold: the same for e in the hold phase.
    """
    if k not in (1, 2, 3):
        raise NoiseError("OTA index must be 1, 2 or 3")
    f = np.asarray(f, dtype=float)
    r = math.sqrt(np.interp(F_RATIO, f, se_h) / np.interp(F_RATIO, f, sx_h))
    if not 0.9 < r < 2.0:
        raise NoiseError("OTA %d: e/x in the hold phase is %.3g, not 1 + parasitics/C_int" % (k, r))
    band = (f >= F_LO * (1 - 1e-9)) & (f <= F_HI * (1 + 1e-9))
    fb = f[band]
    if len(fb) < 20 or fb[0] > F_LO * 1.001 or fb[-1] < F_HI * 0.999:
        raise NoiseError("the spectrum does not cover %g..%g Hz" % (F_LO, F_HI))
    g_lf = ladder.ota_noise_gain2(fb, k - 1, "lf", r=r, fs=fs)
    lf = band_power(fb, np.asarray(sx_t)[band] * g_lf, F_LO, F_HI)
    fw = np.linspace(0.0, F_HI, 401)
    var_t = band_power(f, sx_t, fs / 2, f[-1])
    var_h = band_power(f, se_h, fs / 2, f[-1])
    wb_t = var_t * 2.0 / fs * np.trapezoid(ladder.ota_noise_gain2(fw, k - 1, "transfer", r=r, fs=fs), fw)
    wb_h = var_h * 2.0 / fs * np.trapezoid(ladder.ota_noise_gain2(fw, k - 1, "hold", r=r, fs=fs), fw)
    return math.sqrt(lf), math.sqrt(wb_t), math.sqrt(wb_h), r


def dac_noise(workdir, cref):
    req = 1.0 / (ladder.FS * cref)
    body = """.include %(dac)s
vdd vdd 0 {vdd}
* IBIAS from gailad_bias's IB_DAC at this corner (R3-1)
xb ib1 ib2 ib3 ibc ibias vocm vcmib vdd 0 gailad_bias
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}
vt6 t6 0 {vdd}
vt0 t0 0 0
* code 64, no dither
* VREF held at the bandgap's nominal 0.39 V: the bandgap's own noise reaches OUT only in proportion to
* the trim in use (none at code 64) and is not part of this term (notes/trim.md)
vr vref 0 0.39
xd t0 t0 t0 t0 t0 t0 t6 t0 ioutp ioutn ibias vref x x vdd 0 gailad_dac_core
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


def dac_cref_size():
    """The DAC's reference capacitor (the one cap_cmim in gailad_dac_sc): (w, l) in metres."""
    path = os.path.join(ROOT, "cells", "gailad_dac.sp")
    if not os.path.isfile(path):
        raise NoiseError("missing %s" % path)
    m = re.search(r"^\.subckt\s+gailad_dac_sc\b(.*?)^\.ends", open(path).read(), re.S | re.M | re.I)
    if not m:
        raise NoiseError("no gailad_dac_sc in %s" % path)
    caps = [c for c in (cap_size(l, path) for l in m.group(1).splitlines()) if c is not None]
    if len(caps) != 1:
        raise NoiseError("gailad_dac_sc: expected one reference capacitor, found %d" % len(caps))
    return caps[0]


def main():
    try:
        workdir = env("SIGNOFF_DIR")
        temp_c = float(env("SIGNOFF_TEMP"))
        spiceinit(workdir)
        ratio = check_resistor_noise(workdir, temp_c)
        size = integrator_units()
        cu1 = measure_unit(workdir, size)
        cu = ladder.CU_UNITS * cu1
        cref = measure_unit(workdir, dac_cref_size(), name="dac_cref")
        tk = temp_c + 273.15
        ktc = ladder.ktc_noise_vrms(temp_k=tk, cu_f=cu)
        terms = {}
        for k in (1, 2, 3):
            f, se_t, sx_t = ota_noise(workdir, k, cu1, "transfer")
            fh, se_h, sx_h = ota_noise(workdir, k, cu1, "hold")
            if len(f) != len(fh) or np.any(np.abs(f / fh - 1) > 1e-6):
                raise NoiseError("OTA %d: the phases' spectra are on different frequencies" % k)
            terms[k] = ota_terms(k, f, se_t, sx_t, se_h, sx_h) + (
                math.sqrt(band_power(f, sx_t, F_LO, F_HI)), math.sqrt(band_power(f, sx_h, F_LO, F_HI)))
        f, s_i, iref = dac_noise(workdir, cref)
        dac = ladder.dac_noise_vrms(f, s_i, cu)
    except (NoiseError, ValueError, subprocess.TimeoutExpired, OSError) as e:
        print("noise.py: %s" % e, file=sys.stderr)
        return 1
    ota_k = {k: math.sqrt(v[0] ** 2 + v[1] ** 2 + v[2] ** 2) for k, v in terms.items()}
    ota12 = math.sqrt(ota_k[1] ** 2 + ota_k[2] ** 2)
    ota = math.sqrt(ota12 ** 2 + ota_k[3] ** 2)
    total = math.sqrt(ktc ** 2 + ota ** 2 + dac ** 2)
    print("estimated (not a periodic noise analysis): OUT = V3 sampled at the end of phi2, DC to 1 MHz;")
    print("  kT/C of the seven branches; each OTA's .noise split at f_s/2 into its baseband part (flicker")
    print("  integrated from 10 Hz, through the ladder's transfer from that OTA to OUT) and its wideband")
    print("  part (sampled, folded white over the Nyquist band); the DAC's .noise at mid-code")
    print("rppd_noise_ratio = %.4g" % ratio)
    print("unit_cap_ff = %.5g" % (cu1 * 1e15))
    print("dac_cref_ff = %.5g" % (cref * 1e15))
    for k in (1, 2, 3):
        lf, wbt, wbh, r, xt, xh = terms[k]
        print("ota%d_x_transfer_uvrms = %.5g" % (k, xt * 1e6))
        print("ota%d_x_hold_uvrms = %.5g" % (k, xh * 1e6))
        print("ota%d_r = %.4g" % (k, r))
        print("ota%d_lf_uvrms = %.5g" % (k, lf * 1e6))
        print("ota%d_wb_transfer_uvrms = %.5g" % (k, wbt * 1e6))
        print("ota%d_wb_hold_uvrms = %.5g" % (k, wbh * 1e6))
        print("ota%d_uvrms = %.5g" % (k, ota_k[k] * 1e6))
    print("dac_iref_na = %.5g" % (iref * 1e9))
    print("ktc_uvrms = %.5g" % (ktc * 1e6))
    print("ota12_uvrms = %.5g" % (ota12 * 1e6))
    print("ota_uvrms = %.5g" % (ota * 1e6))
    print("dac_uvrms = %.5g" % (dac * 1e6))
    print("out_noise_uvrms = %.5g" % (total * 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
