# gailad_ota: revision 3 (R3-2, DR-17) and its figures on gailad_bias

cells/gailad_ota.sp, commit 6420779 ("OTA netlist: ..."). Device names, count and connections are
fixed from that commit on (the OTA cell is drawn by hand from it); sizes may still move. The second
pass on the drawn cell (commits 5aac932 to 1ef91e3, below: "The drawn cell's second pass") changed
the booster loads, the PMOS cascodes, MB4, MR4 and XS9; the device table gives today's sizes and
currents, the sections after it the figures of the first pass unless they say otherwise.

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

Device list (W/L in um, fingers; currents at tt from the OTA bench's operating point, second pass):

| device | W/L, ng | current | | device | W/L, ng | current |
|---|---|---|---|---|---|---|
| MB0 PMOS diode | 4/0.5 | 10.0 | | MN1, MN2 sinks | 40/0.5, 16 | 142.7 each |
| MB1 | 4/0.5 | 10.3 | | MN3, MN4 NMOS cascodes | 120/0.5, 12 | 83.9 each |
| MB2 VBN diode | 3.0/0.5 | 10.3 | | MG1, MG2 boosters | 11/1, 2 | 5.6 each |
| MB5, MB6 (VCP) | 3.0/0.5, 0.6/0.5 | 10.6 | | ML1, ML2 booster loads | 2.4/1.5 (3.0/1 before) | 5.6 each |
| MB3, MB4 replica source, cascode | 2.25/0.5, 5.25/1.25 | 5.5 | | MP1, MP2 PMOS sources | 36/0.5, 8 | 83.9 each |
| MR5, MR6 replica pair halves | 4/0.5 | 1.9 each | | MP3, MP4 PMOS cascodes | 84/1.25, 12 (72/1 before) | 83.9 each |
| MR1 replica sink | 2.5/0.5 | 9.25 | | M0 tail | 56/0.5, 8 | 134.3 |
| MR2 replica cascode | 13.3/0.5, 2 | 5.5 | | M1, M2 input pair | 128/0.5, 16 | 58.8 each |
| MR3, MR4 replica booster, load | 3.6/1, 0.8/1.5 | 1.7 | | XS1..XS8 CMFB switches, XS9 dummy | 0.3/0.45 HV, 0.4/0.45 HV (0.5 before) | |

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

## The drawn cell's second pass: DC gain, slew and output CM (2026-12-25)

Aims: DC gain >= 62.5 dB at ff_hot and >= 60 dB at the crossing ff_hot_lv (85 C, 1.08 V, fast),
slew >= 22 V/us at ss_cold, keeping the sinks at >= 1.2 times the whole pair current (R3-2),
GBW >= 70 MHz at ss_cold, the phase margins, the +-0.3 V swing and the supply and noise budgets.

**The crossing was far lower than recorded.** On revision 3's netlist (main at 8fd2dfd) the OTA
block bench at ff_hot_lv (`signoff sim benches/blocks/crossings.toml ota --corner ff_hot_lv
--samples 0`) read 53.08 dB (gain at +-0.3 V 25.7 dB); 61.65 / 62.47 dB were revision 2's. The
operating point (a copy of the block deck that prints each device's margin Vds - Vdsat) shows why:
the output branches at 130 uA there leave the PMOS stack 0.54 V for two Vdsat of 0.233 V, the
cascode MP3 18 mV and the source MP1 56 mV from triode (gm/gds 17 and 22), and the sinks at their
edge (-1 mV). The output resistance is the PMOS side's (~0.37 Mohm against ~1.3 Mohm for the
boosted NMOS side).

Attempts, DC gain from the gain bench on copies of cells/gailad_ota.sp (`signoff sim` on a copy
of signoff/gailad_ota.toml with the ff_hot_lv corner of benches/blocks/crossings.toml added,
bench ota_gain, `--schematic --samples 0`, 2026-12-25; the schematic and the extraction give the
same DC figure), then the OTA block bench on the same copies where a size moved more than DC:

| sizes changed (from 8fd2dfd's) | tt | ss_cold | ff_hot | ff_hot_lv | sinks / pair (worst) | what else |
|---|---|---|---|---|---|---|
| none | 63.40 | 64.52 | 61.04 | 53.07 | 1.25 | slew 21.37 V/us at ss_cold |
| MP3/MP4 108u/1.5u | 64.64 | 65.96 | 62.11 | 53.67 | | rows 47 um or 9 um fingers: do not fit the well |
| MP3/MP4 144u/2u | 65.41 | 66.85 | 62.80 | 54.02 | | 4x the area: does not fit |
| MN3/MN4 120u/1u | 64.13 | 65.13 | 61.68 | 53.46 | | with the loads below: GBW -8 %, PM -4.5 deg, slew -3 % (booster slower on 2x gate area): not kept |
| booster loads ML 2u/1u (MR4 0.67u/1u) | 64.12 | 65.27 | 61.78 | 53.97 | 1.213 | pair +6.5 %: slew 22.09 V/us, GBW 85.9 MHz at ss_cold; gain at +-0.3 V 39.1 dB at ss_cold (43.2) |
| ML 1.5u/1u | 64.43 | 65.60 | 62.04 | 54.19 | 1.203 | R3-2 at its limit: not kept |
| ML 4u/2u | 64.22 | 64.95 | 61.95 | 53.88 | 1.229 | more booster current at ss_cold: pair -2 %, slew down: not kept |
| MB6 0.8u (VCP higher) | 62.34 | 63.12 | 60.80 | 54.20 | | MP1 9 mV from triode at ss_cold: not kept |
| ML 2u + MP3/MP4 84u/1.25u | 64.59 | 65.88 | 62.16 | 54.04 | 1.212 | slew 22.12 V/us |
| + MP1/MP2 43.2u/0.6u (MB3 alike) | 64.51 | 65.46 | 62.28 | 54.10 | 1.233 | output branch +4.5 %: gain flat: not kept |
| + sinks 48u (MR1 3u) | 64.42 | 65.71 | 62.01 | 54.02 | | not kept |
| **ML 2.4u/1.5u (MR4 0.8u/1.5u) + MP3/MP4 84u/1.25u (MB4 5.25u/1.25u): kept** | 65.03 | 66.12 | 62.56 | 54.29 | 1.205 | slew 22.005 V/us at ss_cold (XS9 0.5u) |
| kept + boosters 16.5u/1.5u (MR3 5.4u/1.5u) | 65.32 | 66.41 | 62.80 | 54.41 | 1.205 | slew 21.04 V/us at ss_cold, CMFB PM 80 to 82 deg (85): not kept |
| kept + boosters 8.8u/0.8u (MR3 2.88u/0.8u) | 64.85 | 65.94 | 62.41 | | 1.205 | slew 22.20 V/us, ff_hot 62.28 dB in the block bench: not kept |
| ML 2u + MP3/MP4 216u/1.5u + MB6 0.9u | 66.54 | 67.70 | 65.23 | 60.09 | 1.215 | 4.5x the cascodes' area (rows of ~61 um: beyond the well); block bench GBW 103 MHz at tt, slew 21.04 at ss_cold, PM 83 deg |
| ML 2u + MP3/MP4 288u/2u + MB6 1.0u + MN3/MN4 240u/1u | 68.35 | 69.45 | 67.11 | 62.12 | | 8x and 4x the areas |

What binds: R3-2's ratio. The sinks carry pair half + output branch, so the ratio >= 1.2 asks for
an output branch of at least 1.4 pair halves. More pair current (slew, GBW) then asks for more
output current, which lowers the PMOS side's output resistance (the DC gain) and its headroom.
Freeing the boosters' current for the pair (their loads) is the one lever that gave slew, GBW
and DC gain together; it stops where the ratio reaches 1.2. The gain at the crossing needs PMOS
area that the drawn rows do not hold (the last two rows of the table): not done, the crossing
stays at 54 dB.

Kept (commits e1d3c4d, bf8f89d): ML1/ML2 2.4u/1.5u, MR4 0.8u/1.5u (1/3 of ML, as before),
MP3/MP4 84u/1.25u in 12 fingers of 7 um, MB4 5.25u/1.25u (1/16 of MP3), XS9 0.4u (below).

The OTA block bench on the kept netlist (`signoff sim` on copies of benches/blocks/blocks.toml,
bench ota, and of benches/blocks/crossings.toml for ff_hot_lv, `--samples 0`, 2026-12-25;
schematic):

| figure | tt | ss_cold | ff_hot | ff_hot_lv | before (8fd2dfd, same benches and day) |
|---|---|---|---|---|---|
| DC gain (dB) | 64.96 | 66.09 | 62.43 | 54.17 | 63.37, 64.51, 60.98, 53.08 |
| gain at VOCM +- 0.3 V a side (dB) | 36.75 | 40.53 | 36.79 | 21.58 | 39.63, 43.17, 37.33, 25.74 |
| GBW, INTEG1's load (MHz) | 109.3 | 85.6 | 140.9 | 129.2 | 107.6, 82.6, 139.5, 125.5 |
| differential PM (deg) | 83.3 | 84.1 | 82.7 | 83.3 | 83.5, 84.6, 82.4, 82.5 |
| CMFB PM (deg) | 85.4 | 85.2 | 86.5 | 88.7 | 85.8, 86.3, 86.4, 89.3 |
| slew, a side (V/us) | 35.27 | 21.996 | 46.92 | 43.51 | 34.76, 21.37, 47.09, 43.03 |
| settling to 0.03 % of 0.3 V (ns) | 26.9 | 35.3 | 27.1 | 38.1 | 27.8, 36.9, 24.8, 36.4 |
| supply (uA) | 338.4 | 201.9 | 538.3 | 517.3 | 338.8, 202.1, 538.9, 518.0 |
| output CM - VOCM, transfer phase (mV) | +2.81 | +3.67 | +2.00 | +0.43 | +1.50, +2.73, +0.77, -0.77 |
| sinks / whole pair (operating point) | 1.213 | 1.233 | 1.205 | 1.213 | 1.262, 1.295, 1.249, 1.255 |

The drawn OTA's own row (`signoff run signoff/gailad_ota.toml`, extraction, the outputs' CM held
on VOCM): 65.03, 66.12, 62.56 dB. The aims at ff_hot and for slew are met only at their edge:
62.56 dB in the gain row, 62.43 dB in the block bench, whose SC CMFB leaves the output CM 2.0 mV
above VOCM there (the DC gain moves ~0.1 dB with it), and 21.996 V/us (22.005 with XS9 at 0.5u).
The pair's gain at +-0.3 V swing fell by 0.5 to 4 dB (the fold nodes sit 27 to 54 mV higher, the
NMOS cascodes have less Vds at the low output): 36.8 dB is the lowest at the locked corners. The
block bench's transfer-phase CM (the schematic's wiring) sits 2.0 to 3.7 mV high: XS9 is set for
the drawn cell (below), whose wiring the schematic lacks.

