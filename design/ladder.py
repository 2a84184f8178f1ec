#!/usr/bin/env python3
"""gailad ladder synthesis: the one source of every gain row's design value.

Doubly, equally terminated Butterworth ladder (Rs = RL = 1), LDI-transformed into three
fully differential SC integrators (INTEG1 = C1, INTEG2 = L2, INTEG3 = C3).

  g_k = 2 sin((2k - 1) pi / (2 N))                  Butterworth prototype elements
  w_c' = 2 f_s sin(pi f_c / f_s)                    LDI prewarp of the cutoff
  C_k / C_u = g_k f_s / w_c'                        integrating capacitor over sampling unit

Charge equations of the drawn phasing (n = end of phi1, n + 1/2 = end of phi2; INTEG1 and INTEG3
transfer on phi1, INTEG2 on phi2; a_k = C_u / C_k from the drawn unit counts):

  V2(n+1/2) = V2(n-1/2) + a2 [V1(n) - V3(n)]
  V1(n+1)   = V1(n)     + a1 [Vin(n+1/2) - V1(src) - V2(n+1/2)]
  V3(n+1)   = V3(n)     + a3 [V2(n+1/2) - V3(load)]

where the source damping V1(src) is V1(n) (delayed) or V1(n+1) (delay-free), and the load damping
V3(load) likewise. The drawn choice is source delayed, load delay-free (design review DR-11).
The output is V3 sampled at the end of phi2 (it holds through phi2), so a gain is |H(e^jwT)|.

The trim DAC's current flows into INTEG1's summing node in both phases (DR-13): with q = I T / C_u
per period, half of it reaches C1 during phi1 (before INTEG2 samples V1 at the end of phi1) and half
during phi2, after INTEG2 has sampled V1 and before INTEG1's own delayed damping branch samples it
at the end of phi2 (V1h = V1(n) + a1 q/2). With the delayed source damping that gives

  V1(n+1) = V1h + a1 [Vin - V1h - V2(n+1/2)] + a1 q/2 = V1(n) + a1 [...] + a1 (1 - a1/2) q

so the DC transresistance is (1 - a1/2) R_eq/2 = (1 - C_u/(2 C1)) R_eq/2, 0.844 R_eq/2 as drawn.

Overload (R3-2, DR-18): the ideal ladder from rest, driven by OVERLOAD_AMP (1 V peak differential,
2 Vpp) at OVERLOAD_F (550 kHz, near V1's peak gain) for OVERLOAD_T_ON (5 us), then by zero; the time
from the input's return until OUT stays within 1 mV is its linear settling (overload_settling), and
the ac bench's overload row allows that plus 1 us.

Run it to print the design table; `--json` prints the same as JSON for the benches.
"""
import argparse
import json
import math
import sys

import numpy as np

KB = 1.380649e-23

# The drawn design (architecture: one cap_cmim unit; C_u = 5 units, set by noise).
FS = 10e6
FC = 500e3
ORDER = 3
CU_UNITS = 5
UNIT_F = 85.6e-15        # nominal unit capacitance for the design table: 7.5 um square cap_cmim
                         # (1.5 fF/um2 x 56.25 um2 + 40 aF/um x 30 um); the noise bench measures it
DAMPING = ("delayed", "delay_free")   # (source, load): the drawn phasing


def butterworth_g(order):
    """Elements of the equally terminated Butterworth prototype, g_1 .. g_N."""
    if not isinstance(order, int) or order < 1:
        raise ValueError("order must be a positive integer")
    return [2.0 * math.sin((2 * k - 1) * math.pi / (2 * order)) for k in range(1, order + 1)]


def prewarped_wc(fs, fc):
    """LDI prewarp: the analogue cutoff whose LDI image falls at fc."""
    if not (fs > 0 and 0 < fc < fs / 2):
        raise ValueError("need 0 < fc < fs/2")
    return 2.0 * fs * math.sin(math.pi * fc / fs)


def ratios(fs=FS, fc=FC, order=ORDER):
    """C_k / C_u for each integrator."""
    wc = prewarped_wc(fs, fc)
    return [g * fs / wc for g in butterworth_g(order)]


