# gailad_ota: revision 3 (R3-2, DR-17) and its figures on gailad_bias

cells/gailad_ota.sp, commit 6420779 ("OTA netlist: ..."). Device names, count and connections are
fixed from that commit on (the OTA cell is being drawn by hand from it); sizes may still move.

## What changed

- **Sinks at 1.2 times the pair (R3-2).** The PMOS sources MP1/MP2 are 9x MB0 (36u/0.5u, 6 fingers;
  6x before), their cascodes MP3/MP4 72u/1u, the NMOS cascodes MN3/MN4 120u/0.5u at the same
  current densities, the sinks MN1/MN2 40u/0.5u. By KCL at tt (OTA bench, IBIAS 10 uA): tail
  134.5 uA = pair 2 x 55.1 + boosters 2 x 9.0 + the replica's pair halves 2 x 1.8 + its booster 2.6;
  output branch 83.0 uA (9x at ~0.25 V of Vsd); sink 55.1 + 83.0 = 138.1 uA, 1.25 times the pair's
  110.2 uA (1.27 at ss_cold, 1.24 at ff_hot). A fully steered pair leaves a cascode ~28 uA.
- **CMFB reference VBR from a replica (DR-17).** CS is refreshed to VOCM - VBR, where VBR comes from
  a 1/16 replica of one folded half: MB3/MB4 (1/16 of MP1/MP3, so the replica's source current
  follows the output branch's Vsd), MR5/MR6 (1/32 of the pair each, on INP and INN, from TAIL),
  MR1 (one 2.5u finger of a sink; the sinks are 16 such fingers), MR2 (cascode), MR3/MR4 (a
  booster replica that holds MR1's drain at the fold nodes' level, TAIL - Vsg). VBR sits 2.4, 1.0
  and 4.4 mV above the sinks' gate voltage at tt, ss_cold and ff_hot; the sink/replica current
  ratio is 15.31, 15.40, 15.22. The old VBN diode still biases MB5, ML1, ML2 and MR4.
- **Dummy switch XS9 on VCS** (0.5u/0.45u, gate P1): cancels most of XS6/XS8's charge on VCS; without
  it the transfer phase's CM sat 4.5 to 8 mV above the hold phase's.
- 28 MOS (19 + 9), 9 HV switches, 8 cap_cmim units; 337 uA from VDD at tt (290 before).

Device list (W/L in um, fingers; currents at tt from the OTA bench's operating point):

| device | W/L, ng | current | | device | W/L, ng | current |
|---|---|---|---|---|---|---|
| MB0 PMOS diode | 4/0.5 | 10.0 | | MN1, MN2 sinks | 40/0.5, 16 | 138.1 each |
| MB1 | 4/0.5 | 10.3 | | MN3, MN4 NMOS cascodes | 120/0.5, 12 | 83.0 each |
| MB2 VBN diode | 3.0/0.5 | 10.3 | | MG1, MG2 boosters | 11/1, 2 | 9.0 each |
| MB5, MB6 (VCP) | 3.0/0.5, 0.6/0.5 | 10.6 | | ML1, ML2 booster loads | 3.0/1 | 9.0 each |
| MB3, MB4 replica source, cascode | 2.25/0.5, 4.5/1 | 5.5 | | MP1, MP2 PMOS sources | 36/0.5, 6 | 83.0 each |
| MR5, MR6 replica pair halves | 4/0.5 | 1.8 each | | MP3, MP4 PMOS cascodes | 72/1, 12 | 83.0 each |
| MR1 replica sink | 2.5/0.5 | 9.0 | | M0 tail | 56/0.5, 8 | 134.5 |
| MR2 replica cascode | 13.3/0.5, 2 | 5.5 | | M1, M2 input pair | 128/0.5, 16 | 55.1 each |
| MR3, MR4 replica booster, load | 3.6/1, 1/1 | 2.6 | | XS1..XS8 CMFB switches, XS9 dummy | 0.3/0.45 HV, 0.5/0.45 HV | |

## Block bench (benches/blocks/ota.sp on gailad_bias)

`signoff sim benches/blocks/blocks.toml ota --corner C --samples 0` (run through copies of that
configuration, 2026-12-25, netlist of commit 6420779):

| figure | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| IBIAS from gailad_bias (uA) | 9.99 | 6.22 | 15.51 | |
| DC gain (dB) | 63.49 | 64.62 | 61.14 | >= 60 |
| gain at VOCM +- 0.3 V a side (dB) | 39.57 | 43.32 | 37.55 | |
| GBW, INTEG1's load (MHz) | 107.6 | 82.6 | 139.5 | >= 70 at ss_cold |
| differential PM (deg) | 83.5 | 84.5 | 82.4 | >= 60 |
| CMFB PM (deg) | 85.7 | 86.3 | 86.4 | >= 45 |
| slew, a side (V/us) | 34.8 | 21.3 | 47.1 | >= 20 |
| settling to 0.03 % of 0.3 V (ns) | 27.8 | 36.9 | 24.7 | <= 42 |
| supply (uA) | 336.8 | 201.0 | 535.4 | <= 450 at tt |
| output CM - VOCM, transfer phase (mV) | +1.01 | +2.41 | +0.04 | |

Revision 2's OTA in the same bench at tt on ideal bias: 66.51 dB, 120.6 MHz, 35.7 V/us, 276 uA.
The DC gain fell by the output branches' 1.5 times the current (PMOS side's output resistance);
ff_hot keeps 1.1 dB over the budget, and the crossings at 85 C and 1.08 V (outside CI, last run
on revision 2's OTA: 61.65 and 62.47 dB) were not run again. Slew at ss_cold (21.3 V/us) is the
pair's current on the load, 6.2 uA x 14 times less the boosters' and replica's share; the
replica's pair halves take 3 % of the tail.

## Output CM in the filter (benches/loop.sp, DR-17)

Each OTA's output CM less VOCM at the end of its transfer phase in the loop bench's clocked
transient (`signoff sim signoff/gailad.toml loop --corner C --samples 0`, 2026-12-25):

| OTA | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1 (the scripted drawing of INTEG1, extracted) | -3.86 | -1.69 | -6.43 |
| OTA2 (schematic) | +0.41 | +0.90 | -0.16 |
| OTA3 (schematic) | +0.17 | +0.72 | -0.28 |

Before revision 3 (ideal 10 uA sinks, tt): -7.1, -2.2, -7.3 mV; on the real bias at ss_cold
OTA1 had been -10.65 mV. With the schematic INTEG1 (`--schematic`, looptran deck in build/scratch,
tt) all three sat within 0.55 mV in both phases. OTA1 in the scripted drawing is the open item
(notes/failures.md): its CS plates' wiring moves the split of XS6's charge, so XS9 over-compensates
there; the dummy's width is to be set again on the hand-drawn cell's extraction.

Loop margins of the same runs (dm_phase_margin >= 60 deg and cm_phase_margin >= 45 deg are locked):

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1, OTA2, OTA3 differential (deg) | 105.9, 101.2, 89.9 | 104.0, 100.1, 91.4 | 106.7, 101.6, 88.9 |
| their crossovers (MHz) | 55.0, 58.8, 46.5 | 38.5, 41.3, 35.8 | 75.6, 79.3, 57.2 |
| OTA1, OTA2, OTA3 CMFB (deg) | 101.0, 110.0, 97.5 | 104.4, 108.3, 96.0 | 101.8, 111.1, 98.1 |
| DAC servo (deg), on IB_DAC = 2.0, 1.15, 3.27 uA | 74.1 | 81.2 | 65.7 |
| bandgap amplifier (deg) | 81.4 | 78.5 | 83.6 |
| dm_pm_deg, cm_pm_deg | 74.1, 97.5 | 78.5, 96.0 | 65.7, 98.1 |

The lowest differential margin is the servo's at ff_hot, 65.7 deg on the real 3.27 uA (68.3 deg in
the CI run of 62c38d4 on an ideal 2 uA); the review's 63.3 deg (R3-1) was the ideal bench with a
3.1 uA source.

## The other benches on revision 3's OTA and gailad_bias (2026-12-25)

`signoff sim signoff/gailad.toml BENCH --corner C --samples 0` (through copies of the
configuration, one a run), netlists of commits 6420779 to the bench commits of this date:

| bench, figure | tt | ss_cold | ff_hot | before (CI run of 62c38d4, ideal bias) |
|---|---|---|---|---|
| ac: gain_100k_err_db | -0.017 | -0.004 | -0.029 | -0.012, +0.002, -0.022 |
| ac: gain_500k_err_db | -0.009 | +0.029 | -0.049 | -0.005, +0.029, -0.035 |
| ac: atten_2mhz_db | 33.95 | 33.88 | 34.05 | 34.00, 33.92, 34.07 |
| ac: overload peak swing a side, OTA1/2/3 (V) | 0.415, 0.250, 0.165 | 0.413, 0.252, 0.164 | 0.421, 0.249, 0.165 | new |
| ac: recover_us (limit 4.80) | 3.80 | 3.80 | 3.80 | new |
| model: gain_500k_delta_db (<= 0.3) | 0.025 | 0.054 | 0.004 | 0.023, 0.062, 0.008 |
| model: ota_dc_gain_db (>= 60) | 63.49 | 64.62 | 61.14 | 66.5, 65.8, 67.2 |
| noise: out_noise_uvrms (<= 300) | 199.9 (OTA1+2 128.1, OTA3 101.3, kT/C 106.8, DAC 43.4) | | | 188.4 |
| trim: span, LSB, supply shift (mV) | 43.86, 0.696, 0.006 | 43.47, 0.691, 0.098 | 44.37, 0.707, 0.182 | 43.9/0.697/0.009, 43.5/0.692/0.097, 44.3/0.707/0.196 |
| integ1 (gailad_integ1.toml): a1_err_pct | +0.066 | +0.067 | -0.218 | -0.014, +0.016, -0.183 |
| sfdr (model, tt parameters) | 73.3 dB | | | 77.2 dB |
| whole: offset_after_mv, final code, cal_cycles | 0.257, 63, 423 | | | 0.037, 64, 423 |
| whole: idd_ma (<= 2.6), gain_100k_err_db | 1.089, -0.031 | | | 0.907, -0.021 |

recover_us is the same 3.80 us at every corner: OUT comes within 1 mV at the 38th sample after the
input's return, where the ideal ladder does (design/ladder.py, 3.80 us); OTA1 alone leaves its
linear range (0.41 to 0.42 V a side). Block benches at tt: integrators' chain a1, a2, a3 errors
-0.19, -0.10, -0.16 %, output CM within 0.35 mV (schematic INTEG1), supply 1028 uA with the bias
block; DAC LSB 7.055 nA, span 448 nA; comparator 0 decision errors, 2.5 ns; servo 74.1 deg.
The whole bench at tt ended on code 63, half an LSB from the CI run's 64: the null at tt lies near a
code edge (notes/run_time.md); 0.257 mV is inside the half-LSB quantisation of the offset budget.
Its supply grew by the OTAs' output branches (3 x ~60 uA). Not run on this revision: the whole
bench at ss_cold and ff_hot and its mismatch samples (its first 4 us at ss_cold went through), the
crossings (`make crossings`), the startup bench (the bias block is unchanged).
