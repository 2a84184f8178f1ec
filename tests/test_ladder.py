"""Known answers of design/ladder.py, and bad input that must fail."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import ladder  # noqa: E402


def test_butterworth_elements():
    g = ladder.butterworth_g(3)
    assert g == pytest.approx([1.0, 2.0, 1.0], abs=1e-12)
    # fifth order (the later version): 0.618, 1.618, 2, 1.618, 0.618
    assert ladder.butterworth_g(5) == pytest.approx([0.618034, 1.618034, 2.0, 1.618034, 0.618034], abs=1e-6)


def test_prewarp_and_ratios():
    assert ladder.prewarped_wc(10e6, 500e3) == pytest.approx(3.1287e6, rel=1e-4)
    assert ladder.ratios() == pytest.approx([3.1962, 6.3925, 3.1962], abs=1e-4)
    assert ladder.drawn_units() == [16, 32, 16]


def test_dc_gain_is_half():
    assert ladder.gain_db(0.0) == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert ladder.gain_db(0.0) == pytest.approx(-6.0206, abs=1e-4)


def test_design_values():
    t = ladder.design_table()
    assert t["gain_100k_db"] == pytest.approx(-6.017, abs=0.002)
    assert t["gain_500k_db"] == pytest.approx(-8.99, abs=0.02)
    assert t["atten_2mhz_db"] == pytest.approx(34.1, abs=0.05)
    assert t["f3db_hz"] == pytest.approx(501.5e3, rel=2e-3)


def test_chosen_phasing_attenuates_more_than_both_delayed():
    t = ladder.design_table()
    assert t["atten_2mhz_both_delayed_db"] == pytest.approx(31.4, abs=0.05)
    assert t["atten_2mhz_db"] > t["atten_2mhz_both_delayed_db"] + 2.0


def test_ktc_depends_on_which_end_is_delay_free():
    # the first circuit's C_u (5 units of 40 fF): 156 and 170 uVrms (design review DR-11)
    cu = 5 * 40e-15
    assert 1e6 * ladder.ktc_noise_vrms(cu_f=cu) == pytest.approx(156, abs=1.5)
    assert 1e6 * ladder.ktc_noise_vrms(cu_f=cu, damping=("delay_free", "delayed")) == pytest.approx(170, abs=1.5)
    # revision 2's unit (7.5 um square, 85.6 fF): inside the 110 uVrms budget line
    t = ladder.design_table()
    assert t["ktc_noise_uvrms"] == pytest.approx(106.8, abs=0.5)
    # kT/C scales as 1/sqrt(C): four times the capacitor halves the noise
    a = ladder.ktc_noise_vrms(cu_f=200e-15)
    b = ladder.ktc_noise_vrms(cu_f=800e-15)
    assert a / b == pytest.approx(2.0, rel=1e-9)


def _charge_sim_dc(cu_f, i_dac, units, cu_units=5, damping=("delayed", "delay_free"), fs=10e6,
                   periods=600, sub=50):
    """Time-step the three integrators' charges with a constant current into INTEG1's summing node.

    Ideal OTAs (summing nodes at virtual ground), instantaneous charge transfer at the start of
    each transfer phase; phi1 is the first half period, phi2 the second. The current I charges C1
    in every sub-step of both phases. Branch capacitors sample at the end of their sampling
    phase: INTEG1's (Vin = 0, V2 and, delayed, V1) at the end of phi2; INTEG2's (V1, V3) at the
    end of phi1; INTEG3's V2 branch at the end of phi2 and its delay-free damping branch, connected
    between V3 and the summing node through phi1, holds C_u V3 at the end of phi1.
    Returns V3 at the end of the last phi2 (the output sample).
    """
    c1, c2, c3 = (u * cu_f / cu_units for u in units)
    cu = cu_f
    src, load = damping
    t_half = 0.5 / fs
    dt = t_half / sub
    v1 = v2 = v3 = 0.0
    s1_v2 = s1_v1 = s3_v2 = s3_v3 = 0.0   # branch samples (INTEG1, INTEG3) from the previous period
    for _ in range(periods):
        # ---- phi1: INTEG1 and INTEG3 transfer
        # INTEG1: its branches put -cu (V2 + V1damp) on its summing node (Vin = 0); delay-free
        # damping would see V1 at the end of the transfer: v1 (c1 + cu) = c1 v1 - cu s1_v2
        if src == "delayed":
            v1 += (-cu * s1_v2 - cu * s1_v1) / c1
        else:
            v1 = (c1 * v1 - cu * s1_v2) / (c1 + cu)
        # INTEG3: V2 branch in, damping branch between V3 and the summing node
        if load == "delay_free":
            v3 = (c3 * v3 + cu * s3_v2) / (c3 + cu)
        else:
            v3 += cu * (s3_v2 - s3_v3) / c3
        # through phi1 a delay-free damping branch sits beside C1 (both from V1 to the summing node)
        c1_phi1 = c1 + (cu if src == "delay_free" else 0.0)
        for _ in range(sub):
            v1 += i_dac * dt / c1_phi1
        # end of phi1: INTEG2 samples V1 and V3; a delayed load damping samples V3 here too
        s2_v1, s2_v3 = v1, v3
        s3_v3 = v3
        # ---- phi2: INTEG2 transfers (V1 direct, V3 crossed)
        v2 += cu * (s2_v1 - s2_v3) / c2
        for _ in range(sub):
            v1 += i_dac * dt / c1
        # end of phi2: INTEG1's and INTEG3's branches sample
        s1_v2, s1_v1, s3_v2 = v2, v1, v2
    return v3


def test_dac_transresistance_against_charge_simulation():
    """DR-13: the DAC's charge flows in both phases; ladder.py must give the factor 1 - C_u/(2 C1)."""
    units = ladder.drawn_units()
    cu_f = 400e-15
    i_dac = 1e-9
    v3 = _charge_sim_dc(cu_f, i_dac, units)
    r_sim = v3 / i_dac
    r = ladder.dac_transresistance(cu_f)
    assert r == pytest.approx(r_sim, rel=2e-3)
    req = 1.0 / (10e6 * cu_f)
    # the factor itself, 1 - 5/32, and not the charge-all-in-phi1 figure R_eq/2
    assert r / (req / 2) == pytest.approx(1.0 - 5.0 / 32.0, rel=2e-3)
    assert abs(r_sim / (req / 2) - 1.0) > 0.1
    assert ladder.dac_factor() == pytest.approx(0.84375, rel=1e-9)