def drawn_units(cu_units=CU_UNITS, fs=FS, fc=FC, order=ORDER):
    """Integrating capacitors in whole units, nearest to the ratios."""
    if not isinstance(cu_units, int) or cu_units < 1:
        raise ValueError("cu_units must be a positive integer")
    return [int(round(r * cu_units)) for r in ratios(fs, fc, order)]


def state_space(units=None, cu_units=CU_UNITS, damping=DAMPING):
    """(A, B, Bdac, C) of s(n+1) = A s(n) + B u(n+1/2) + Bdac q, y = C s.

    s = [V1(n), V2(n-1/2), V3(n)]. Bdac is the response to a constant current into INTEG1's summing
    node that delivers q (in units of C_u volts, q = I T / C_u) each period, half in each phase, as
    the trim DAC does (see the module's docstring, DR-13).
    """
    if units is None:
        units = drawn_units(cu_units)
    if len(units) != 3 or any(u <= 0 for u in units):
        raise ValueError("need three positive integrating-capacitor unit counts")
    src, load = damping
    for d in damping:
        if d not in ("delayed", "delay_free"):
            raise ValueError("damping must be 'delayed' or 'delay_free', got %r" % (d,))
    a1, a2, a3 = (cu_units / u for u in units)
    # V2' = V2 + a2 (V1 - V3)
    r2 = np.array([a2, 1.0, -a2])
    # V1' (1 + a1 [src free]) = V1 (1 - a1 [src delayed]) - a1 V2' + a1 u + a1 q
    k1 = 1.0 + (a1 if src == "delay_free" else 0.0)
    r1 = (np.array([1.0 - (a1 if src == "delayed" else 0.0), 0.0, 0.0]) - a1 * r2) / k1
    b1 = a1 / k1
    # V3' (1 + a3 [load free]) = V3 (1 - a3 [load delayed]) + a3 V2'
    k3 = 1.0 + (a3 if load == "delay_free" else 0.0)
    r3 = (np.array([0.0, 0.0, 1.0 - (a3 if load == "delayed" else 0.0)]) + a3 * r2) / k3
    A = np.vstack([r1, r2, r3])
    B = np.array([b1, 0.0, 0.0])
    C = np.array([0.0, 0.0, 1.0])
    # DAC: the phi2 half lands on V1 before INTEG1's phi2 sample of V1 (V1h = V1 + a1 q/2), the phi1
    # half during INTEG1's transfer. Delayed damping takes a1 V1h back; delay-free damping sees only
    # V1(n+1), so there both halves count in full.
    if src == "delayed":
        bd1 = a1 * (1.0 - a1) / 2.0 + a1 / 2.0
    else:
        bd1 = (a1 / 2.0 + a1 / 2.0) / k1
    Bd = np.array([bd1, 0.0, 0.0])
    return A, B, Bd, C


def response(f, units=None, cu_units=CU_UNITS, damping=DAMPING, fs=FS):
    """Complex H(e^{j 2 pi f / fs}) from Vin to V3."""
    A, B, _, C = state_space(units, cu_units, damping)
    z = np.exp(2j * math.pi * f / fs)
    return complex(C @ np.linalg.solve(z * np.eye(3) - A, B))


def gain_db(f, **kw):
    return 20.0 * math.log10(abs(response(f, **kw)))


def f3db(units=None, cu_units=CU_UNITS, damping=DAMPING, fs=FS):
    """Frequency where the gain falls 3.0103 dB below DC (bisection)."""
    dc = gain_db(0.0, units=units, cu_units=cu_units, damping=damping, fs=fs)
    lo, hi = 1.0, fs / 2 * 0.999
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if gain_db(mid, units=units, cu_units=cu_units, damping=damping, fs=fs) > dc - 10 * math.log10(2):
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


def dac_transresistance(cu_f, units=None, cu_units=CU_UNITS, damping=DAMPING, fs=FS):
    """DC output volts per ampere of differential current into INTEG1's summing nodes.

    A current I into the summing node puts q = I T / C_u (in C_u volts) into INTEG1 each period,
    half in each phase. With C_u in farads this gives R_eq times the DC gain of that path:
    (1 - C_u/(2 C1)) R_eq / 2 for the drawn phasing (0.844 R_eq/2), R_eq = 1 / (f_s C_u).
    """
    A, _, Bd, C = state_space(units, cu_units, damping)
    dc = float(C @ np.linalg.solve(np.eye(3) - A, Bd))
    return dc / (fs * cu_f)


