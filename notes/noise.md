# Output noise (limit 300 uVrms, DC to 1 MHz, typical)

Met on the schematic at tt: 186.7 uVrms (budget 245), from benches/noise.py run by
`signoff sim signoff/gailad.toml noise --corner tt --samples 0`, 2026-12-24 16:43 UTC, schematic
(unit cap_cmim 7.5 um, gailad_ota with twice the first circuit's widths and currents and the
cascodes and booster loads of attempt 3 below).

| term (at OUT, V3 sampled at the end of phi2) | budget (rev. 2) | figure, uVrms |
|---|---|---|
| kT/C of the seven branches (C_u = 5 x 85.6 fF measured) | <= 110 | 106.8 |
| OTA3: baseband 48.6, wideband transfer 28.1, wideband hold 73.7 | <= 150 | 92.6 |
| OTA1 (52.6, 70.3, 35.0) and OTA2 (38.9, 56.4, -), together | <= 150 | 116.8 (94.5, 68.5) |
| trim DAC at mid-code, C_ref 41.4 fF as drawn today | <= 50 | 35.3 |
| total, root sum of squares | <= 245 | 186.7 |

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
3. NMOS cascodes 80u/0.5u and booster loads at L=1u (the DC gain fix at 85 C, VDD 1.08 V,
   notes/failures.md): 186.7 uVrms (16:43 UTC). OTA3 92.6, OTA1+2 116.8; every OTA term fell by
   2-11 %, most in the wideband hold parts (OTA3 82.1 -> 73.7). The cause was not analysed.

Further margin, if wanted: the wideband terms (OTA1 transfer 74, OTA3 hold 82) fall only with a
lower noise factor (folding sinks' and PMOS sources' gm against the pair's: longer L, lower gm/Id)
or with more capacitance; more current does not help them.

## The OTA after the change (benches/blocks/ota.sp, INTEG1's transfer-phase load, schematic)

Run: `signoff sim benches/blocks/blocks.toml ota --corner tt,ss_cold,ff_hot --samples 0`,
2026-12-24 16:50 UTC, after the DC gain fix (cascodes 80u/0.5u, booster loads at L=1u); the plan's
bars beside them. The crossings are in notes/crossings.md.

| corner | DC gain dB (>= 60) | GBW MHz (>= 70 at ss_cold) | PM deg (>= 60) | CMFB PM deg (>= 45) | slew V/us (>= 20) | settle ns (0.03 %, 42 ns phase) | gain at +-0.3 V dB | idd uA (<= 450) | output CM - VOCM mV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 66.51 | 120.6 | 82.4 | 83.8 | 35.7 | 25.2 | 43.4 | 276 | -0.9 |
| ss_cold | 65.79 | 126.9 | 83.1 | 84.8 | 31.6 | 23.9 | 40.8 | 266 | +0.9 |
| ff_hot | 67.19 | 119.7 | 81.5 | 83.5 | 38.4 | 24.9 | 46.3 | 285 | +1.1 |

One OTA serves all three integrators (no OTA3 variant was needed). Integrators' block bench
(`signoff sim benches/blocks/blocks.toml integ --corner tt --samples 0`, 2026-12-24 16:38 UTC,
after the DC gain fix): a1, a2, a3 within -0.14 %, -0.07 %, -0.12 % of 5/16, 5/32, 5/16 (-0.19,
-0.11, -0.17 % before it); gains within 0.04 dB of the design values; the three OTAs 826 uA;
outputs' CM at the end of phi2 up to 12.7 mV below VOCM (12.6 mV before, 15.8 mV with the first
OTA on the same load).
