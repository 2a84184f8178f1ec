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

**Datasheet: [docs/datasheet.md](docs/datasheet.md)** (description, block diagram, ports,
operating conditions, timing, electrical characteristics per corner, offset over the mismatch run,
noise, supply, the drawn INTEG1, the model). Its figure tables and plots are generated from a
sign-off run's outputs (`make datasheet RUN="..."`, scripts/datasheet_tables.py and
scripts/plots.py) and name that run.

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

Every figure below names the run that made it; "schematic" means transistor-level schematics with
estimated wire loads, "extracted" that the drawn INTEG1's extraction stands in its place (every
bench of the filter since this revision), "model" would mean the real-number model (not built
yet). A row not met is listed in `signoff/pending` with its reason.

Runs: **W** = the whole bench in `bash .ci/run` on a clean clone of commit b16dae6 (2026-12-24,
8 cores); **C** = `bash .ci/run` on a clean clone of commit 547fa8b (same day; its loop, trim,
startup, noise and integ1 decks are unchanged since); **A** = `signoff sim signoff/gailad.toml ac
--corner tt,ss_cold,ff_hot` on commit dc4eee0 (gear), same day. All figures: schematic with the
extracted INTEG1.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| gain at 100 kHz, error (ac) | ±0.3 dB | −0.012 dB | +0.000 dB | −0.022 dB | A | met |
| gain at 500 kHz, error (ac) | ±0.5 dB | −0.006 dB | +0.029 dB | −0.035 dB | A | met |
| attenuation at 2 MHz below DC (ac) | ≥ 30 dB | 34.00 dB | 33.92 dB | 34.06 dB | A | met |
| offset after calibration (whole) | ≤ 1.5 mV | 0.038 mV | 0.359 mV | 0.243 mV | W | met |
| offset after, fixed-seed mismatch, 8 samples (whole) | ≤ 1.5 mV | 0.136, 0.333, 0.057, 0.715, 0.102, 0.673 mV (samples 2 to 7; 6 of 8 ran) | | | W | pending: samples 1 and 8 stop ("timestep too small") |
| offset before calibration (stretch, printed) | ≤ 40 mV | 0.041 mV nominal; 0.49–4.35 mV in the samples that ran | 0.036 mV | 0.044 mV | W | printed |
| calibration time (whole) | ≤ 480 cycles | 423 | 423 | 423 | W | met |
| supply current, both rails (whole, tt) | ≤ 2.6 mA | 0.907 mA calibrating, 0.880 mA running (logic not included) | | | W | met |
| function: gain at 100 kHz after calibration (whole) | ±0.3 dB | −0.012 dB | +0.001 dB | −0.022 dB | W | met |
| noise DC–1 MHz, estimate (noise, tt), flicker from 10 Hz | ≤ 300 µVrms | 188.4 µVrms (kT/C 106.8, OTA3 92.6, OTA1+2 116.8, DAC 43.4) | | | C | met |
| DM phase margin, lowest of 3 OTAs, the DAC servo and the bandgap (loop) | ≥ 60° | 71.9° (servo) | 75.3° (servo) | 68.3° (servo) | C | met |
| CM phase margin, lowest of 3 CMFB loops (loop) | ≥ 45° | 98.0° | 95.4° | 98.9° | C | met |
| bias and bandgap start-up, 1 µs and 1 ms ramps (startup) | ≤ 10 µs | 1.81 µs | 2.80 µs | 1.49 µs | C | met |
| trim span, LSB, supply shift at OUT (trim; the project's own rows) | ≥ 40 mV, ≤ 0.77 mV, ≤ 0.3 mV | 43.9, 0.697, 0.009 | 43.5, 0.692, 0.097 | 44.3, 0.707, 0.196 | C | met |
| INTEG1's transfer coefficient less 5/16, extracted (gailad_integ1.toml) | ±1 % | −0.014 % | +0.020 % | −0.173 % | C | met; DRC 0, LVS match, 63,561 µm² |
| logic reset test in Icarus (logic) | 0 unknown | 0 | | | C | met |
| logic self-checking bench around the model | 0 failures | not built | | | | pending |
| model agreement at 500 kHz; SFDR (stretch) | 0.3 dB; 60 dB | not built | | | | pending |
| flow: setup, hold slack, route violations | ≥ 0, ≥ 0, 0 | not built | | | | pending |

Other figures of run W: the whole bench's trim span is 42.6, 41.9 and 43.6 mV at tt, ss_cold and
ff_hot, 2.9, 3.7 and 1.6 % below the trim bench's (DR-13 asks for 5 %); the CAL, CONN and SWAP
switch gates reach VDDH and 0 at every corner that ran. One tt run with reltol halved (1e-3, same
commit, outside CI) gives offset_after 0.036 mV against 0.038 mV (within the 0.05 mV asked; the same final code, 64; 689,951 iterations against 541,450). Planted faults
caught: the bandgap's start-up tied wrong (startup row, 40 µs at tt in a patched copy, run by hand
on commit dc4eee0) and a C1 unit's top plate left open in the drawn INTEG1 (LVS, run C).