def dac_factor(units=None, cu_units=CU_UNITS, damping=DAMPING):
    """The DAC's transresistance over R_eq/2: 1 - C_u/(2 C1) for the drawn phasing."""
    return 2.0 * dac_transresistance(1.0, units=units, cu_units=cu_units, damping=damping, fs=1.0)


def step_settling(steps=(32, 16, 8, 4, 2, 1), tol_lsb=0.25, units=None, cu_units=CU_UNITS,
                  damping=DAMPING, cycles=200):
    """Cycles after a DAC step of k LSB until the output stays within tol_lsb of its final value.

    Returns ({k: cycles}, overshoot fraction, cycle of the peak).
    """
    A, _, Bd, C = state_space(units, cu_units, damping)
    s = np.zeros(3)
    y = []
    for _ in range(cycles):
        s = A @ s + Bd
        y.append(float(C @ s))
    y = np.array(y)
    final = float(C @ np.linalg.solve(np.eye(3) - A, Bd))
    e = y / final - 1.0
    out = {}
    for k in steps:
        bad = np.nonzero(np.abs(e) * k >= tol_lsb)[0]
        out[k] = int(bad[-1]) + 2 if len(bad) else 1
    peak = int(np.argmax(y))
    return out, float(y[peak] / final - 1.0), peak + 1


# ---- overload (R3-2, DR-18): a tone at about V1's peak gain, twice beyond its linear swing, then zero
OVERLOAD_F = 550e3          # Hz, near V1's peak gain (547 kHz)
OVERLOAD_AMP = 1.0          # V peak, differential (2 Vpp)
OVERLOAD_T_ON = 5e-6        # s of tone; the input is zero after it
OVERLOAD_TOL = 1e-3         # V: OUT within this of its settled value
SAMPLE_U = 0.995            # the input is sampled at the end of phi2 (P2D falls ~99.5 ns into a period)
SAMPLE_Y = 0.98             # OUT is read at the end of phi2 (PHI2 falls 98 ns into a period)


def node_gain(f, node, units=None, cu_units=CU_UNITS, damping=DAMPING, fs=FS):
    """|V_node / Vin| at f for node 0, 1, 2 (V1, V2, V3), from the same state-space."""
    if node not in (0, 1, 2):
        raise ValueError("node must be 0, 1 or 2 (V1, V2, V3)")
    A, B, _, _ = state_space(units, cu_units, damping)
    z = np.exp(2j * math.pi * f / fs)
    return float(abs(np.linalg.solve(z * np.eye(3) - A, B)[node]))


def node_peak(node, f_lo=10e3, f_hi=2e6, n=2000, **kw):
    """(frequency, gain) of the largest |V_node / Vin| on a grid from f_lo to f_hi."""
    if not 0 < f_lo < f_hi:
        raise ValueError("need 0 < f_lo < f_hi")
    fr = np.linspace(f_lo, f_hi, n)
    g = np.array([node_gain(f, node, **kw) for f in fr])
    i = int(np.argmax(g))
    return float(fr[i]), float(g[i])


def overload_response(f=OVERLOAD_F, amp=OVERLOAD_AMP, t_on=OVERLOAD_T_ON, t_after=10e-6, units=None,
                      cu_units=CU_UNITS, damping=DAMPING, fs=FS):
    """The ideal (linear) ladder from rest with the overload stimulus: amp*sin(2 pi f t) from t = 0
    (a period boundary) to t_on, then zero. Returns (t_y, states): OUT and V1, V2 at the end of phi2
    of each period, t_y from the tone's start; states[k] = [V1, V2, V3]."""
    if f <= 0 or t_on <= 0 or t_after <= 0:
        raise ValueError("f, t_on and t_after must be positive")
    A, B, _, _ = state_space(units, cu_units, damping)
    T = 1.0 / fs
    n = int(math.ceil((t_on + t_after) / T))
    s = np.zeros(3)
    t_y, out = [], []
    for m in range(n):
        t_u = (m + SAMPLE_U) * T
        u = amp * math.sin(2 * math.pi * f * t_u) if t_u < t_on else 0.0
        s = A @ s + B * u
        t_y.append((m + 1 + SAMPLE_Y) * T)
        out.append(s.copy())
    return np.array(t_y), np.array(out)


