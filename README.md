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

RESULTS_PLACEHOLDER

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
| benches/ | spec benches (ac, whole, loop, startup, noise, trim, integ1, logic) and block benches (benches/blocks/, run by `make blocks`; the crossings by `make crossings`, outside CI) |
| benches/measure.py, trim.py, integ1_measure.py, noise.py | the measurements (gains, offsets, calibration time, supply; trim span, LSB and supply shift at OUT; INTEG1's transfer coefficient; the noise estimate) |
| scripts/layout_margins.py | LU.b and wide-metal spacing margins on the drawn INTEG1 (`make margins`) |
| tests/ | tests of the design script, measurements, layout margins, logic benches; tests/faults/ holds the planted faults (`make test`) |
| signoff/ | configurations, locked limits (copies), pending list |
| docs/ | blocks and ports, datasheet, plots |
| doc/design_review.rst | the review table: DR-1 to DR-14 and R2-1 to R2-4, with what shows each fix |
| notes/ | design failures (failures.md), run time, noise, trim, layout, crossings |
