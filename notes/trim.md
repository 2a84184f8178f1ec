# Trim DAC and bandgap: figures

All figures: schematic (gailad_bandgap, gailad_dac with estimated wire loads), 2026-12-24, one
thread a run, `--samples 0` (no mismatch). The C_ref unit is the 7.5 µm square that the
integrators take on with the enlarged unit (C_u = 5 units); until cells/gen_arrays.py's UNIT is
7.5 µm too, tests/test_trim.py::test_cref_is_the_integrators_unit_square fails on purpose, and
the whole circuit would see a trim step about twice as large.

## Trim bench (`signoff sim signoff/gailad.toml trim --corner C --samples 0`)

benches/trim.sp (bandgap, DAC, SC reference; summing nodes held at VCMI = VDD/4; VDD 1.08 V and
1.32 V, stepped with a full code held), benches/trim.py (currents to OUT through design/ladder.py's
transresistance, C_u = 5 × the corner's simulated unit). About 55 s a run.

| figure | tt | ss_cold | ff_hot | row |
|---|---|---|---|---|
| span_mv (smaller reach from code 64, worse supply) | 43.88 | 43.53 | 44.32 | ≥ 40 |
| lsb_mv (mean step, worse supply) | 0.697 | 0.692 | 0.707 | ≤ 0.77 |
| supply_shift_mv (worst of codes 0, 64, 127) | 0.009 | 0.097 | 0.196 | ≤ 0.3 |
| V_ref at 1.08 / 1.32 V (V) | 0.3916 / 0.3908 | 0.3891 / 0.3872 | 0.3947 / 0.3955 | |
| code-64 error, 1.32 V (LSB; leakage and injection together) | 0.001 | | 0.006 | leakage < 0.2 LSB |
| transresistance (kΩ), C_u (fF) | 98.6, 428 | 89.8, 470 | 109.4, 386 | |

ss_cold's code-64 error at 1.32 V was 0.0003 LSB.

Fixed-seed mismatch, 4 samples at tt (`signoff sim ... trim --corner tt --samples 4`, a scratch
copy of signoff/gailad.toml; the rows have no samples key): span 44.00, 43.19, 43.92, 44.47 mV;
LSB 0.698, 0.682, 0.697, 0.704 mV; supply shift 0.009, 0.021, 0.007, 0.006 mV; V_ref at 1.08 V
0.391, 0.382, 0.395, 0.395 V; code-64 error up to 0.50 LSB (cell mismatch, which the calibration
takes out). The ff_hot supply shift grew from 0.08 to 0.20 mV
when the bandgap's start-up pull-up was made three times stronger (notes/failures.md).

## DAC block bench (benches/blocks/dac.sp, VREF from gailad_bandgap)

Run from a scratch configuration that lists the bench (signoff/blocks.toml, which `make blocks`
names, does not exist). DITHER toggling every 100 ns against a full DITHER step:

| corner | LSB (nA) | DITHER step (nA) | toggling (nA) | toggling / LSB |
|---|---|---|---|---|
| tt | 7.059 | 7.064 | 3.522 | 0.499 |
| ss_cold | 7.709 | 7.713 | 4.489 | 0.582 |
| ff_hot | 6.430 | 6.464 | 3.303 | 0.514 |

Servo settling 3.9 µs (tt), 4.5 µs (ss_cold); DAC supply 4.0 µA (tt) without the bandgap.

## Bandgap

- Start-up (`signoff sim ... startup --corner C`, bias and bandgap, 1 µs and 1 ms ramps): V_ref
  settles to 2 % in 1.81 µs (tt), 2.80 µs (ss_cold), 1.49 µs (ff_hot) after the 1 µs ramp, and
  during the 1 ms ramp (0 µs after it) at every corner; settle_us is then the bandgap's.
- Loop (`signoff sim ... loop --corner tt`): bandgap amplifier DC loop gain 35.3 dB, crossover
  0.199 MHz, 81.4°; the DAC servo 71.9° (the lowest, dm_pm_deg = 71.9); OTAs 88.7-97.7°, CMFB
  100.9-111.2°. The bandgap loop alone (scratch deck, same probe): 79.1° at ss_cold, 83.1° at
  ff_hot.
- Block bench benches/blocks/bandgap.sp (three copies from 1 µs ramps; run from a scratch
  configuration): V_ref 0.3911 V (tt), 0.3890 (ss_cold), 0.3955 (ff_hot); over VDD 1.08 → 1.32 V
  −0.80 mV, −1.82 mV, +0.76 mV; supply current 4.78, 4.24, 5.35 µA; amplifier input difference
  −0.07, −0.06, −0.75 mV.
- Output noise at V_ref (.noise, tt, 10 Hz-1 MHz): 251 µVrms (173 µVrms to 100 kHz), against the
  architecture's 100 µVrms: not met. Spectrum: 7.3 µV/√Hz at 10 Hz, 0.90 at 1 kHz, 0.57 at
  10 kHz, 0.46 at 100 kHz, 0.058 at 1 MHz: a white floor (the weak-inversion mirror's shot noise,
  about 0.21 µV/√Hz from M3 alone into R3, plus M1, M2 and the resistors through the loop) up to
  the 230 kHz output pole carries most of it; flicker from 10 Hz is about 50 µVrms. Enlarging the amplifier's pair or load changes it by under
  1 %; C_F of 5 pF brings it to 186 µVrms but the start-up to 8.5 µs at ss_cold, so it was not
  kept. At full trim it is 28 µVrms at OUT (44 mV × 251 µV / 0.39 V).
- Planted fault tests/faults/bandgap_startup_pullup.patch (start-up pull-up gate on VDD), applied
  to a scratch copy: startup printed no settle_us at tt, ss_cold and ff_hot (V_ref 22 µV, 2 µV,
  0.85 mV from the 1 µs ramp); the clean copy gives the figures above.

## Whole circuit on this branch (`signoff sim ... whole --corner tt --samples 0`, 20 min)

With C_ref at 7.5 µm and the integrators still at 5.2 µm (C_u = 5 × 41.4 fF), the trim step is
about twice its design, as expected: trim_lsb_mv 1.398 (span 89.5 mV), final code 63,
offset_after 0.53 mV (offset_before 0.12 mV), 423 cycles, gain at 100 kHz −0.017 dB from design,
supply 0.540 mA. The trim bench's currents referred to that C_u predict 1.440 mV: the whole bench's
step is 2.9 % smaller (DR-13 asks for agreement within 5 %). To be run again once the integrators'
unit is 7.5 µm.
