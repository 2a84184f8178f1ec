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

Every figure below comes from one run, **R** = `taskset -c 0,1 bash .ci/run` on a clean clone of
commit b60d45d (2026-12-25, 2 cores, empty HOME; all three configurations ended `SIGNOFF PASS`). "Schematic" means the
transistor-level schematics with estimated wire loads; in every bench of the filter the drawn
INTEG1's extraction stands in for its schematic and the drawn OTA's extraction for INTEG2's and
INTEG3's OTAs (Magic's extractions with each device's gate fingers merged, scripts/merge_fingers.py);
"model" is the real-number model. The datasheet (docs/datasheet.md) holds the same run's tables in
full.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| gain at 100 kHz, error (ac) | ±0.3 dB | −0.013 dB | −0.012 dB | −0.017 dB | schematic, INTEG1 and OTA extracted | met |
| gain at 500 kHz, error (ac) | ±0.5 dB | −0.036 dB | −0.032 dB | −0.049 dB | same | met |
| attenuation at 2 MHz below DC (ac) | ≥ 30 dB | 34.14 dB | 34.13 dB | 34.14 dB | same | met |
| overload recovery, 2 Vpp at 550 kHz for 5 µs (ac; the project's own row) | ≤ 4.80 µs | 3.80 µs (OTA1 0.424 V a side) | 3.80 µs (0.421 V) | 3.80 µs (0.427 V) | same | met |
| offset after calibration (whole) | ≤ 1.5 mV | 0.295 mV (code 63) | 0.212 mV | 0.282 mV | same | met |
| offset after, fixed-seed mismatch, 8 samples at tt (whole) | ≤ 1.5 mV | 0.222, 0.039, 0.179, 0.116, 0.020, 0.101, 0.229, 0.120 mV | | | same | met |
| offset before calibration (stretch, printed) | ≤ 40 mV | 1.62 to 11.67 mV over the samples; 0.008 mV nominal | 0.006 mV | 0.005 mV | same | met |
| calibration time (whole) | ≤ 480 cycles | 423 | 423 | 423 | same | met |
| supply current, both rails (whole, tt) | ≤ 2.6 mA | 1.104 mA calibrating, 1.076 mA running | | | same | met |
| function: gain at 100 kHz after calibration (whole) | ±0.3 dB | −0.014 dB | −0.011 dB | −0.018 dB | same | met |
| noise DC–1 MHz, estimate (noise, tt), flicker from 10 Hz | ≤ 300 µVrms | 198.2 µVrms (kT/C 106.8, OTA3 100.2, OTA1+2 126.4, DAC 43.4) | | | schematic | met |
| DM phase margin, lowest of 3 OTAs, the DAC servo and the bandgap (loop) | ≥ 60° | 74.1° (servo) | 78.7° (bandgap) | 65.7° (servo) | schematic, INTEG1 and OTA extracted | met |
| CM phase margin, lowest of 3 CMFB loops (loop) | ≥ 45° | 95.6° | 95.8° | 96.4° | same | met |
| OTA output CM from VOCM, worst of the 3 OTAs (loop; the project's own row) | ≤ 3 mV | 0.52 mV | 0.88 mV | 1.58 mV | same | met |
| bias and bandgap start-up, 1 µs and 1 ms ramps (startup) | ≤ 10 µs | 1.81 µs | 2.80 µs | 1.49 µs | schematic | met |
| model less transistors at 500 kHz (model) | ≤ 0.3 dB | 0.0017 dB | 0.0015 dB | 0.0001 dB | model; transistors | met |
| SFDR, 0.6 Vpp 100 kHz (sfdr, stretch) | ≥ 60 dB | 73.3 dB | | | model | met |
| OTA DC gain in the model's parameters (model; the project's own row) | ≥ 60 dB | 65.0 dB | 66.1 dB | 62.5 dB | schematic | met |
| logic self-checking bench around the model (logic) | 0 failures | 0 of 16 cases | | | RTL, model | met |
| logic reset test in Icarus (logic) | 0 unknown | 0 | | | RTL | met |
| flow: setup, hold slack, route violations (flow; slow and fast corners, 5 % derate) | ≥ 0, ≥ 0, 0 | +29.84 ns, +0.101 ns, 0 | | | routed logic | met |
| trim span, LSB, supply shift at OUT (trim; the project's own rows) | ≥ 40 mV, ≤ 0.77 mV, ≤ 0.3 mV | 43.9, 0.696, 0.006 | 43.5, 0.691, 0.098 | 44.4, 0.707, 0.182 | schematic | met |
| INTEG1's transfer coefficient less 5/16 (gailad_integ1.toml) | ±1 % | +0.053 % | +0.051 % | −0.071 % | extracted | met; DRC 0, LVS match, 27,850 µm² |
| the drawn OTA's DC gain in INTEG1's feedback and load (gailad_ota.toml; the project's own row) | ≥ 60 dB | 65.03 dB | 66.12 dB | 62.56 dB | extracted | met; DRC 0, LVS match, 8,400 µm² |

Other figures of run R: the whole bench's trim span is 43.4, 42.8 and 44.3 mV at tt, ss_cold and
ff_hot, 1.1, 1.7 and 0.2 % below the trim bench's (DR-13 asks for 5 %); the CAL, CONN and SWAP
switch gates reach VDDH and 0 at every corner; OTA2 and OTA3 swing 0.26 and 0.17 V a side in the
overload. Planted faults, all caught in run R: the bandgap's start-up tied wrong (startup row), an
OTA cascode's gate crossed in the schematic and the drawn OTA alike (the model bench's OTA gain row
and gailad_ota.toml's ota_dc_gain), the second search's decision left uninverted (logic bench), and
one character of INTEG1's array map, a dummy drawn as a P side Vin unit (LVS). The DR-3 calibration
sweep on the model (`make sweep`, outside CI, seed 2026): 1,000 of 1,000 parts within 1.5 mV, worst
0.728 mV (notes/model.md).

Integration settings: the trapezoidal rule at reltol 2e-3, vntol 10 uV and the KLU solver in every
bench (signoff/gailad.toml says why); the whole bench at reltol 1e-3 with xmu 0.45, which damps the
trapezoidal rule's alternating error on stiff nodes (plain, it stopped mismatch runs at comparator
decisions; notes/failures.md). The offset check on reltol is not met at tt (pending
`offset_reltol_check`): with reltol halved the tt run ends on code 64 and −0.030 mV, against 63 and
+0.295 mV at 1e-3, one half-code step apart, since the tt null lies at a decision edge; the plain
rule at 1e-3 had given 64 and −0.033 mV (notes/run_time.md).

Bench minutes of run R (one thread a run, two at once; scripts/bench_minutes.py): whole up to 12.3 min a run, 120.3 core-minutes for 11
runs; ac 13.4, loop 6.8, model 7.3, trim 4.3, flow 2.4, startup 0.7, noise 0.3, integ1 2.1, ota_gain
0.2 core-minutes, 157.8 in all; the planted faults 408 s;
`.ci/run` 88 minutes in all, against the 110 asked (`signoff run` of gailad.toml 85 min 17 s). A clean-clone run of the commit before
(1dde857, 6 cores, 2026-12-25) gave the same figures to the digit for every bench but the noise
bench, whose decks then failed under KLU. The plan's 6-minute whole bench and 150 core-minutes are not met
(pending `whole_bench_minutes`; attempts in notes/run_time.md).

Plots (scripts/plots.py from run R; `make layout-png`):
![response](docs/img/response.png) ![SFDR on the model](docs/img/sfdr.png)
![calibration](docs/img/calibration.png) ![INTEG1's layout](docs/img/integ1_layout.png)
![the OTA cell's layout](docs/img/ota_layout.png)

## Set-up

On a fresh machine of the project's kind (Debian with the EDA tools and the IHP kit under
$PDK_ROOT, `signoff` on PATH):

    make            # the main job: builds the logic and runs the whole bench at typical (about 11 min)
    bash .ci/run    # installs what the project uses, runs the tests and `signoff run` (= make check)

`make` builds the logic, the drawn cells and their extractions, then runs the nominal tt whole run
alone (`--samples 0`): 10.9 minutes for that run in run R, beside one other run.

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
