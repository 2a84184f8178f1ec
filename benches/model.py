#!/usr/bin/env python3
"""gailad model bench (command): block runs -> model parameters -> the real-number model at 500 kHz,
beside the transistor filter at 500 kHz at the same corner (DR-8).

At the corner that signoff gives ($SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST, in
$SIGNOFF_DIR), one run each, no result shared with any other bench:

  ota      benches/blocks/ota.sp: the OTA in INTEG1's transfer-phase feedback and load. Gives the
           DC gain (a0), the gain at the swing of +-0.3 V a side (asw at vsw = 0.6 V differential),
           and the settling time to 0.03 % (settle_ns), from which each integrator's settling error
           per transfer phase is estimated (eps, below).
  offset   the OTA's operating point in unity DC feedback with an ideal common-mode loop: its
           input offset (vos, systematic; mismatch only in a mismatch sample).
  dac      benches/blocks/dac.sp on the bandgap (gailad_dac, gailad_bandgap): LSB current, the
           DITHER cell's step, mid-code current and span.
  unit     one cap_cmim unit of the integrators' square, its capacitance at this corner (.ac).
  netlist  cells/gailad_integ1..3.sp (schematics; INTEG1's extraction matches its schematic by LVS
           and its transfer coefficient has its own row): unit counts of every branch against
           design/ladder.py's, and the estimated wire loads on each summing node.
  model    model/gailad_model.sv in Icarus with the parameters written here, a 0.15 V peak
           500 kHz tone, trim at 64, 200 periods to settle, 200 recorded (50 whole periods).
  tran     benches/model_filter.sp: the whole analog filter (transistors, the drawn INTEG1's
           extraction) with the same tone, 10 us, gain over two whole periods.

Prints every parameter source figure, gain_500k_model_db, gain_500k_tran_db, gain_500k_design_db
and gain_500k_delta_db = |model - transistors|. Exits 1, printing no gain figure, when any run or
reading fails. `python3 benches/model.py --params-only FILE` stops after writing the parameters to
FILE as well (model/params_tt.txt is made so, at tt).

Settling estimate: the OTA bench's step settles to 0.03 % (ln(1/3e-4) = 8.1 time constants) in
settle_ns, so tau_1 <= settle_ns / 8.1 (slewing included, an upper bound). For integrator k,
tau_k = tau_1 (C_Leff,k / beta_k) / (C_Leff,1 / beta_1) from the unit counts (single-pole OTA of
one gm), with beta = C_f / (C_f + C_in) and C_Leff = C_L + C_f C_in / (C_f + C_in);
eps_k = exp(-T_tr / tau_k), T_tr = 45.5 ns (the transfer phase of the drawn phasing).
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402
import model_measure as mm  # noqa: E402
import spice_env  # noqa: E402

T_TR = 45.5e-9            # transfer phase (P1 high 2.5..48 ns in the benches' phasing)
SETTLE_LN = math.log(1.0 / 3e-4)
VSW = 0.6                 # the OTA bench's swing point: VOCM +- 0.3 V a side, differential
CMP_NOISE_VRMS = 0.3e-3   # architecture, offset budget (DR-3): noise at OUT a strobe; not simulated here
F_TONE = 500e3
A_TONE = 0.15

PARAM_ORDER = [
    "cu_units", "c1_units", "l2_units", "c3_units",
    "cerr_c1", "cerr_l2", "cerr_c3",
    "cerr_1vin", "cerr_1v1", "cerr_1v2", "cerr_2v1", "cerr_2v3", "cerr_3v2", "cerr_3v3",
    "cpar_1", "cpar_2", "cpar_3",
    "a0_1", "a0_2", "a0_3", "asw_1", "asw_2", "asw_3", "vsw_1", "vsw_2", "vsw_3",
    "eps_1", "eps_2", "eps_3", "vos_1", "vos_2", "vos_3",
    "dac_lsb_v", "dac_mid", "dac_dither_lsb",
    "dac_inl_b0", "dac_inl_b1", "dac_inl_b2", "dac_inl_b3", "dac_inl_b4", "dac_inl_b5", "dac_inl_b6",
    "cmp_vos", "cmp_noise_vrms"]


class ModelBenchError(Exception):
    pass


def env(name):
    return spice_env.env(name, ModelBenchError)


def spiceinit(workdir):
    spice_env.spiceinit(workdir, ModelBenchError)


def deck_body(path):
    """A plain deck without its title line and its .end."""
    if not os.path.isfile(path):
        raise ModelBenchError("missing %s" % path)
    lines = open(path).read().splitlines()
    body = [ln for ln in lines[1:] if ln.strip().lower() != ".end"]
    if any(re.match(r"^\s*\.(include|lib)\b", ln, re.I) for ln in body):
        raise ModelBenchError("%s includes files of its own: not run here" % path)
    return "\n".join(body)


def run_deck(workdir, name, body, extra_includes=(), timeout=600):
    deck = os.path.join(workdir, "deck_%s.sp" % name)
    inc = "".join(".include %s\n" % p for p in extra_includes)
    text = "* gailad model bench: %s\n.include %s\n.include %s\n%s%s\n.end\n" % (
        name, env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST"), inc, body)
    open(deck, "w").write(text)
    try:
        r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelBenchError("ngspice timed out on %s (%d s)" % (name, timeout))
    log = r.stdout + r.stderr
    open(os.path.join(workdir, "deck_%s.log" % name), "w").write(log)
    if r.returncode != 0 or re.search(r"^(Error|.*fatal|.*timestep too small)", log, re.M | re.I):
        raise ModelBenchError("ngspice failed on %s (see deck_%s.log)" % (name, name))
    return log


def value(log, name, where):
    m = re.findall(r"^%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), log, re.M)
    if len(m) != 1:
        raise ModelBenchError("%s: expected one value of %s, found %d" % (where, name, len(m)))
    v = float(m[0])
    if not math.isfinite(v):
        raise ModelBenchError("%s: %s is not finite" % (where, name))
    return v


def iterations(log):
    m = re.search(r"^Total iterations\s*=\s*(\d+)", log, re.M)
    return int(m.group(1)) if m else None


# ---------------------------------------------------------------- block runs

def run_ota(workdir):
    log = run_deck(workdir, "ota", deck_body(os.path.join(ROOT, "benches", "blocks", "ota.sp")))
    f = {k: value(log, k, "ota") for k in ("dc_gain_db", "gbw_mhz", "settle_ns", "gain_swing_db", "pm_deg")}
    if not (f["settle_ns"] > 0 and f["dc_gain_db"] > 0 and f["gain_swing_db"] > 0):
        raise ModelBenchError("ota: figures out of range %s" % f)
    return f


OFFSET_BODY = """* the OTA (core; its CMFB node held by an ideal common-mode loop, a fixture of this deck) in unity
* DC feedback: each output VDD/4 above its summing node (the integrator's DC levels). Its input
* offset (OUT = A (INP - INN + vos)) is then v(sump) - v(sumn) (1 + 1/A). IBIAS and VOCM from
* gailad_bias at this corner (R3-1).
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
xb ibias ib2 ib3 ibc ibd vocm vcmi vdd 0 gailad_bias
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}
xo sumn sump outp outn ibias vocm vddh 0 vdd vddh 0 vcs vcg gailad_ota_core
bcm vcg 0 v = v(xo.vbr) + 5*((v(outp)+v(outn))/2 - v(vocm))
rcs vcs 0 1G
vfp outp sump {vdd/4}
vfn outn sumn {vdd/4}
.control
op
let vos_v = v(sump) - v(sumn)
let cm_v = (v(outp) + v(outn))/2 - v(vocm)
print vos_v
print cm_v
.endc
"""


def run_offset(workdir):
    log = run_deck(workdir, "offset", OFFSET_BODY)
    vos, cm = value(log, "vos_v", "offset"), value(log, "cm_v", "offset")
    if abs(cm) > 0.05 or abs(vos) > 0.05:
        raise ModelBenchError("offset: operating point out of range (vos %.3g V, output CM %.3g V off)" % (vos, cm))
    return vos


def run_dac(workdir):
    log = run_deck(workdir, "dac", deck_body(os.path.join(ROOT, "benches", "blocks", "dac.sp")))
    names = ("i_code0_na", "i_code64_na", "i_code127_na", "lsb_na", "dither_step_na", "span_na")
    f = {k: value(log, k, "dac") for k in names}
    if not f["lsb_na"] > 0:
        raise ModelBenchError("dac: LSB current %.4g nA is not positive" % f["lsb_na"])
    return f


def run_unit(workdir, w_um, l_um):
    body = """vt t 0 dc 0 ac 1
