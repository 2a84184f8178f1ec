"""Known answers of design/ladder.py, and bad input that must fail."""
import math
import os
import subprocess
import sys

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


def test_dac_transresistance_is_half_req():
    r = ladder.dac_transresistance(200e-15)
    assert r == pytest.approx(250e3, rel=1e-9)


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