def test_dac_transresistance_sign_and_scale():
    # twice the current gives twice the output; a negative current the opposite sign; C_u halves R
    units = ladder.drawn_units()
    a = _charge_sim_dc(400e-15, 1e-9, units)
    b = _charge_sim_dc(400e-15, -2e-9, units)
    assert b == pytest.approx(-2.0 * a, rel=1e-9)
    assert ladder.dac_transresistance(200e-15) == pytest.approx(2.0 * ladder.dac_transresistance(400e-15), rel=1e-12)


def test_dac_transresistance_delay_free_source_against_charge_simulation():
    # the other source phasing: delay-free damping sees both halves in full
    units = ladder.drawn_units()
    damping = ("delay_free", "delay_free")
    r_sim = _charge_sim_dc(400e-15, 1e-9, units, damping=damping) / 1e-9
    r = ladder.dac_transresistance(400e-15, damping=damping)
    assert r == pytest.approx(r_sim, rel=2e-3)


def test_step_settling_table():
    settle, overshoot, peak = ladder.step_settling()
    assert settle == {32: 31, 16: 22, 8: 21, 4: 19, 2: 11, 1: 9}
    assert overshoot == pytest.approx(0.079, abs=0.002)
    assert peak == 16


@pytest.mark.parametrize("args", [["--cu-units", "0"], ["--cu-units", "x"], ["--fc", "6e6"], ["--fs", "-1"]])
def test_garbled_input_fails(args):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "design", "ladder.py")] + args,
                       capture_output=True, text=True)
    assert r.returncode != 0


def test_bad_damping_and_units_fail():
    with pytest.raises(ValueError):
        ladder.state_space(damping=("delayed", "sideways"))
    with pytest.raises(ValueError):
        ladder.state_space(units=[16, 32])
    with pytest.raises(ValueError):
        ladder.butterworth_g(0)


# ---- overload (R3-2, DR-18)

def test_v1_peak_gain_is_the_reviews():
    f, g = ladder.node_peak(0)
    assert g == pytest.approx(0.855, abs=0.002)
    assert f == pytest.approx(547e3, abs=3e3)
    # V3's gain at DC is the filter's 0.5, V1's too (equally terminated ladder)
    assert ladder.node_gain(1.0, 2) == pytest.approx(0.5, abs=1e-6)
    assert ladder.node_gain(1.0, 0) == pytest.approx(0.5, abs=1e-6)


def test_overload_settling_known_answer():
    settle, peaks = ladder.overload_settling()
    assert settle * 1e6 == pytest.approx(3.80, abs=0.005)
    # 2 Vpp at about V1's peak: V1 reaches 0.85 V differential, 0.43 V a side, beyond +-0.3 V
    assert peaks[0] == pytest.approx(0.853, abs=0.005)
    assert peaks[0] / 2 > 0.3
    t = ladder.design_table()
    assert t["overload_settle_us"] == pytest.approx(3.80, abs=0.005)
    assert t["overload_recover_limit_us"] == pytest.approx(t["overload_settle_us"] + 1.0, abs=1e-12)


def test_overload_settling_scales_as_a_linear_system():
    # twice the tone takes as long to reach 2 mV as the tone takes to reach 1 mV; and longer to 1 mV
    s1, p1 = ladder.overload_settling(amp=1.0, tol=1e-3)
    s2, p2 = ladder.overload_settling(amp=2.0, tol=2e-3)
    assert s2 == pytest.approx(s1, abs=1e-12)
    assert p2 == pytest.approx([2 * x for x in p1], rel=1e-12)
    assert ladder.overload_settling(amp=2.0, tol=1e-3)[0] > s1


def test_settle_time_known_answers_and_bad_input():
    t = np.arange(20) * 1e-7
    y = np.zeros(20)
    y[7] = 5e-3          # last excursion at sample 7: settled from sample 8
    assert ladder.settle_time(t, y, 2e-7, 1e-3) == pytest.approx(6e-7, abs=1e-15)
    assert ladder.settle_time(t, -y, 2e-7, 1e-3) == pytest.approx(6e-7, abs=1e-15)
    # around a settled value other than zero
    assert ladder.settle_time(t, y + 0.3, 2e-7, 1e-3, final=0.3) == pytest.approx(6e-7, abs=1e-15)
    # an excursion before t_from does not count
    assert ladder.settle_time(t, y, 9e-7, 1e-3) == pytest.approx(0.0, abs=1e-15)
    y2 = y.copy()
    y2[-1] = 5e-3
    with pytest.raises(ValueError):
        ladder.settle_time(t, y2, 2e-7, 1e-3)         # not settled in the record
    with pytest.raises(ValueError):
        ladder.settle_time(t[:-1], y, 2e-7, 1e-3)     # mismatched lengths
    with pytest.raises(ValueError):
        ladder.settle_time(t[::-1], y, 2e-7, 1e-3)    # time not increasing
    with pytest.raises(ValueError):
        ladder.settle_time(t, y, 5e-6, 1e-3)          # nothing after t_from