xu t 0 cap_cmim w=%gu l=%gu
.control
ac lin 1 1Meg 1Meg
let c_unit = abs(i(vt))/(2*pi*1e6)
print c_unit
.endc
""" % (w_um, l_um)
    c = value(run_deck(workdir, "unit", body), "c_unit", "unit")
    if not 5e-15 < c < 500e-15:
        raise ModelBenchError("unit capacitor reads %.3g F" % c)
    return c


# ---------------------------------------------------------------- netlist reading

CAP = re.compile(r"^\s*x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.I)
WIRE = re.compile(r"^\s*x\S+\s+(\S+)\s+\S+\s+cparasitic\s+c\s*=\s*([0-9.]+)f\s*$", re.I)

# (integrator, branch): the P side's node pair in the cell (the N side is checked equal)
BRANCHES = {
    1: {"c1": ("SUMP", "OUTP"), "1vin": ("TPP", "BIP"), "1v1": ("TPP", "BFP"), "1v2": ("TPP", "BVP")},
    2: {"l2": ("SUMP", "OUTP"), "2v1": ("TPP", "BAP"), "2v3": ("TPP", "BBP")},
    3: {"c3": ("SUMP", "OUTP"), "3v2": ("TPP", "BAP"), "3v3": ("TPP", "BDP")},
}


def read_integrator(k, root=ROOT):
    """{branch: units} of the P side, the unit's (w, l) in um, and the wire load on SUMP (fF)."""
    path = os.path.join(root, "cells", "gailad_integ%d.sp" % k)
    if not os.path.isfile(path):
        raise ModelBenchError("missing %s" % path)
    pairs = {}
    size = None
    wire = {}
    for line in open(path):
        m = CAP.match(line)
        if m:
            kw = dict(re.findall(r"(\w+)\s*=\s*([0-9.]+)u", m.group(3)))
            if "w" not in kw or "l" not in kw:
                raise ModelBenchError("%s: cap_cmim without w and l: %s" % (path, line.strip()))
            s = (float(kw["w"]), float(kw["l"]))
            if size is None:
                size = s
            if s != size:
                raise ModelBenchError("%s: a capacitor that is not the unit: %s" % (path, line.strip()))
            key = tuple(sorted((m.group(1).upper(), m.group(2).upper())))
            pairs[key] = pairs.get(key, 0) + 1
            continue
        w = WIRE.match(line)
        if w:
            wire[w.group(1).upper()] = float(w.group(2))
    counts = {}
    for name, (a, b) in BRANCHES[k].items():
        p = tuple(sorted((a, b)))
        n = tuple(sorted((a[:-1] + "N", b[:-1] + "N")))
        if pairs.get(p, 0) == 0 or pairs.get(p, 0) != pairs.get(n, 0):
            raise ModelBenchError("%s: branch %s has %d units on P and %d on N" % (
                path, name, pairs.get(p, 0), pairs.get(n, 0)))
        counts[name] = pairs[p]
    if size is None:
        raise ModelBenchError("%s: no cap_cmim units" % path)
    return counts, size, wire.get("SUMP")


