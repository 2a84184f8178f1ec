# gailad: review table

The project's own record of the plan's design review (DR-1 to DR-12, see the architecture's design
review) and of the second review's cases (doc/design_review.rst): for each, the test or run that
shows the fix, and its status now. "Shown" means the named test or run was made and passed; the
run's place is given. Where nothing has been run yet, the row says so.

| id | fix | shown by | status |
|---|---|---|---|
| DR-1 | SR latch after the StrongARM; logic samples CMP on CLK falling | comparator block bench (CMP valid 45 ns after the strobe, signoff sim at tt); whole bench calibrates at tt and ff_hot (CI run of 4e1ed97) | shown at tt, ff_hot |
| DR-2 | exact half code by DITHER | logic unit bench (odd and even sums); DAC block bench (2026-12-24, VREF from the bandgap): toggling gives 0.499 (tt), 0.514 (ff_hot), 0.582 (ss_cold) of an LSB | logic shown; DAC 0.08 LSB off at ss_cold (pending dac_dither_error) |
| DR-3 | majority of the last 5 strobes a bit; noise term in the budget | logic unit bench exercises the majority on a noiseless plant only | open: the model's seeded-noise calibration sweep is not built |
| DR-4 | DAC reference from an SC resistor in a servo (capacitor ratios and the bandgap's V_ref) | trim bench (notes/trim.md, 2026-12-24): span 43.9, 43.5, 44.3 mV and LSB 0.697, 0.692, 0.707 mV at tt, ss_cold, ff_hot; the whole bench's trim_lsb_mv (0.59 at tt) is from the first DAC and has not been rerun | shown on the trim bench; whole bench not rerun |
| DR-5 | final code applied with CAL = 1, WF wait, then DONE | RTL; whole bench measures the offset from DONE on (0.18 mV at tt) | shown |
| DR-6 | RST_N low >= 10 us after supplies; startup bench fails a bias that stays off | benches/startup.sp at three corners (CI run); its failing path shown with VGP held at VDD | shown |
| DR-7 | DC paths in the loop bench; outputs at VOCM +- 10 mV or no figure | benches/loop.sp at tt, ss_cold and ff_hot (signoff sim, 2026-12-24, schematic: outputs within 6 mV of VOCM; the inductors are 1 nH in its transients, notes/failures.md) | shown |
| DR-8 | model bench runs the transistor filter too | not built (the model is a later part) | open, pending |
| DR-9 | level shifter sized at ss, -40 C, 1.08 V, VDDH 3.6 V; PHASES enforces non-overlap | `make crossings` (commit fd96d08, 2026-12-24, notes/crossings.md): lvlshift 1.34 ns at ss, -40 C, 1.08 V, VDDH 3.6 V (worst of the crossings 1.89 ns, at ss, 85 C, 3.0 V); phases with a 2 ns input non-overlap at ss, 85 C, 1.08 V, VDDH 3.0 V: 1.40 ns least output non-overlap (0.84 ns with none at the input, ss_cold_hv) | shown; the crossings run's other misses (OTA DC gain hot at 1.08 V, DAC benches' operating point at ss, -40 C) are listed in notes/crossings.md |
| DR-10 | measured minutes per bench | .ci/run prints each bench's minutes (scripts/bench_minutes.py) | shown; whole bench 31.5 min, over its 6-minute plan (pending) |
| DR-11 | INTEG1 delayed, INTEG3 delay-free | tests/test_ladder.py (34.1 dB against 31.4 dB at 2 MHz; kT/C 156 against 170 uVrms at the first unit, 106.8 at the 7.5 um unit) | shown |
| DR-12 | GBW >= 70 MHz loaded at ss_cold | OTA block bench at ss_cold with the 7.5 um unit's load (signoff sim, 2026-12-24): 128.9 MHz | shown |
| DR-14 | noise estimate splits each OTA's noise into a baseband part (through the ladder's path from that OTA to OUT) and a sampled wideband part; flicker from 10 Hz | tests/test_noise.py (known answers); noise bench at tt (signoff sim, 2026-12-24): 195.1 uVrms, OTA3 100.4, OTA1+2 123.8, kT/C 106.8, DAC 35.3 (notes/noise.md) | shown at tt |
| R2-1 | trim reference must not follow VDD | gailad_bandgap drives the DAC's VREF; trim bench: OUT moves 0.009, 0.097, 0.196 mV at full code for VDD 1.08 <-> 1.32 V at tt, ss_cold, ff_hot (limit 0.3) | shown on the trim bench; the whole bench's VDD step after DONE is not built (pending supply_step_offset) |
| R2-2 | final code (c1 + c2 + 1)/2 | logic unit bench, case 6.95 LSB | shown |
| R2-3 | clocks run >= 10 us before RST_N rises; bench uses that minimum | whole bench timeline; datasheet start condition | shown |
| R2-4 | servo loop measured with its equivalent resistor, I_ref checked against a clocked run | loop bench (2026-12-24, PMOS-input servo): servo PM 71.9 deg at tt, 75.3 at ss_cold | shown |
| DR-13 | DAC charge over both phases in ladder.py (transresistance 0.844 R_eq/2); master cut to 96 units | tests/test_ladder.py against a charge-level time-step simulation; trim bench refers its currents through that transresistance | shown; whole bench at tt on this branch (C_ref 7.5 um, integrators still 5.2 um): trim step 1.398 mV against 1.440 mV predicted from the trim bench, -2.9 % (notes/trim.md); other corners not run |
