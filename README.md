# gailad

gailad is a self-calibrating, fully differential third-order switched-capacitor low-pass filter on
IHP SG13G2 for the optical-monitor channel of a transceiver chip, between the photodiode-current
front end and the monitor ADC. Its 500 kHz cutoff is set by capacitor ratios and a 10 MHz clock
(an equally terminated Butterworth ladder, LDI-transformed into three SC integrators), its DC gain
is −6.02 dB, and each time it leaves reset it trims its own differential output offset to 1.5 mV
or less: with its input branches on VOCM, a 7-bit current-steering DAC into the first integrator is
searched twice by successive approximation, the second time with the comparator's inputs
exchanged, and the two codes are averaged (half codes by dither) so the comparator's offset
cancels.

```
             CAL (level-shifted)                                   to monitor ADC
INP ─┐      ┌─────────┐    ┌─────────┐    ┌─────────┐             ┌─> OUTP
INN ─┴─[in]─┤ INTEG1  ├──> │ INTEG2  ├──> │ INTEG3  ├─────────────┼─> OUTN
            │ C1, Rs  │ <──┤  L2     │ <──┤ C3, RL  │             │
            └────▲────┘    └─────────┘    └─────────┘             │
                 │ differential current                           │ CONN, SWAP (level-shifted)
            ┌────┴────┐    ┌──────────┐   ┌──────────────────┐    │
            │ TRIM DAC│<───┤ CAL LOGIC│<──┤ COMPARATOR       │<───┘
            │ 7 b +   │code│ (SV)     │cmp│ preamp+StrongARM │
            │ dither  │    └──────────┘   │ + SR latch       │
            └─────────┘                   └──────────────────┘
 BIAS (constant-gm + start-up, VOCM, VCMI) ──> OTAs, comparator, DAC servo
 BANDGAP (pnpMPA, current mode, start-up) ──> V_ref of the DAC's SC reference
 PHASES (PHI1, PHI2 in; buffered, delayed, non-overlap enforced, VDDH) ──> every switch
 LEVEL SHIFTERS (VDD → VDDH) for CAL, CONN, SWAP
```

## Results

Every figure below is from the run named beside it; "schematic" means the transistor-level
schematic with estimated wire loads (nothing is drawn yet), "model" would mean the real-number
model (not built yet). A row not met is listed in `signoff/pending` with its reason.

Run: `signoff run signoff/gailad.toml` inside `bash .ci/run` on a clean clone of commit 4e1ed97,
2026-12-24, 8 cores (31 min for signoff run). All figures: schematic.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| gain at 100 kHz, error (ac) | ±0.3 dB | −0.013 dB | −0.012 dB | −0.031 dB | met |
| gain at 500 kHz, error (ac) | ±0.5 dB | −0.040 dB | −0.039 dB | −0.072 dB | met |
| attenuation at 2 MHz below DC (ac) | ≥ 30 dB | 34.14 dB | 34.19 dB | 34.15 dB | met |
| offset after calibration (whole) | ≤ 1.5 mV | 0.18 mV | no value | 0.41 mV | pending: ss_cold stops at its operating point |
| offset after, fixed-seed mismatch, 8 samples (whole) | ≤ 1.5 mV | 0.17, 0.26, 0.61 mV (3 of 8 ran) | | | pending: 5 samples stop (timestep too small) |
| offset before calibration (stretch, printed) | ≤ 40 mV | 0.12 mV nominal; 9.0–11.3 mV in the samples that ran | | 0.15 mV | printed |
| calibration time (whole) | ≤ 480 cycles | 423 | no value | 423 | pending (ss_cold) |
| supply current, both rails (whole, tt) | ≤ 2.6 mA | 0.54 mA (calibrating), 0.51 mA (running); logic not included | | | met |
| function: gain at 100 kHz after calibration (whole) | ±0.3 dB | −0.016 dB | no value | −0.019 dB | function_tt met; function pending (ss_cold) |
| noise DC–1 MHz, estimate (noise, tt), flicker from 10 Hz | ≤ 300 µVrms | 195 µVrms (kT/C 107, OTA3 100, OTA1+2 124, DAC 35) ¹ | | | met ¹ |
| DM phase margin, lowest of 3 OTAs and the DAC servo (loop) | ≥ 60° | 78.8° (servo) ¹ | 80.1° (servo) ¹ | 77.8° (servo) ¹ | met ¹ |
| CM phase margin, lowest of 3 CMFB loops (loop) | ≥ 45° | 85.7° ¹ | 78.6° ¹ | 93.9° ¹ | met ¹ |
| bias start-up, 1 µs and 1 ms ramps (startup) | ≤ 10 µs | 0 µs | 0.15 µs | 0.03 µs | met |
| logic reset test in Icarus (logic) | 0 unknown | 0 | | | met |
| logic self-checking bench around the model | 0 failures | not built | | | pending |
| model agreement at 500 kHz; SFDR (stretch) | 0.3 dB; 60 dB | not built | | | pending |
| flow: setup, hold slack, route violations | ≥ 0, ≥ 0, 0 | not built | | | pending |