Bench minutes of run C (one thread a run, eleven whole runs sharing 8 cores): whole up to 43 min,
325 core-minutes for 11 runs; ac 5.0, loop 5.1, trim 1.1, startup 0.2, integ1 0.3. The plan's
6-minute whole bench and 150 core-minutes for all of CI are not met (notes/run_time.md): the
logic's 2x is removed, but gear (needed for every run to complete) costs 1.45x.

Plots: ![INTEG1's layout](docs/img/integ1_layout.png) (`make layout-png`, this revision);
![response](docs/img/response.png) ![calibration](docs/img/calibration.png) (scripts/plots.py,
from the ac runs at tt and ff_hot and the whole run at tt of the CI run of b16dae6; the ac run at
ss_cold of that run stopped). The datasheet holds them with the figures they show.

## Set-up

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under
$PDK_ROOT, `signoff` on PATH):

    make            # the main job: builds the logic and runs the whole bench at typical
    bash .ci/run    # installs what the project uses, runs the tests and `signoff run` (= make check)

## Sign-off

The project's sign-off is the machine's `signoff` command; the project needs it, and does not write,
wrap or copy any of its checks. `make check` runs `signoff run` on each configuration in signoff/:
`signoff/gailad.toml` (kind models, the whole filter's rows; it includes the locked limits
`signoff/gailad.limits.toml`) and `signoff/gailad_integ1.toml` (kind analog, the drawn INTEG1: DRC,
LVS, extraction and its row; it includes the locked `signoff/gailad_integ1.limits.toml`). Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the
pending list, `signoff/pending`, which CI prints.

## Where things are

| path | what |
|---|---|
| design/ladder.py | ladder synthesis: g, prewarped ratios, drawn unit counts, z-domain design values, kT/C, DAC transresistance over both phases (DR-13), step settling, each OTA's noise path to OUT |
| cells/ | one block a file, hand-written SPICE (the capacitor arrays in the integrators are typed out by cells/gen_arrays.py); gailad_bandgap is the trim DAC's reference |
| layout/gailad_integ1.py | the drawn INTEG1 (klayout.db script, `make layout`; GDS in build/, never committed) |
| rtl/gailad_cal.sv | calibration logic (synthesisable SystemVerilog); rtl/gailad_cal_cosim.sv wraps it for d_cosim |
| benches/ | spec benches (ac, whole, loop, startup, noise, trim, integ1, model, sfdr, logic, flow) and block benches (benches/blocks/, run by `make blocks`; the crossings by `make crossings`, outside CI) |
| model/ | the real-number SystemVerilog model (gailad_model.sv, its parameters in model/README.md; params_tt.txt is written by benches/model.py); `make sweep` runs the DR-3 calibration sweep on it (scripts/model_sweep.py, outside CI) |
| flow/ | the calibration logic through the kit's stock OpenROAD flow (run.sh, config.mk, the SDC; slow and fast corners, 5 % derate), read by benches/flow.py |
| scripts/merge_fingers.py | merges the drawn INTEG1's extracted gate fingers into multi-finger devices for the filter's benches (`make extract`) |
| benches/measure.py, trim.py, integ1_measure.py, noise.py | the measurements (gains, offsets, calibration time, supply; trim span, LSB and supply shift at OUT; INTEG1's transfer coefficient; the noise estimate) |
| scripts/layout_margins.py | LU.b and wide-metal spacing margins on the drawn INTEG1 (`make margins`) |
| tests/ | tests of the design script, measurements, model, layout margins, logic and flow benches; tests/faults/ holds the planted faults (`make test`) |
| signoff/ | configurations, locked limits (copies), pending list |
| docs/ | blocks and ports (blocks.md), datasheet (datasheet.md), plots (img/) |
| scripts/datasheet_tables.py, scripts/plots.py | generators of the datasheet's figure tables (from a sign-off run's report.json, values.csv and run folders) and of its plots (`make datasheet RUN="..."`) |
| doc/design_review.rst | the review table: DR-1 to DR-14 and R2-1 to R2-4, with what shows each fix |
| notes/ | design failures (failures.md), run time, noise, trim, layout, crossings, model, logic |