def settle_time(t, y, t_from, tol, final=0.0):
    """Time from t_from to the first sample from which every later sample lies within tol of final.
    Raises if the last sample is not within tol (not settled in the record)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or len(t) < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("need matching, increasing sample times")
    after = t >= t_from
    if not np.any(after):
        raise ValueError("no sample after t_from")
    ta, ya = t[after], y[after]
    bad = np.nonzero(np.abs(ya - final) > tol)[0]
    if len(bad) and bad[-1] == len(ya) - 1:
        raise ValueError("not settled within the record")
    k0 = bad[-1] + 1 if len(bad) else 0
    return float(ta[k0] - t_from)


def overload_settling(f=OVERLOAD_F, amp=OVERLOAD_AMP, t_on=OVERLOAD_T_ON, tol=OVERLOAD_TOL, **kw):
    """The ideal ladder's linear settling of OUT to tol after the overload stimulus (seconds from
    the input's return to zero), and the peaks of |V1|, |V2|, |V3| (differential) during it."""
    t, st = overload_response(f, amp, t_on, **kw)
    settle = settle_time(t, st[:, 2], t_on, tol)
    peaks = [float(np.max(np.abs(st[:, k]))) for k in range(3)]
    return settle, peaks


def branch_noise_paths(units=None, cu_units=CU_UNITS, damping=DAMPING):
    """Per switched branch: (name, integrator index, vector that maps its injected noise voltage).

    A sampled noise voltage v on a branch's C_u enters its integrator as a1 v (like that branch's
    input). The seven branches: INTEG1 Vin, V1, V2; INTEG2 V1, V3; INTEG3 V2, V3.
    """
    names = [("integ1_vin", 0), ("integ1_v1", 0), ("integ1_v2", 0),
             ("integ2_v1", 1), ("integ2_v3", 1), ("integ3_v2", 2), ("integ3_v3", 2)]
    return names


def ktc_noise_vrms(temp_k=300.0, cu_f=CU_UNITS * UNIT_F, f_hi=1e6, units=None, cu_units=CU_UNITS,
                   damping=DAMPING, fs=FS, npts=2000):
    """Differential output noise (V rms, DC..f_hi) from kT/C of the seven switched branches.

    Each branch samples 4kT/C_u (differential: 2kT/C per side per cycle) once a period; that white
    sequence (PSD 4kT/C_u / f_s one-sided x2 / 2) reaches V3 through the transfer from its
    integrator's summing node, shaped by the drawn phasing.
    """
    if temp_k <= 0 or cu_f <= 0 or not (0 < f_hi <= fs / 2):
        raise ValueError("bad noise arguments")
    A, _, _, C = state_space(units, cu_units, damping)
    if units is None:
        units = drawn_units(cu_units)
    a = [cu_units / u for u in units]
    var = 4.0 * KB * temp_k / cu_f
    freqs = np.linspace(0.0, f_hi, npts)
    total = 0.0
    for _, idx in branch_noise_paths(units, cu_units, damping):
        # injection vector: the noise enters the integrator it feeds; for INTEG2 it also
        # reaches INTEG1/3 through the same-cycle updates, so derive it from the state space
        # by perturbing that integrator's equation.
        inj = _injection_vector(idx, a, damping)
        h2 = np.array([abs(C @ np.linalg.solve(np.exp(2j * math.pi * f / fs) * np.eye(3) - A, inj)) ** 2
                       for f in freqs])
        # one-sided PSD of a white sampled sequence of variance var: 2 var / fs
        total += var * 2.0 / fs * np.trapezoid(h2, freqs)
    return math.sqrt(total)


