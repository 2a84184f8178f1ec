# Output noise (limit 300 uVrms, DC to 1 MHz, typical)

Met on the schematic at tt: 195 uVrms (budget 245), from benches/noise.py run by
`signoff sim signoff/gailad.toml noise --corner tt --samples 0`, 2026-12-24, schematic (unit
cap_cmim 7.5 um, gailad_ota with twice the first circuit's widths and currents).

| term (at OUT, V3 sampled at the end of phi2) | budget (rev. 2) | figure, uVrms |
|---|---|---|
| kT/C of the seven branches (C_u = 5 x 85.6 fF measured) | <= 110 | 106.8 |
| OTA3: baseband 49.8, wideband transfer 29.2, wideband hold 82.1 | <= 150 | 100.4 |
| OTA1 (53.9, 74.3, 41.2) and OTA2 (40.0, 59.8, -), together | <= 150 | 123.8 (100.7, 72.0) |
| trim DAC at mid-code, C_ref 41.4 fF as drawn today | <= 50 | 35.3 |
| total, root sum of squares | <= 245 | 195.1 |

With the DAC's C_ref enlarged to the integrators' unit (85.6 fF, which the trim span needs now that
C_u is 2.08 times larger), the same run with only that capacitor changed gives a DAC term of 50.5
uVrms and a total of 198.4 uVrms (I_ref 412 nA). That change is not in this commit.

## How the estimate works (design review DR-14)

ngspice has no periodic noise analysis, so benches/noise.py freezes each OTA in its transfer and in
its hold phase (the feedback and loads of that phase, C_u measured at the corner) and runs .noise
at its summing node (x) and at its output (e), 10 Hz to 10 GHz. design/ladder.py (out_phasor,
ota_noise_gain2) gives the z-domain path from each OTA to OUT from the charge equations of the
drawn phasing: in the transfer phase the sampling capacitors on the summing node take x into the
state (3 a1 x, 2 a2 x, a3 x; INTEG3's delay-free damping branch cancels x), the next stage's branches
read the output, and in the hold phase the output is the state plus e. Each OTA's noise is split:

- baseband part: x below f_s/2 (flicker, integrated from 10 Hz, and the thermal floor) through the
  path "lf" (x at the end of the transfer phase and r x half a period later, r = e/x = 1 +
  C_par/C_int read at 1 MHz in the hold phase: 1.33 for INTEG1 and INTEG3, 1.16 for INTEG2);
- wideband part: the variance above f_s/2 of x (transfer phase) and of e (hold phase), each sampled
  once a period and spread white over 0..f_s/2, through the paths "transfer" and "hold".

Known-answer tests: tests/test_noise.py (white and 1/f spectra through the ladder's paths, each
path at DC against the hand-solved charge equations, each term following its own spectrum only,
garbled and missing inputs).

## Why the first estimate read 435 uVrms

- The first estimate integrated each OTA's frozen output noise e over 10 Hz..10 GHz. Its DC path, a
  1 MH inductor across C_int, resonates with C_int near 150 Hz: e there is 11 times x (run of
  2026-12-24 at tt with the first OTA and the 7.5 um unit: OTA3's hold-phase e 235 uVrms from 10 Hz
  to 1 MHz, against r x = 64 uVrms). So the "mostly flicker" hold-phase noise of DR-14 (585-659
  uVrms) was mostly this fixture's peak. The new estimate reads the baseband part at the summing
  node, which the resonance does not move, and r above it.
- It took every branch's sample of an OTA's output at full weight and without correlation, and
  weighted INTEG3's hold-phase noise as white.

## Attempts (each run: `signoff sim signoff/gailad.toml noise --corner tt --samples 0`, schematic)

1. 7.5 um unit, first OTA (155 uA), new estimator: 208.9 uVrms (kT/C 106.8, OTA3 106.7, OTA1 114.1,
   OTA2 81.2, OTA1+2 140.0, DAC 35.3). Every budget line met, but the OTA bench then showed
   GBW 72.4 MHz and slew 18.8 V/us at ss_cold with the doubled load (notes/failures.md).
2. Widths and currents of the OTA doubled (276 uA at tt): 195.1 uVrms. The baseband parts fell by
   about 1/sqrt(2) (flicker area and gm doubled); the wideband parts did not move (sampled thermal
   noise is kT/C times the noise factor, whatever the gm). OTA3 100.4, OTA1+2 123.8.

Further margin, if wanted: the wideband terms (OTA1 transfer 74, OTA3 hold 82) fall only with a
lower noise factor (folding sinks' and PMOS sources' gm against the pair's: longer L, lower gm/Id)
or with more capacitance; more current does not help them.

## The OTA after the change (benches/blocks/ota.sp, INTEG1's transfer-phase load, schematic)

Run: `signoff sim` of benches/blocks/ota.sp through a local copy of signoff/gailad.toml's settings
(same corners, trap at reltol 2e-3), 2026-12-24; the plan's bars beside them.

| corner | DC gain dB (>= 60) | GBW MHz (>= 70 at ss_cold) | PM deg (>= 60) | CMFB PM deg (>= 45) | slew V/us (>= 20) | settle ns (0.03 %, 42 ns phase) | gain at +-0.3 V dB | idd uA (<= 450) | output CM - VOCM mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 63.55 | 121.9 | 85.0 | 90.8 | 36.5 | 26.2 | 43.0 | 276 | -0.7 |
| ss_cold | 63.51 | 128.9 | 85.3 | 90.7 | 32.9 | 24.4 | 40.4 | 266 | +1.2 |
| ff_hot | 63.69 | 121.7 | 84.6 | 91.2 | 39.4 | 26.4 | 45.7 | 285 | +1.4 |

One OTA serves all three integrators (no OTA3 variant was needed). Integrators' block bench
(benches/blocks/integ.sp, tt, same date): a1, a2, a3 within -0.19 %, -0.12 %, -0.17 % of 5/16,
5/32, 5/16; gains within 0.05 dB of the design values; the three OTAs 826 uA; outputs' CM at the
end of phi2 up to 12.6 mV below VOCM (15.8 mV with the first OTA on the same load).