SUMP_WIRE_INTEG1_FF = 15.0   # INTEG1 is drawn (no estimated loads in its schematic): the OTA bench's figure


def netlist_figures(root=ROOT):
    units = ladder.drawn_units()
    cu = ladder.CU_UNITS
    design = {"c1": units[0], "l2": units[1], "c3": units[2],
              "1vin": cu, "1v1": cu, "1v2": cu, "2v1": cu, "2v3": cu, "3v2": cu, "3v3": cu}
    counts, wires, size = {}, {}, None
    for k in (1, 2, 3):
        c, s, wire = read_integrator(k, root)
        if size is None:
            size = s
        if s != size:
            raise ModelBenchError("integrators use different unit squares")
        counts.update(c)
        wires[k] = SUMP_WIRE_INTEG1_FF if (k == 1 and wire is None) else wire
        if wires[k] is None:
            raise ModelBenchError("gailad_integ%d: no estimated wire load on SUMP" % k)
    return design, counts, wires, size


# ---------------------------------------------------------------- parameters

def settling_errors(settle_ns, c_unit, wires_ff, counts):
    """eps_k from the OTA bench's settling time (INTEG1's configuration), see the docstring."""
    cu = counts["1vin"]

    def leff_over_beta(cf, cin, cl):
        beta = cf / (cf + cin)
        return (cl + cf * cin / (cf + cin)) / beta

    u = 1.0 / c_unit                    # units per farad
    cfg = {
        # C_f, C_in (sampling units + wire on the summing node), C_L (next stage's branch + wire)
        1: (counts["c1"], counts["1vin"] + counts["1v1"] + counts["1v2"] + wires_ff[1] * 1e-15 * u,
            counts["2v1"] + 20e-15 * u),
        2: (counts["l2"], counts["2v1"] + counts["2v3"] + wires_ff[2] * 1e-15 * u,
            counts["1v2"] + counts["3v2"] + 20e-15 * u),
        3: (counts["c3"] + counts["3v3"], counts["3v2"] + wires_ff[3] * 1e-15 * u,
            counts["2v3"] + (1e-12 + 25e-15 + 10e-15) * u),
    }
    del cu
    tau1 = settle_ns * 1e-9 / SETTLE_LN
    ref = leff_over_beta(*cfg[1])
    out = {}
    for k in (1, 2, 3):
        tau = tau1 * leff_over_beta(*cfg[k]) / ref
        out[k] = math.exp(-T_TR / tau)
    return out