def dac_noise_vrms(freqs, s_i, cu_f, f_hi=1e6, units=None, cu_units=CU_UNITS, damping=DAMPING, fs=FS,
                   npts=2000):
    """Output noise (V rms, DC..f_hi) of a differential current noise PSD s_i (A^2/Hz, one-sided,
    given at freqs) flowing into INTEG1's summing nodes: integrated over each period (sinc) and
    shaped by the ladder from INTEG1's charge input to V3."""
    freqs = np.asarray(freqs, dtype=float)
    s_i = np.asarray(s_i, dtype=float)
    if freqs.ndim != 1 or freqs.shape != s_i.shape or len(freqs) < 2 or np.any(s_i < 0):
        raise ValueError("need matching frequency and PSD arrays")
    if freqs[0] > 100.0 or freqs[-1] < f_hi:
        raise ValueError("the PSD must span 100 Hz to f_hi")
    A, _, Bd, C = state_space(units, cu_units, damping)
    f = np.linspace(0.0, f_hi, npts)
    s = np.interp(f, freqs, s_i)
    req = 1.0 / (fs * cu_f)
    h = np.array([abs(C @ np.linalg.solve(np.exp(2j * math.pi * x / fs) * np.eye(3) - A, Bd)) for x in f])
    h = h * req * np.abs(np.sinc(f / fs))
    return math.sqrt(np.trapezoid(s * h ** 2, f))


# ---------------------------------------------------------------- OTA noise paths (DR-14)

OTA_NOISE_PARTS = ("lf", "transfer", "hold")


def ota_noise_gain2(freqs, ota, part, r=1.0, units=None, cu_units=CU_UNITS, fs=FS):
    """|H(f)|^2 from one OTA's noise to OUT sampled at the end of phi2, for the drawn phasing.

    ota: 0, 1, 2 (INTEG1, INTEG2, INTEG3). Each OTA's noise appears as its summing-node voltage x
    (the OTA's input-referred noise, as the feedback leaves it) and at its output. In the transfer
    phase every sampling capacitor whose top plate is on the summing node takes x into the state:
    INTEG1's three branches (3 a1 x), INTEG2's two (2 a2 x), INTEG3's V2 branch (a3 x; the
    delay-free damping branch has its bottom plate on the output, so x cancels there). A branch
    of the next stage that samples the output in that phase reads the new state plus r x (r = 1 +
    C_par/C_int: the summing node's parasitics). In the hold phase the charge is kept and the
    output is the state plus e_H (the hold phase's output noise). Readers (drawn phasing):
    V1 in INTEG1's transfer (phi1) by INTEG2, in its hold (phi2) by its own V1 branch; V2 in
    INTEG2's transfer (phi2) by INTEG1 and INTEG3; V3 in INTEG3's transfer (phi1) by INTEG2; OUT
    is V3 at the end of phi2 (INTEG3's hold). INTEG2's hold-phase noise is read by nobody.

    part "transfer": a white sampled sequence of x (unit variance), the phase's end sample;
    "hold": a white sampled sequence of e_H (unit variance); "lf": a continuous low-frequency
    noise v (x = v at the end of the transfer phase and e_H = r v at the end of the hold phase,
    half a period apart), PSD at f in, PSD at f out. Returns an array of |H|^2 at freqs.
    """
    if ota not in (0, 1, 2):
        raise ValueError("ota must be 0, 1 or 2")
    if part not in OTA_NOISE_PARTS:
        raise ValueError("part must be one of %s" % (OTA_NOISE_PARTS,))
    if not r > 0:
        raise ValueError("r must be positive")
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    out = np.empty(len(freqs))
    for i, f in enumerate(freqs):
        src = {}
        if part in ("transfer", "lf"):
            src["x%d" % (ota + 1)] = 1.0
        if part == "hold":
            src["e%d" % (ota + 1)] = 1.0
        if part == "lf":
            src["e%d" % (ota + 1)] = r
        out[i] = abs(out_phasor(f, src, r=(r, r, r), units=units, cu_units=cu_units, fs=fs)) ** 2
    return out