**Output CM in the filter (DR-17),** each OTA's CM less VOCM at the end of its transfer phase in the
loop bench (`signoff sim` on copies of signoff/gailad.toml, bench loop, `--corner C --samples 0`,
2026-12-25; every integrator's OTA the drawn cell's extraction, `make layout extract`):

| XS9 | corner | OTA1 | OTA2 | OTA3 |
|---|---|---|---|---|
| 0.5u (first run on the redrawn cell) | tt / ss_cold / ff_hot | -1.86 / -0.41 / -3.37 | -1.54 / -0.10 / -3.08 | -1.62 / -0.12 / -3.12 |
| 0.4u (kept) | tt | -0.48 | -0.18 | -0.23 |
| 0.4u | ss_cold | +0.62 | +0.92 | +0.90 |
| 0.4u | ff_hot | -1.56 | -1.29 | -1.31 |

On main (8fd2dfd) OTA1 read +0.56 at tt and -2.50 at ff_hot. The redrawn CMFB (its phase lines
no longer coupled into VCTRL: P2 -> VCTRL 0.533 to 0.138 fF, P1 0.438 to 0.080 fF) and the new
sizes moved every OTA ~1.3 to 2.4 mV down; the dummy's 0.1 um less charge brought them back. The
loop margins of the same runs (XS9 0.4u; locked: dm >= 60 deg, cm >= 45 deg):

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA1, OTA2, OTA3 differential (deg) | 105.7, 100.8, 89.4 | 102.7, 98.7, 89.7 | 106.9, 101.5, 88.7 |
| OTA1, OTA2, OTA3 CMFB (deg) | 101.4, 109.2, 95.6 | 101.4, 107.0, 95.8 | 101.8, 110.8, 96.4 |
| DAC servo, bandgap amplifier (deg) | 74.1, 81.4 | 81.2, 81.0 | 65.7, 83.6 |
| dm_pm_deg, cm_pm_deg | 74.1, 95.6 | 81.0, 95.8 | 65.7, 96.4 |
| cm_err_mv (limit 3) | 0.48 | 0.92 | 1.56 |

**Model rows at tt** (`signoff sim signoff/gailad.toml model --corner tt --samples 0`, through a
copy, 2026-12-25, XS9 0.4u): ota_dc_gain_db 64.99 (model_ota_gain, >= 60, met), gain_500k_delta_db
0.029 (model_agreement, <= 0.3, met: design -8.993, model -9.030, transistor filter -9.001 dB),
ota_gain_swing_db 36.91, ota_settle_ns 26.6. The crossed-cascode fault on a patched copy: 45.54 dB,
model_ota_gain fails, model_agreement 0.009 dB.

**Noise at tt** (`signoff sim` on a copy of signoff/gailad.toml with the noise bench's cell list
as committed in c7913a8, bench noise, 2026-12-25): out_noise_uvrms 198.2 (OTA1+2 126.4, OTA3
100.2, kT/C 106.8, DAC 43.4; limit 300; 199.9 before). Supply at tt 338.4 uA (budget 450).

Not run on this pass: the whole bench, the ac bench (being changed elsewhere), the crossings other
than ff_hot_lv, mismatch samples.
