#!/usr/bin/env python3
"""gailad_ota's DC gain bench (command), for signoff/gailad_ota.toml: the OTA in INTEG1's
transfer-phase feedback and load, biased by gailad_bias at the run's corner (revision 3, R3-1).

Two ngspice runs at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, in
$SIGNOFF_DIR), nothing shared with any other bench:

  bias  gailad_bias alone (its schematic, cells/gailad_bias.sp: it has no layout yet): IB_OTA1 into
        a PMOS diode the size of the OTA's MB0 (4u/0.5u: the OTA's IBIAS pin is that diode and
        gates), its other outputs into PMOS diodes as their consumers hold them; reads the current
        of IB_OTA1, VOCM and VCMI.
  gain  benches/ota_gain.sp: the OTA (gailad_ota from $SIGNOFF_NETLIST: the drawn cell's
        extraction under signoff run) with that current sunk from IBIAS and VOCM and VCMI at those
        levels (the .param line ib_ota, vocm_bias, vcmi_bias put before the deck's body).

Why two runs: with the bias block in the OTA's deck, ngspice's operating-point search failed at
ss_cold (and, with the VBR replica of the second netlist, at tt): gmin and source stepping and its
transient fallback, though each block alone converges; and an .ac after that transient fallback
read 0.8 to 1.1 dB low. Apart, the two are the same circuit at DC: the bias block's output is a
cascoded sink into the same diode.

Prints ibias_ua, vocm_v, vcmi_v (the bias run) and the gain deck's dc_gain_db, out_cm_err_mv,
in_cm_mv, out_diff_mv. Exits 1, printing no gain, when a run or a reading fails, when the bias is
off or in a wrong state (IB_OTA1 outside 3 to 30 uA: 10 uA at tt, about 6.2 at ss_cold and 15.5 at
ff_hot), when VOCM or VCMI is more than 20 mV from VDD/2 or VDD/4, or when the gain deck prints
FAIL.
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spice_env  # noqa: E402

GAIN_DECK = os.path.join(ROOT, "benches", "ota_gain.sp")
BIAS_CELL = os.path.join(ROOT, "cells", "gailad_bias.sp")
IB_RANGE = (3e-6, 30e-6)      # A: a running bias (the startup bench's window is 5 to 17 uA)
LEVEL_TOL = 0.02              # V: VOCM and VCMI against VDD/2 and VDD/4

BIAS_BODY = """* gailad_bias alone, its consumers' pins as they hold them (IB_OTA1: the OTA's MB0, 4u/0.5u)
.include {cell}
vdd vdd 0 {{vdd}}
xbias ib1 ib2 ib3 ibc ibd vocm vcmi vdd 0 gailad_bias
xp1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u
vm1 d1 ib1 0
xp2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=0.5u
xp3 ib3 ib3 vdd vdd sg13_lv_pmos w=4u l=0.5u
xpc ibc ibc vdd vdd sg13_lv_pmos w=2u l=1u
xpd ibd ibd vdd vdd sg13_lv_pmos w=1u l=1u
.control
optran 1 1 1 0 0 0
op
let ib_ota_a = i(vm1)
let vocm_v = v(vocm)
let vcmi_v = v(vcmi)
let vdd_v = v(vdd)
print ib_ota_a
print vocm_v
print vcmi_v
print vdd_v
.endc
"""


class OtaGainError(Exception):
    pass


def value(log, name, where):
    """The one value printed as 'name = number' in log."""
    found = re.findall(r"^%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), log, re.M)
    if len(found) != 1:
        raise OtaGainError("%s: expected one value of %s, found %d" % (where, name, len(found)))
    v = float(found[0])
    if not math.isfinite(v):
        raise OtaGainError("%s: %s is not finite" % (where, name))
    return v


def bias_levels(log):
    """(IB_OTA1 in A, VOCM, VCMI) from the bias run's log, checked against a running bias."""
    ib = value(log, "ib_ota_a", "bias")
    vocm, vcmi, vdd = (value(log, n, "bias") for n in ("vocm_v", "vcmi_v", "vdd_v"))
    if not IB_RANGE[0] <= ib <= IB_RANGE[1]:
        raise OtaGainError("bias: IB_OTA1 %.4g uA is outside %g to %g uA (off or in a wrong state)"
                           % (ib * 1e6, IB_RANGE[0] * 1e6, IB_RANGE[1] * 1e6))
    for name, v, want in (("VOCM", vocm, vdd / 2), ("VCMI", vcmi, vdd / 4)):
        if abs(v - want) > LEVEL_TOL:
            raise OtaGainError("bias: %s %.4f V is not within %g V of %.4f V" % (name, v, LEVEL_TOL, want))
    return ib, vocm, vcmi


def gain_figures(log):
    """The gain deck's figures, or an error where it printed FAIL or no gain."""
    if re.search(r"^FAIL", log, re.M):
        raise OtaGainError("gain: " + re.search(r"^FAIL.*$", log, re.M).group(0))
    names = ("dc_gain_db", "out_cm_err_mv", "in_cm_mv", "out_diff_mv")
    return {n: value(log, n, "gain") for n in names}


def deck_body(path):
    """A plain deck without its title line and its .end; it may include no file of its own."""
    if not os.path.isfile(path):
        raise OtaGainError("missing %s" % path)
    lines = open(path).read().splitlines()
    body = [ln for ln in lines[1:] if ln.strip().lower() != ".end"]
    if any(re.match(r"^\s*\.(include|lib)\b", ln, re.I) for ln in body):
        raise OtaGainError("%s includes files of its own: not run here" % path)
    return "\n".join(body)


def run_deck(workdir, name, body, timeout=300):
    deck = os.path.join(workdir, "deck_%s.sp" % name)
    text = "* gailad_ota gain bench: %s\n.include %s\n.include %s\n%s\n.end\n" % (
        name, spice_env.env("SIGNOFF_HEADER", OtaGainError), spice_env.env("SIGNOFF_NETLIST", OtaGainError), body)
    open(deck, "w").write(text)
    try:
        r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise OtaGainError("ngspice timed out on %s (%d s)" % (name, timeout))
    log = r.stdout + r.stderr
    open(os.path.join(workdir, "deck_%s.log" % name), "w").write(log)
    if r.returncode != 0 or re.search(r"^(Error|.*fatal|.*timestep too small)", log, re.M | re.I):
        raise OtaGainError("ngspice failed on %s (see deck_%s.log)" % (name, name))
    return log


def main():
    try:
        workdir = spice_env.env("SIGNOFF_DIR", OtaGainError)
        spice_env.spiceinit(workdir, OtaGainError)
        if not os.path.isfile(BIAS_CELL):
            raise OtaGainError("missing %s" % BIAS_CELL)
        ib, vocm, vcmi = bias_levels(run_deck(workdir, "bias", BIAS_BODY.format(cell=BIAS_CELL)))
        params = ".param ib_ota=%.6e vocm_bias=%.6f vcmi_bias=%.6f\n" % (ib, vocm, vcmi)
        figures = gain_figures(run_deck(workdir, "gain", params + deck_body(GAIN_DECK)))
    except (OtaGainError, OSError, ValueError) as e:
        print("ota_gain.py: %s" % e, file=sys.stderr)
        return 1
    print("bias run: gailad_bias alone, IB_OTA1 into a diode the size of MB0; gain run: the OTA on those levels")
    print("ibias_ua = %.5g" % (ib * 1e6))
    print("vocm_v = %.5f" % vocm)
    print("vcmi_v = %.5f" % vcmi)
    for name, v in figures.items():
        print("%s = %.6g" % (name, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