def out_phasor(f, src, r=(1.0, 1.0, 1.0), units=None, cu_units=CU_UNITS, fs=FS):
    """OUT (V3 at the end of phi2) for phasor inputs at f, from the charge equations of the drawn
    phasing (source damping delayed, load damping delay-free) with the OTAs' noise in them.

    src: {"u": input, "x1", "x2", "x3": summing-node noise at the end of that OTA's transfer
    phase, "e1", "e3": output noise at the end of INTEG1's / INTEG3's hold phase; "e2", INTEG2's
    hold-phase noise, is accepted and read by nobody}. Phasors are
    referred to the end of phi1 (time n); samples at the end of phi2 carry exp(j pi f / fs).
    r: each integrator's readout factor of x in its transfer phase.
    """
    if units is None:
        units = drawn_units(cu_units)
    bad = set(src) - {"u", "x1", "x2", "x3", "e1", "e2", "e3"}
    if bad:
        raise ValueError("unknown sources %s" % sorted(bad))
    a1, a2, a3 = (cu_units / u for u in units)
    z = np.exp(2j * math.pi * f / fs)
    h = np.exp(1j * math.pi * f / fs)
    u, x1, x2, x3 = (src.get(k, 0.0) for k in ("u", "x1", "x2", "x3"))
    e1, e3 = src.get("e1", 0.0), src.get("e3", 0.0)
    r1, r2, r3 = r
    # unknowns [A1, B2, A3]: V1 state at n, V2 state at n+1/2, V3 state at n
    # phi2:  B2 (1 - 1/z) = a2 [(A1 + r1 x1) - (A3 + r3 x3)] + 2 a2 x2 h
    # phi1:  A1 (z - 1) = a1 [u h - (A1 + e1 h) - (B2 + r2 x2 h)] + 3 a1 x1 z
    #        A3 (z (1 + a3) - 1) = a3 (B2 + r2 x2 h) + a3 x3 z
    m = np.array([[-a2, 1.0 - 1.0 / z, a2],
                  [z - 1.0 + a1, a1, 0.0],
                  [0.0, -a3, z * (1.0 + a3) - 1.0]], dtype=complex)
    b = np.array([a2 * (r1 * x1 - r3 * x3) + 2.0 * a2 * x2 * h,
                  a1 * (u * h - e1 * h - r2 * x2 * h) + 3.0 * a1 * x1 * z,
                  a3 * r2 * x2 * h + a3 * x3 * z], dtype=complex)
    a1s, b2s, a3s = np.linalg.solve(m, b)
    return complex(a3s + e3 * h)


def _injection_vector(idx, a, damping):
    """State response to a unit voltage injected on one branch of integrator idx (0, 1, 2)."""
    a1, a2, a3 = a
    src, load = damping
    k1 = 1.0 + (a1 if src == "delay_free" else 0.0)
    k3 = 1.0 + (a3 if load == "delay_free" else 0.0)
    if idx == 0:
        return np.array([a1 / k1, 0.0, 0.0])
    if idx == 1:
        # V2' gets a2 v, which V1' and V3' see in the same period
        return np.array([-a1 * a2 / k1, a2, a3 * a2 / k3])
    if idx == 2:
        return np.array([0.0, 0.0, a3 / k3])
    raise ValueError("integrator index must be 0, 1 or 2")