def make_params(ota, vos, dac, c_unit, design, counts, wires_ff, fs=ladder.FS):
    """The model's parameter set (model/README.md) from the block runs' figures."""
    p = {}
    cu_units = design["1vin"]
    p["cu_units"] = cu_units
    p["c1_units"], p["l2_units"], p["c3_units"] = design["c1"], design["l2"], design["c3"]
    for b in ("c1", "l2", "c3"):
        p["cerr_" + b] = counts[b] / design[b] - 1.0
    for b in ("1vin", "1v1", "1v2", "2v1", "2v3", "3v2", "3v3"):
        p["cerr_" + b] = counts[b] / design[b] - 1.0
    for k in (1, 2, 3):
        p["cpar_%d" % k] = wires_ff[k] * 1e-15 / c_unit
    a0 = 10 ** (ota["dc_gain_db"] / 20.0)
    asw = 10 ** (ota["gain_swing_db"] / 20.0)
    eps = settling_errors(ota["settle_ns"], c_unit, wires_ff, counts)
    for k in (1, 2, 3):
        p["a0_%d" % k] = a0
        p["asw_%d" % k] = min(asw, a0)
        p["vsw_%d" % k] = VSW
        p["eps_%d" % k] = eps[k]
        p["vos_%d" % k] = vos
    a1 = design["1vin"] / design["c1"]
    rt = (1.0 - a1 / 2.0) / (2.0 * fs * cu_units * c_unit)      # ladder.py's transresistance
    p["dac_lsb_v"] = dac["lsb_na"] * 1e-9 * rt
    p["dac_mid"] = 64.0 - dac["i_code64_na"] / dac["lsb_na"]
    p["dac_dither_lsb"] = dac["dither_step_na"] / dac["lsb_na"]
    for b in range(7):
        p["dac_inl_b%d" % b] = 0.0
    p["cmp_vos"] = 0.0
    p["cmp_noise_vrms"] = CMP_NOISE_VRMS
    missing = [n for n in PARAM_ORDER if n not in p]
    if missing or len(p) != len(PARAM_ORDER):
        raise ModelBenchError("parameter set incomplete: %s" % missing)
    for n, v in p.items():
        if not math.isfinite(v):
            raise ModelBenchError("parameter %s is not finite" % n)
    return p


