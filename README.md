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

Every figure below comes from one run, **R** = `bash .ci/run` on a clean clone of commit 62c38d4
(2026-12-25, 8 cores; both configurations ended `SIGNOFF PASS`). "Schematic" means the
transistor-level schematics with estimated wire loads; in every bench of the filter the drawn
INTEG1's extraction stands in for its schematic (Magic's extraction with each device's gate fingers
merged, scripts/merge_fingers.py); "model" is the real-number model. The datasheet
(docs/datasheet.md) holds the same run's tables in full.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| gain at 100 kHz, error (ac) | ±0.3 dB | −0.012 dB | +0.002 dB | −0.022 dB | schematic, INTEG1 extracted | met |
| gain at 500 kHz, error (ac) | ±0.5 dB | −0.005 dB | +0.029 dB | −0.035 dB | same | met |
| attenuation at 2 MHz below DC (ac) | ≥ 30 dB | 34.00 dB | 33.92 dB | 34.07 dB | same | met |
| offset after calibration (whole) | ≤ 1.5 mV | 0.037 mV | 0.182 mV | 0.042 mV | same | met |
| offset after, fixed-seed mismatch, 8 samples at tt (whole) | ≤ 1.5 mV | 0.057, 0.100, 0.284, 0.391, 0.213, 0.070, 0.025, 0.259 mV | | | same | met |
| offset before calibration (stretch, printed) | ≤ 40 mV | 0.71 to 10.42 mV over the samples; 0.043 mV nominal | 0.035 mV | 0.044 mV | same | met |
| calibration time (whole) | ≤ 480 cycles | 423 | 423 | 423 | same | met |
| supply current, both rails (whole, tt) | ≤ 2.6 mA | 0.907 mA calibrating, 0.879 mA running; logic 26.6 µA beside it (flow's power report) | | | same; logic: flow | met |
| function: gain at 100 kHz after calibration (whole) | ±0.3 dB | −0.021 dB | −0.017 dB | −0.028 dB | same | met |
| noise DC–1 MHz, estimate (noise, tt), flicker from 10 Hz | ≤ 300 µVrms | 188.4 µVrms (kT/C 106.8, OTA3 92.6, OTA1+2 116.8, DAC 43.4) | | | schematic | met |
| DM phase margin, lowest of 3 OTAs, the DAC servo and the bandgap (loop) | ≥ 60° | 71.9° (servo) | 75.3° (servo) | 68.3° (servo) | schematic, INTEG1 extracted | met |
| CM phase margin, lowest of 3 CMFB loops (loop) | ≥ 45° | 98.0° | 95.4° | 98.9° | same | met |
| bias and bandgap start-up, 1 µs and 1 ms ramps (startup) | ≤ 10 µs | 1.81 µs | 2.80 µs | 1.49 µs | schematic | met |
| model less transistors at 500 kHz (model) | ≤ 0.3 dB | 0.023 dB | 0.062 dB | 0.008 dB | model; transistors | met |
| SFDR, 0.6 Vpp 100 kHz (sfdr, stretch) | ≥ 60 dB | 77.2 dB | | | model | met |
| OTA DC gain in the model's parameters (model; the project's own row) | ≥ 60 dB | 66.5 dB | 65.8 dB | 67.2 dB | schematic | met |
| logic self-checking bench around the model (logic) | 0 failures | 0 of 16 cases | | | RTL, model | met |
| logic reset test in Icarus (logic) | 0 unknown | 0 | | | RTL | met |
| flow: setup, hold slack, route violations (flow; slow and fast corners, 5 % derate) | ≥ 0, ≥ 0, 0 | +29.84 ns, +0.101 ns, 0 | | | routed logic | met |
| trim span, LSB, supply shift at OUT (trim; the project's own rows) | ≥ 40 mV, ≤ 0.77 mV, ≤ 0.3 mV | 43.9, 0.697, 0.009 | 43.5, 0.692, 0.097 | 44.3, 0.707, 0.196 | schematic | met |
| INTEG1's transfer coefficient less 5/16 (gailad_integ1.toml) | ±1 % | −0.014 % | +0.016 % | −0.183 % | extracted | met; DRC 0, LVS match, 63,561 µm² |

Other figures of run R: the whole bench's trim span is 42.9, 42.2 and 43.8 mV at tt, ss_cold and
ff_hot, 2.3, 3.0 and 1.3 % below the trim bench's (DR-13 asks for 5 %); the CAL, CONN and SWAP
switch gates reach VDDH and 0 at every corner. Planted faults, all caught in run R: the bandgap's
start-up tied wrong (startup row), an OTA cascode's gate crossed (the model bench's OTA gain row),
the second search's decision left uninverted (logic bench), and a C1 unit's top plate left open
in the drawn INTEG1 (LVS). The DR-3 calibration sweep on the model (`make sweep`, outside CI,
seed 2026): 1,000 of 1,000 parts within 1.5 mV, worst 0.728 mV (notes/model.md).

Integration settings: the whole bench runs at reltol 1e-3 (the other benches at 2e-3). Its tt
deck from run R with reltol halved again (5e-4, outside CI, 2026-12-25) ends on the same code (64);
offset_after -0.0375 mV against -0.0369 mV in run R, 0.0006 mV apart (0.05 mV asked: met). At 2e-3 the tt
run had ended half an LSB away (code 63, 0.235 mV), since the null at tt lies 0.06 LSB from a code
edge (notes/run_time.md).