def design_table(cu_units=CU_UNITS, fs=FS, fc=FC):
    units = drawn_units(cu_units, fs, fc)
    r = ratios(fs, fc)
    cu_f = cu_units * UNIT_F
    settle, overshoot, peak = step_settling(units=units, cu_units=cu_units)
    alt = ("delayed", "delayed")
    t = {
        "g": butterworth_g(ORDER),
        "fs_hz": fs,
        "fc_hz": fc,
        "wc_prewarped_rad_s": prewarped_wc(fs, fc),
        "ratios": r,
        "cu_units": cu_units,
        "units": units,
        "ratio_error_pct": [100.0 * (u / cu_units / x - 1.0) for u, x in zip(units, r)],
        "damping": list(DAMPING),
        "gain_dc_db": gain_db(0.0, units=units, cu_units=cu_units, fs=fs),
        "gain_100k_db": gain_db(100e3, units=units, cu_units=cu_units, fs=fs),
        "gain_500k_db": gain_db(500e3, units=units, cu_units=cu_units, fs=fs),
        "gain_2mhz_db": gain_db(2e6, units=units, cu_units=cu_units, fs=fs),
        "f3db_hz": f3db(units=units, cu_units=cu_units, fs=fs),
        "atten_2mhz_db": gain_db(0.0, units=units, cu_units=cu_units, fs=fs)
        - gain_db(2e6, units=units, cu_units=cu_units, fs=fs),
        "atten_2mhz_both_delayed_db": gain_db(0.0, units=units, cu_units=cu_units, damping=alt, fs=fs)
        - gain_db(2e6, units=units, cu_units=cu_units, damping=alt, fs=fs),
        "dac_transresistance_ohm": dac_transresistance(cu_f, units=units, cu_units=cu_units, fs=fs),
        "r_eq_ohm": 1.0 / (fs * cu_f),
        "dac_factor": dac_factor(units=units, cu_units=cu_units),
        "ktc_noise_uvrms": 1e6 * ktc_noise_vrms(cu_f=cu_f, units=units, cu_units=cu_units, fs=fs),
        "ktc_noise_mirrored_uvrms": 1e6 * ktc_noise_vrms(cu_f=cu_f, units=units, cu_units=cu_units,
                                                         damping=("delay_free", "delayed"), fs=fs),
        "step_overshoot_pct": 100.0 * overshoot,
        "step_peak_cycle": peak,
        "settle_cycles_quarter_lsb": {str(k): v for k, v in settle.items()},
    }
    f1, g1 = node_peak(0, units=units, cu_units=cu_units, fs=fs)
    ovl, peaks = overload_settling(units=units, cu_units=cu_units, fs=fs)
    t.update({
        "v1_peak_hz": f1,
        "v1_peak_gain": g1,
        "overload_f_hz": OVERLOAD_F,
        "overload_amp_v": OVERLOAD_AMP,
        "overload_t_on_us": OVERLOAD_T_ON * 1e6,
        "overload_peaks_v": peaks,
        "overload_settle_us": ovl * 1e6,
        "overload_recover_limit_us": ovl * 1e6 + 1.0,
    })
    return t


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    p.add_argument("--cu-units", type=int, default=CU_UNITS)
    p.add_argument("--fs", type=float, default=FS)
    p.add_argument("--fc", type=float, default=FC)
    p.add_argument("--json", action="store_true", help="print the table as JSON")
    a = p.parse_args(argv)
    try:
        t = design_table(a.cu_units, a.fs, a.fc)
    except ValueError as e:
        print("ladder.py: %s" % e, file=sys.stderr)
        return 2
    if a.json:
        print(json.dumps(t, indent=1))
        return 0
    print("gailad ladder design (design/ladder.py)")
    print("g = %s" % ", ".join("%.4f" % g for g in t["g"]))
    print("w_c' = %.5g rad/s; ratios C/C_u = %s" % (t["wc_prewarped_rad_s"], ", ".join("%.4f" % r for r in t["ratios"])))
    print("drawn: C_u = %d units; C1, L2, C3 = %s units; ratio error %s %%" % (
        t["cu_units"], ", ".join(str(u) for u in t["units"]), ", ".join("%+.3f" % e for e in t["ratio_error_pct"])))
    print("phasing: source damping %s, load damping %s" % tuple(t["damping"]))
    for k in ("gain_dc_db", "gain_100k_db", "gain_500k_db", "gain_2mhz_db"):
        print("%-14s %8.3f dB" % (k, t[k]))
    print("f_-3dB         %8.1f kHz" % (t["f3db_hz"] / 1e3))
    print("atten 2 MHz    %8.2f dB below DC (both dampings delayed: %.2f dB)" % (
        t["atten_2mhz_db"], t["atten_2mhz_both_delayed_db"]))
    print("DAC transresistance %.1f kohm = %.4f R_eq/2 (R_eq = %.1f kohm)" % (
        t["dac_transresistance_ohm"] / 1e3, t["dac_factor"], t["r_eq_ohm"] / 1e3))
    print("kT/C noise DC-1 MHz %.1f uVrms (mirrored phasing %.1f uVrms)" % (t["ktc_noise_uvrms"], t["ktc_noise_mirrored_uvrms"]))
    print("step: overshoot %.1f %% at cycle %d; settle to 0.25 LSB: %s" % (
        t["step_overshoot_pct"], t["step_peak_cycle"],
        ", ".join("%s LSB %d" % (k, v) for k, v in t["settle_cycles_quarter_lsb"].items())))
    print("V1's peak gain %.3f at %.1f kHz" % (t["v1_peak_gain"], t["v1_peak_hz"] / 1e3))
    print("overload: %.2f V peak differential at %.0f kHz for %.1f us, then zero: peaks V1 %.3f, V2 %.3f, "
          "V3 %.3f V differential (linear); OUT within %.1f mV %.2f us after the input's return "
          "(recover_us limit %.2f us)" % (
              t["overload_amp_v"], t["overload_f_hz"] / 1e3, t["overload_t_on_us"], *t["overload_peaks_v"],
              OVERLOAD_TOL * 1e3, t["overload_settle_us"], t["overload_recover_limit_us"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
