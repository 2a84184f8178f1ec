#!/usr/bin/env python3
"""gailad sfdr bench (command, the model only, at typical): SFDR for a 0.6 Vpp differential 100 kHz
input tone.

The model (model/gailad_model.sv) runs in Icarus with model/params_tt.txt, the parameter file that
benches/model.py writes from its block runs at tt (committed with its generator; its header names
the run). The input is a 0.3 V peak differential sine at 100 kHz, trim at mid-code, CAL low. After
500 periods to settle, 4,000 periods of OUT are recorded (40 whole periods of the tone: coherent,
every harmonic on a bin of its own). SFDR is the tone's bin over the largest other bin, DC excluded
(benches/model_measure.py). Prints sfdr_db, the spur's frequency (sfdr_spur_hz), the third
harmonic relative to the tone (hd3_dbc) and the tone's gain (gain_100k_model_db), and writes the
spectrum (sfdr_spectrum.txt: Hz, dB relative to the tone) for the datasheet's plot. Exits 1 with no
figure when a run or a reading fails.

The model's nonlinearity is the OTAs' gain compression (g(v) in the model); the input switches'
and the sampling capacitors' nonlinearity are not in it, so this is the OTAs' share of the SFDR.
"""
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402
import model  # noqa: E402
import model_measure as mm  # noqa: E402

F_TONE = 100e3
A_PEAK = 0.3          # 0.6 Vpp differential
SETTLE = 500
NSAMP = 4000


def main():
    try:
        workdir = os.environ.get("SIGNOFF_DIR") or ""
        if not workdir:
            raise model.ModelBenchError("$SIGNOFF_DIR is not set (run through signoff)")
        os.makedirs(workdir, exist_ok=True)
        params = os.path.join(ROOT, "model", "params_tt.txt")
        mm.read_params_file(params)
        rec = model.run_model_tone(workdir, params, F_TONE, A_PEAK, SETTLE, NSAMP, name="sfdr_tone")
        sfdr, spur = mm.sfdr_db(rec["vout"], F_TONE, ladder.FS)
        s = mm.spectrum_db(rec["vout"])
        k0 = int(round(F_TONE * NSAMP / ladder.FS))
        hd3 = s[3 * k0] - s[k0]
        g = mm.model_gain_db(rec, F_TONE, ladder.FS)
        # the spectrum for the datasheet's plot (scripts/plots.py sfdr): Hz, dB relative to the tone
        with open(os.path.join(workdir, "sfdr_spectrum.txt"), "w") as f:
            f.write("# sfdr bench: spectrum of OUT on the model, Hz and dB relative to the tone's bin\n")
            for k in range(1, NSAMP // 2 + 1):
                f.write("%.6g %.4f\n" % (k * ladder.FS / NSAMP, s[k] - s[k0]))
        print("gain_100k_model_db = %.6f" % g)
        print("hd3_dbc = %.2f" % hd3)
        print("sfdr_spur_hz = %.6g" % (spur * ladder.FS / NSAMP))
        print("sfdr_db = %.2f" % sfdr)
        print("simulated: the real-number model in Icarus with model/params_tt.txt (tt), "
              "0.3 V peak at 100 kHz, %d periods recorded" % NSAMP)
    except (model.ModelBenchError, mm.ModelMeasureError, OSError) as e:
        print("sfdr.py: %s" % e, file=sys.stderr)
        return 1
    if not math.isfinite(sfdr):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