Bench minutes of run R (one thread a run, at most 8 at once; read from the runs' own files by
scripts/bench_minutes.py as fixed after run R, which had counted the whole bench from the start of
CI through a linked file): whole up to 13.0 min, 137.8 core-minutes for 11 runs; ac 12.2, loop 7.6,
model 6.5, trim 2.7, flow 1.5, startup 0.5, integ1 0.9 core-minutes; `.ci/run` 29 minutes in all.
The same commit on 2 cores (`taskset -c 0,1 bash .ci/run` on a clean clone, 2026-12-25): both
configurations `SIGNOFF PASS`, 87 minutes in all, inside CI's 120; whole up to 12.3 min, 128.8
core-minutes, all benches 159.5 core-minutes. Alone on an idle machine a tt whole run took 9 min
19 s at reltol 2e-3 (382,958 iterations); at the bench's 1e-3 it takes 447,624 iterations, 11 min 54 s
beside three other runs. The plan's 6-minute whole bench and 150 core-minutes are not met (pending
`whole_bench_minutes`; attempts in notes/run_time.md).

Plots (scripts/plots.py from run R; `make layout-png`):
![response](docs/img/response.png) ![SFDR on the model](docs/img/sfdr.png)
![calibration](docs/img/calibration.png) ![INTEG1's layout](docs/img/integ1_layout.png)

## Set-up

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under
$PDK_ROOT, `signoff` on PATH):

    make            # the main job: builds the logic and runs the whole bench at typical
    bash .ci/run    # installs what the project uses, runs the tests and `signoff run` (= make check)

## Sign-off

The project's sign-off is the machine's `signoff` command; the project needs it, and does not write,
wrap or copy any of its checks. `make check` runs `signoff run` on each configuration in signoff/:
`signoff/gailad.toml` (kind models, the whole filter's rows; it includes the locked limits
`signoff/gailad.limits.toml`), `signoff/gailad_integ1.toml` (kind analog, the drawn INTEG1: DRC,
LVS, extraction and its row; it includes the locked `signoff/gailad_integ1.limits.toml`) and
`signoff/gailad_ota.toml` (kind analog, the drawn OTA cell: DRC, LVS, extraction and the project's
own row on its DC gain). Only a
run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on the
pending list, `signoff/pending`, which CI prints.

## Where things are

| path | what |
|---|---|
| design/ladder.py | ladder synthesis: g, prewarped ratios, drawn unit counts, z-domain design values, kT/C, DAC transresistance over both phases (DR-13), step settling, each OTA's noise path to OUT |
| cells/ | one block a file, hand-written SPICE (the capacitor arrays in the integrators are typed out by cells/gen_arrays.py); gailad_bandgap is the trim DAC's reference |
| layout/ | the drawn cells, klayout.db scripts with coordinates chosen for matching (`make layout`; GDS in build/, never committed): gailad_ota.py (the OTA, drawn once), gailad_integ1.py (INTEG1: places the OTA cell, the switch row of integ1_switches.py and the capacitor array of integ1_array.py, a literal map, and joins them with explicit straps; prints its own check), kit.py (places PCells, vias, labels and tie rings; decides no placement or route) |
| rtl/gailad_cal.sv | calibration logic (synthesisable SystemVerilog); rtl/gailad_cal_cosim.sv wraps it for d_cosim |
| benches/ | spec benches (ac with its overload segment, whole, loop, startup, noise, trim, integ1, ota_gain, model, sfdr, logic, flow) and block benches (benches/blocks/, run by `make blocks`; the crossings by `make crossings`, outside CI) |
| model/ | the real-number SystemVerilog model (gailad_model.sv, its parameters in model/README.md; params_tt.txt is written by benches/model.py); `make sweep` runs the DR-3 calibration sweep on it (scripts/model_sweep.py, outside CI) |
| flow/ | the calibration logic through the kit's stock OpenROAD flow (run.sh, config.mk, the SDC; slow and fast corners, 5 % derate), read by benches/flow.py |
| scripts/merge_fingers.py | merges the drawn cells' extracted gate fingers into multi-finger devices for the filter's benches and puts back the mm_ok=1 that the extraction drops from each cap_cmim (`make extract`) |
| scripts/cmfb_coupling.py, scripts/pn_wiring.py | the OTA's CMFB nodes' couplings to the phases and outputs, and the P/N balance of its inner nets, from the extractions |
| benches/measure.py, trim.py, integ1_measure.py, noise.py | the measurements (gains, offsets, calibration time, supply; trim span, LSB and supply shift at OUT; INTEG1's transfer coefficient; the noise estimate) |
| scripts/layout_margins.py | LU.b and wide-metal spacing margins on the drawn INTEG1 and OTA (`make margins`) |
| tests/ | tests of the design script, measurements, model, layout margins, logic and flow benches; tests/faults/ holds the planted faults (`make test`) |
| signoff/ | configurations, locked limits (copies), pending list |
| docs/ | blocks and ports (blocks.md), datasheet (datasheet.md), plots (img/) |
| scripts/datasheet_tables.py, scripts/plots.py | generators of the datasheet's figure tables (from a sign-off run's report.json, values.csv and run folders) and of its plots (`make datasheet RUN="..."`) |
| doc/design_review.rst | the review table: DR-1 to DR-19, R2-1 to R2-4 and R3-1 to R3-7, with what shows each fix |
| notes/ | design failures (failures.md), run time, noise, trim, layout, crossings, model, logic |