¹ Revision 2 (7.5 µm unit capacitor, gailad_ota at twice the first widths and currents): from
`signoff sim signoff/gailad.toml BENCH --corner C --samples 0` on the schematic, 2026-12-24, not
from the CI run above. The ac bench at tt after the same change: gain error −0.026 dB at 100 kHz,
−0.060 dB at 500 kHz, 34.14 dB at 2 MHz (met). The other rows have not been rerun since.

Other figures of the same run: trim LSB 0.59 mV and span ±38 mV at 1.2 V (from the search's first
32-LSB step; the DAC block bench gives 0.73 mV, unexplained yet), ±43 mV at ff_hot (1.32 V); the
CAL, CONN and SWAP switch gates reach VDDH and 0 at every corner that ran. Bench minutes (one
thread a run): whole up to 31.5 min (196 core-minutes for 11 runs), ac 6.8, loop 1.8, startup 0.2,
noise 0.1. The specification's 6-minute whole bench is not met (notes/run_time.md).

Plots (generated by scripts/plots.py from `signoff sim` runs at tt, schematic, 2026-12-24):
![response](docs/img/response.png) ![calibration](docs/img/calibration.png)

## Set-up

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under
$PDK_ROOT, `signoff` on PATH):

    make            # the main job: builds the logic and runs the whole bench at typical
    bash .ci/run    # installs what the project uses, runs the tests and `signoff run` (= make check)

## Sign-off

The project's sign-off is the machine's `signoff` command; the project needs it, and does not write,
wrap or copy any of its checks. `make check` runs `signoff run` on each configuration in signoff/
(today one, `signoff/gailad.toml`, of kind models, which includes the locked limits
`signoff/gailad.limits.toml`). Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means every failure is on the pending list, `signoff/pending`, which CI prints.

## Where things are

| path | what |
|---|---|
| design/ladder.py | ladder synthesis: g, prewarped ratios, drawn unit counts, z-domain design values, kT/C, DAC transresistance, step settling |
| cells/ | one block a file, hand-written SPICE (the capacitor arrays in the integrators are typed out by cells/gen_arrays.py) |
| rtl/gailad_cal.sv | calibration logic (synthesisable SystemVerilog); rtl/gailad_cal_cosim.sv wraps it for d_cosim |
| benches/ | spec benches (ac, whole, loop, startup, noise, logic, trim) and block benches (benches/blocks/) |
| benches/measure.py | the gain, offset, calibration-time and supply measurements of the ac and whole benches |
| benches/trim.py | the trim bench's span, LSB and supply shift at OUT (through design/ladder.py's transresistance) |
| tests/ | tests of the design script, measurements, logic benches (`make test`) |
| signoff/ | configuration, locked limits (copy), pending list |
| docs/ | blocks and ports, review table, datasheet |
| doc/design_review.rst | the second review's cases and what was done |
| notes/ | design failures (failures.md) and attempts |