SOURCES = {
    "cu_units": "design/ladder.py (drawn counts)",
    "cerr_": "unit counts of cells/gailad_integ1..3.sp against ladder.py's",
    "cpar_": "estimated wire load on each summing node (cells; INTEG1 drawn: the OTA bench's 15 fF), over the unit",
    "a0_": "ota block bench: dc_gain_db (the OTA cell of all three integrators)",
    "asw_": "ota block bench: gain_swing_db (incremental gain at VOCM +- 0.3 V a side)",
    "vsw_": "the ota bench's swing point, 0.6 V differential",
    "eps_": "ota block bench: settle_ns, scaled to each integrator's beta and load (benches/model.py)",
    "vos_": "offset deck: the OTA's input offset in unity DC feedback",
    "dac_lsb_v": "dac block bench: lsb_na through ladder.py's transresistance with the unit measured here",
    "dac_mid": "dac block bench: 64 less i_code64_na / lsb_na",
    "dac_dither_lsb": "dac block bench: dither_step_na / lsb_na",
    "dac_inl_": "not measured: 0 (the sweep draws them from the unit cells' mismatch)",
    "cmp_vos": "not measured here: 0 (it cancels in the two searches; the sweep draws it)",
    "cmp_noise_vrms": "architecture's offset budget, DR-3: 0.3 mV a strobe (not simulated here)",
}


def write_params(path, p, header_lines):
    lines = ["# gailad_model parameters, generated by benches/model.py; do not edit by hand"]
    lines += ["# " + h for h in header_lines]
    for n in PARAM_ORDER:
        src = next((s for k, s in SOURCES.items() if n == k or (k.endswith("_") and n.startswith(k))), "")
        if n.endswith("_units"):
            src = SOURCES["cu_units"]
        lines.append("%-16s %.10g    # %s" % (n, p[n], src))
    open(path, "w").write("\n".join(lines) + "\n")


# ---------------------------------------------------------------- the model and the transistors

def compile_model(workdir, tb="tb_tone"):
    exe = os.path.join(workdir, tb + ".vvp")
    srcs = [os.path.join(ROOT, "model", "gailad_model.sv"), os.path.join(ROOT, "model", tb + ".sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", exe, "-s", tb] + srcs, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelBenchError("iverilog failed: %s" % (r.stdout + r.stderr).strip())
    return exe


def run_model_tone(workdir, params_path, f, amp, settle, nsamp, code=64, seed=1, name="model_tone"):
    exe = compile_model(workdir)
    out = os.path.join(workdir, name + ".txt")
    args = ["vvp", "-n", exe, "+params=%s" % params_path, "+seed=%d" % seed, "+freq_hz=%.9g" % f,
            "+amp_v=%.9g" % amp, "+settle=%d" % settle, "+nsamp=%d" % nsamp, "+code=%d" % code,
            "+out=%s" % out]
    r = subprocess.run(args, cwd=workdir, capture_output=True, text=True, timeout=600)
    log = r.stdout + r.stderr
    open(os.path.join(workdir, name + ".log"), "w").write(log)
    if r.returncode != 0 or re.search(r"fatal|error", log, re.I):
        raise ModelBenchError("the model's run failed (see %s.log)" % name)
    return mm.read_record(out)


def top_netlist(workdir):
    """The top and INTEG2, INTEG3 from cells/ (schematics), without their includes: the leaf blocks
    and INTEG1 come from signoff's netlist."""
    parts = []
    for name in ("gailad_integ2.sp", "gailad_integ3.sp", "gailad.sp"):
        path = os.path.join(ROOT, "cells", name)
        if not os.path.isfile(path):
            raise ModelBenchError("missing %s" % path)
        parts.append("\n".join(ln for ln in open(path).read().splitlines()
                               if not re.match(r"^\s*\.include\b", ln, re.I)))
    path = os.path.join(workdir, "top_cells.sp")
    open(path, "w").write("\n".join(parts) + "\n")
    return path


def run_tran(workdir):
    top = top_netlist(workdir)
    log = run_deck(workdir, "filter", deck_body(os.path.join(ROOT, "benches", "model_filter.sp")),
                   extra_includes=(top,), timeout=900)
    vddh = float(env("SIGNOFF_VDDH"))
    return mm.tran_gain_db(workdir, vddh), iterations(log)


# ---------------------------------------------------------------- main

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params-only", metavar="FILE", help="write the parameters to FILE too and stop")
    a = ap.parse_args(argv)
    try:
        workdir = env("SIGNOFF_DIR")
        corner = env("SIGNOFF_CORNER")
        os.makedirs(workdir, exist_ok=True)
        spiceinit(workdir)
        design, counts, wires, size = netlist_figures()
        ota = run_ota(workdir)
        vos = run_offset(workdir)
        dac = run_dac(workdir)
        c_unit = run_unit(workdir, *size)
        p = make_params(ota, vos, dac, c_unit, design, counts, wires)
        hdr = ["corner %s (%s, %s V, %s C), seed %s" % (corner, os.environ.get("SIGNOFF_PROCESS", "?"),
                                                       os.environ.get("SIGNOFF_VDD", "?"),
                                                       os.environ.get("SIGNOFF_TEMP", "?"),
                                                       os.environ.get("SIGNOFF_SEED", "") or "none"),
               "block runs: ota dc_gain_db %.4g, gain_swing_db %.4g, settle_ns %.4g; offset %.4g V; "
               "dac lsb_na %.5g, dither_step_na %.5g, i_code64_na %.4g; C_unit %.5g fF"
               % (ota["dc_gain_db"], ota["gain_swing_db"], ota["settle_ns"], vos, dac["lsb_na"],
                  dac["dither_step_na"], dac["i_code64_na"], c_unit * 1e15)]
        params_path = os.path.join(workdir, "params.txt")
        write_params(params_path, p, hdr)
        if a.params_only:
            shutil.copyfile(params_path, a.params_only)
        print("ota_dc_gain_db = %.6g" % ota["dc_gain_db"])
        print("ota_gain_swing_db = %.6g" % ota["gain_swing_db"])
        print("ota_settle_ns = %.6g" % ota["settle_ns"])
        print("ota_vos_uv = %.6g" % (vos * 1e6))
        print("dac_lsb_mv = %.6g" % (p["dac_lsb_v"] * 1e3))
        print("dac_dither_lsb = %.6g" % p["dac_dither_lsb"])
        print("c_unit_ff = %.6g" % (c_unit * 1e15))
        print("settle_err_max = %.3g" % max(p["eps_1"], p["eps_2"], p["eps_3"]))
        if a.params_only:
            return 0
        # the model: 200 periods to settle, 200 recorded (50 whole periods of 500 kHz)
        rec = run_model_tone(workdir, params_path, F_TONE, A_TONE, 200, 200)
        g_model = mm.model_gain_db(rec, F_TONE, ladder.FS)
        g_tran, iters = run_tran(workdir)
        g_design = ladder.gain_db(F_TONE)
        print("tran_iterations = %d" % (iters if iters is not None else -1))
        print("gain_500k_design_db = %.6f" % g_design)
        print("gain_500k_model_db = %.6f" % g_model)
        print("gain_500k_tran_db = %.6f" % g_tran)
        print("gain_500k_delta_db = %.6f" % abs(g_model - g_tran))
        print("simulated: OTA, DAC and unit-capacitor block runs, the model in Icarus, and the whole "
              "analog filter in ngspice, at %s" % corner)
    except (ModelBenchError, mm.ModelMeasureError, OSError) as e:
        print("model.py: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
