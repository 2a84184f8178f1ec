# Crossings: each block's shortest bench at the crossings of the specification's ranges

Run outside CI with `make crossings` (configuration benches/blocks/crossings.toml), schematic
netlists with estimated wire loads, commit fd96d08, 2026-12-24 16:13-16:21 UTC, one thread a run, two
runs at a time: `make crossings CROSS_BENCHES="integ ota comp lvlshift"` beside
`make crossings CROSS_BENCHES="dac dac_servo_loop bias phases"`. Every run is
`signoff sim benches/blocks/crossings.toml BENCH --corner CROSSING --samples 0`; its log is kept as
build/crossings/BENCH.CROSSING.log (not committed). 40 runs: 36 exited 0, 4 exited 1 (the DAC's, below).
The tt column is `make blocks` (benches/blocks/blocks.toml) at the same commit, 16:22 UTC.

## The crossings

| crossing | MOS | temp | VDD | VDDH | res, cap | hbt | why |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss | -40 C | 1.08 V | 3.6 V | wcs | wcs | slow and cold with VDDH at its top: the level shifter's LV pull-down against the HV PMOS (DR-9) |
| ff_hot_lv | ff | 85 C | 1.08 V | 3.0 V | bcs | bcs | fast and hot at low supplies: leakage and the most current with the least headroom |
| ff_mos_wcs_passives | ff | 85 C | 1.32 V | 3.6 V | wcs | bcs | passives against transistors; ff_hot's temperature and supplies, so that only the passives move against the locked corner |
| ss_mos_bcs_passives | ss | -40 C | 1.08 V | 3.0 V | bcs | wcs | passives against transistors the other way; ss_cold's temperature and supplies |
| ss_hot_lv_overlap | ss | 85 C | 1.08 V | 3.0 V | wcs | wcs | the 2 ns input non-overlap at the 10 % points (DR-9), the phases bench's nov = 2 ns |

HBTs follow the MOS (no HBT is in any block yet). The non-overlap parameter is read by the phases
bench only; the other decks drive ideal phases of their own and do not use it, and the level
shifter has one input, so it has no input non-overlap to cut (it runs at that crossing like every block).

## Block targets used for pass/fail

The block benches have no [[spec]] rows. A run fails when its deck stops (its own checks) and a
figure misses when it is outside the block target that the architecture (revision 2) sets, as named here:
OTA DC gain >= 60 dB every corner, GBW >= 70 MHz, slew >= 20 V/us, settling <= 42 ns, PM >= 60 deg,
CMFB PM >= 45 deg; the integrator chain against the specification's rows (100 kHz +-0.3 dB, 500 kHz
+-0.5 dB, 2 MHz attenuation >= 30 dB); comparator: no wrong decision at +-0.3 mV, decision <= 10 ns,
kickback < 0.1 mV a side; DAC servo PM >= 60 deg; level shifter <= 5 ns, no static current;
bias: the deck's own check (each output -50 % .. +70 % of design); phases: every non-overlap > 0.
The DAC bench's mV figures (span_mv, lsb_mv) convert with a fixed C_u of 5 x 41.4 fF, the first
unit, not the 7.5 um unit (signoff/pending dac_span_unit): they are not judged here, the nA
figures are given instead.

## Results

| block | bench | crossing | figures | result |
|---|---|---|---|---|
| OTA | ota | tt | DC gain 66.51 dB, GBW 120.6 MHz, PM 82.4, CMFB PM 83.8 deg, slew 35.7 V/us, settle 25.2 ns, 276 uA, gain at +-0.3 V 43.4 dB, CM -0.9 mV (before the fix: 63.55 dB, 121.9 MHz, 85.0 / 90.8 deg, 36.5 V/us, 26.2 ns, 276 uA, 43.0 dB) | pass |
| OTA | ota | ss_cold_hv | 65.75 dB, 126.8 MHz, 83.1 / 84.8 deg, 31.7 V/us, 23.9 ns, 266 uA, 40.5 dB, +3.0 mV (before: 63.48 dB) | pass |
| OTA | ota | ff_hot_lv | 62.47 dB, 114.3 MHz, 81.3 / 83.9 deg, 36.7 V/us, 29.2 ns, 279 uA, 33.4 dB, +1.3 mV (before: **58.46 dB**, 117.4 MHz, 84.3 / 92.2 deg, 37.8 V/us, 30.6 ns, 279 uA, 33.2 dB) | pass after the OTA fix (below) |
| OTA | ota | ff_mos_wcs_passives | 67.20 dB, 100.3 MHz, 82.7 / 84.3 deg, 33.0 V/us, 29.3 ns, 285 uA, 46.6 dB, -1.1 mV (before: 63.67 dB) | pass |
| OTA | ota | ss_mos_bcs_passives | 65.77 dB, 152.4 MHz, 82.0 / 83.8 deg, 36.8 V/us, 20.2 ns, 266 uA, 40.6 dB, +3.3 mV (before: 63.49 dB) | pass |
| OTA | ota | ss_hot_lv_overlap | 61.65 dB, 93.7 MHz, 82.6 / 85.0 deg, 30.8 V/us, 32.4 ns, 272 uA, 32.9 dB, +0.1 mV (before: **57.66 dB**, 94.8 MHz, 85.3 / 92.6 deg, 31.8 V/us, 33.8 ns, 273 uA, 32.5 dB) | pass after the OTA fix (below) |
| integrators | integ | tt | 100 kHz -0.018 dB, 500 kHz -0.042 dB, atten 34.16 dB; a1, a2, a3 -0.19, -0.11, -0.17 %; CM 12.6 mV; 826 uA | pass |
| integrators | integ | ss_cold_hv | -0.016, -0.042 dB, 34.15 dB; -0.34, -0.11, -0.15 %; 8.7 mV; 794 uA | pass |
| integrators | integ | ff_hot_lv | -0.026, -0.062 dB, 34.18 dB; -0.32, -0.17, -0.25 %; 10.1 mV; 835 uA | pass |
| integrators | integ | ff_mos_wcs_passives | -0.016, -0.041 dB, 34.17 dB; -0.23, -0.13, -0.16 %; 13.9 mV; 853 uA | pass |
| integrators | integ | ss_mos_bcs_passives | -0.017, -0.042 dB, 34.16 dB; -0.57, -0.11, -0.16 %; 8.5 mV; 795 uA | pass |
| integrators | integ | ss_hot_lv_overlap | -0.037, -0.080 dB, 34.21 dB; -0.49, -0.32, -0.27 %; 8.9 mV; 815 uA | pass |
| comparator | comp | tt | 0 decision errors, 0.84 ns, kickback 0.066 mV a side (0.0003 mV diff), 33.6 uA on, 0.008 uA off | pass |
| comparator | comp | ss_cold_hv | 0 errors, 1.85 ns, 0.049 mV, 27.5 uA, 0.005 uA | pass after the bench fix (below) |
| comparator | comp | ff_hot_lv | 0 errors, 0.85 ns, 0.063 mV, 34.7 uA, 0.095 uA | pass |
| comparator | comp | ff_mos_wcs_passives | 0 errors, 0.66 ns, 0.083 mV, 38.9 uA, 0.106 uA | pass |
| comparator | comp | ss_mos_bcs_passives | 0 errors, 1.53 ns, 0.050 mV, 27.5 uA, 0.005 uA | pass after the bench fix (below) |
| comparator | comp | ss_hot_lv_overlap | 0 errors, 1.72 ns, 0.050 mV, 30.0 uA, 0.012 uA | pass |
| trim DAC | dac_servo_loop | tt | servo PM 78.8 deg, UGF 0.70 MHz, I_ref 206.9 nA | pass |
| trim DAC | dac_servo_loop | ss_cold_hv | no figure: "Transient op failed, timestep too small" (trouble with node nba), exit 1 | fail (listed) |
| trim DAC | dac_servo_loop | ff_hot_lv | 77.5 deg, 0.68 MHz, 170.5 nA | pass |
| trim DAC | dac_servo_loop | ff_mos_wcs_passives | 80.1 deg, 0.65 MHz, 254.2 nA | pass |
| trim DAC | dac_servo_loop | ss_mos_bcs_passives | 78.2 deg, 0.78 MHz, 166.0 nA | pass |
| trim DAC | dac_servo_loop | ss_hot_lv_overlap | 82.0 deg, 0.45 MHz, 203.7 nA | pass |
| trim DAC | dac | tt | span 191.4 nA (code 0 to 127, half), LSB 3.012 nA, dither half 1.496 nA (-0.003 LSB from half), CM 4.8 nA, settle 1.7 us | ran |
| trim DAC | dac | ss_cold_hv | no figure: operating point fails (NaN from the first iteration, trouble with node iop), exit 1 | fail (listed) |
| trim DAC | dac | ff_hot_lv | 158.8 nA, 2.492 nA, 1.268 nA (+0.009 LSB), CM 7.1 nA, 1.3 us | ran |
| trim DAC | dac | ff_mos_wcs_passives | 236.7 nA, 3.697 nA, 1.935 nA (+0.023 LSB), CM 11.3 nA, 1.5 us | ran |
| trim DAC | dac | ss_mos_bcs_passives | no figure: operating point fails as at ss_cold_hv, exit 1 | fail (listed) |
| trim DAC | dac | ss_hot_lv_overlap | 188.3 nA, 2.964 nA, **2.288 nA (+0.27 LSB)**, CM 3.6 nA, 2.4 us | ran; dither off half (signoff/pending dac_dither_error) |
| level shifter | lvlshift | tt | worst delay 1.18 ns, static 0.03 nA | pass |
| level shifter | lvlshift | ss_cold_hv | 1.34 ns, 0.001 nA | pass |
| level shifter | lvlshift | ff_hot_lv | 1.35 ns, 2.4 nA (leakage) | pass |
| level shifter | lvlshift | ff_mos_wcs_passives | 1.10 ns, 2.9 nA | pass |
| level shifter | lvlshift | ss_mos_bcs_passives | 1.37 ns, 0.001 nA | pass |
| level shifter | lvlshift | ss_hot_lv_overlap | 1.89 ns, 0.03 nA | pass |
| bias | bias | tt | IB_OTA 9.99 uA, IB_COMP 4.99, IB_DAC 2.01; spread over VDD 2.2 %; VOCM, VCMI within 0.001 mV; total 56.5 uA | pass |
| bias | bias | ss_cold_hv | 6.21, 3.11, 1.15 uA; 3.0 %; 0.001 mV; 36.6 uA | pass |
| bias | bias | ff_hot_lv | 15.17, 7.59, 3.20 uA; 2.2 %; 0.001 mV; 81.6 uA | pass |
| bias | bias | ff_mos_wcs_passives | 11.07, 5.54, 2.34 uA; 1.9 %; 0.001 mV; 61.8 uA | pass |
| bias | bias | ss_mos_bcs_passives | 8.62, 4.31, 1.61 uA; 2.6 %; 0.001 mV; 49.7 uA | pass |
| bias | bias | ss_hot_lv_overlap | 11.08, 5.54, 2.20 uA; 2.6 %; 0.001 mV; 60.1 uA | pass |
| phases | phases | tt | input non-overlap 3.60 ns; least output non-overlap 2.41 ns (0.99 ns with none at the input); edges 0.54 ns; P1D lag 0.94 ns; VDDH 81.9 uA | pass |
| phases | phases | ss_cold_hv | 3.60; 2.55 (0.84) ns; 0.56 ns; 0.78 ns; 89.1 uA | pass |
| phases | phases | ff_hot_lv | 3.60; 2.22 (1.17) ns; 0.59 ns; 1.10 ns; 75.0 uA | pass |
| phases | phases | ff_mos_wcs_passives | 3.60; 2.41 (0.99) ns; 0.54 ns; 0.97 ns; 92.0 uA | pass |
| phases | phases | ss_mos_bcs_passives | 3.60; 2.42 (0.99) ns; 0.62 ns; 0.87 ns; 72.6 uA | pass |
| phases | phases | ss_hot_lv_overlap | **2.00**; 1.40 (1.49) ns; 0.80 ns; 1.35 ns; 74.6 uA | pass |

The OTA rows above are revision 2's OTA on ideal bias. Revision 3's OTA (the sinks at 1.2 times the
pair, R3-2) on gailad_bias read 53.08 dB at ff_hot_lv (main at 8fd2dfd), and 54.17 dB after the
drawn cell's second pass (GBW 129.2 MHz, PM 83.3 / 88.7 deg, slew 43.5 V/us, settling 38.1 ns,
517 uA, gain at +-0.3 V 21.6 dB, CM +0.4 mV; `signoff sim benches/blocks/crossings.toml ota
--corner ff_hot_lv --samples 0` through a copy, 2026-12-25): below the 60 dB that the locked
corners hold (notes/ota.md, "The drawn cell's second pass"). The other crossings were not run on
revision 3's OTA, but for the integrator chain at ff_hot_lv (`signoff sim
benches/blocks/crossings.toml integ --corner ff_hot_lv --samples 0`, commit b75c141, 2026-12-25,
every OTA on gailad_bias): -0.066, -0.129 dB, 34.21 dB; -0.49, -0.24, -0.37 %; 2.08 mV; 1,574 uA.
The filter's rows hold there with the OTA at 54 dB; the transfer ratios sit 0.2 to 0.3 % further
from design than revision 2's at the same crossing.

Integrator figures: gain errors at 100 and 500 kHz, attenuation at 2 MHz, the three transfer
ratios' errors, worst output CM less VOCM, the three OTAs' current. The bias's total (block and
its five outputs) is above the architecture's 60 uA budget line for bias, VOCM and VCMI at ff_hot_lv (81.6 uA) as at the
locked ff_hot (85.0 uA, `signoff sim benches/blocks/blocks.toml bias --corner ff_hot`, same day);
the supply row is stated at typical only (56.5 uA here).

## What failed and what was done

- **Comparator bench (mended, bench only).** The first run (15:56-16:05 UTC, the same decks before fd96d08's comp.sp) stopped
  comp at ss_cold_hv and ss_mos_bcs_passives ("2 measures failed", "3") with all five decisions
  right: the deck took CMP at -24 nV (a low level) for its -1 sentinel. The sentinel test is now
  "below -0.5 V" (notes/failures.md). Rerun at tt, ss_cold and ff_hot (blocks.toml) and at both
  crossings: 0 decision errors each. The block was not changed; the crossings stay in
  crossings.toml, so the case runs again with every `make crossings`.
- **OTA DC gain at 85 C with VDD 1.08 V (mended).** 57.66 dB (ss) and 58.46 dB (ff) against
  60 dB in the first run; 63.5-63.7 dB at the locked corners and the other crossings. An .op of the
  ota bench's probed copy at ss_hot_lv_overlap (the run's deck with prints of the devices'
  operating points added; not committed) put the folding sinks MN1/MN2 at Vds 0.162 V against
  Vdsat 0.173 V (gm/gds 9.3): the fold node, set near TAIL - Vsg(booster), falls under the sinks'
  Vdsat when hot at 1.08 V. Fix in cells/gailad_ota.sp (attempts in notes/failures.md): NMOS
  cascodes MN3/MN4 80u/0.5u (were 40u/0.3u) and the boosters' loads ML1/ML2 at L=1u (were 0.5u);
  fold node 0.190 V there. The OTA rows above are the rerun with the fixed cell:
  `signoff sim benches/blocks/crossings.toml ota --corner ss_cold_hv,ff_hot_lv,ff_mos_wcs_passives,ss_mos_bcs_passives,ss_hot_lv_overlap -j 2 --samples 0`
  and `signoff sim benches/blocks/blocks.toml ota --corner tt,ss_cold,ff_hot -j 2 --samples 0`,
  2026-12-24 16:50 UTC, schematic; ss_cold 65.79 dB and ff_hot 67.19 dB (notes/noise.md). Each
  figure before the fix is the first run's. The integrator rows above are the first run's, with
  the OTA before the fix. Their rerun with the fixed cell,
  `signoff sim benches/blocks/crossings.toml integ --corner ss_cold_hv,ff_hot_lv,ff_mos_wcs_passives,ss_mos_bcs_passives,ss_hot_lv_overlap -j 2 --samples 0`
  (2026-12-24 16:50-16:54 UTC, exit 0), in the rows' order (100 kHz, 500 kHz dB; atten dB; a1, a2,
  a3 %; CM mV; uA): ss_cold_hv -0.012, -0.032, 34.15; -0.21, -0.07, -0.12; 9.0; 794.
  ff_hot_lv -0.014, -0.041, 34.17; -0.22, -0.11, -0.18; 10.6; 834. ff_mos_wcs_passives -0.007,
  -0.025, 34.17; -0.17, -0.08, -0.11; 13.7; 853. ss_mos_bcs_passives -0.012, -0.031, 34.16; -0.34,
  -0.09, -0.13; 8.7; 795. ss_hot_lv_overlap -0.024, -0.055, 34.20; -0.36, -0.23, -0.20; 9.3; 815.
  At tt (`signoff sim benches/blocks/blocks.toml integ --corner tt --samples 0`, 16:38 UTC):
  -0.010, -0.029, 34.16; -0.14, -0.07, -0.12; 12.7; 826. All pass.
- **Trim DAC benches at ss, -40 C (listed, not mended; the DAC is under revision).** dac.sp stops at
  its operating point at ss_cold_hv and ss_mos_bcs_passives, and also at the locked ss_cold
  (`signoff sim benches/blocks/blocks.toml dac --corner ss_cold`, same day); dac_servo_loop.sp at
  ss_cold_hv and at ss_cold. Reruns of the same decks with `method=gear reltol=1e-4` in
  place of the project's trap at 2e-3 (not committed) ran: servo PM 80.1 deg at ss_cold (with
  `uic` under trap: 80.4 deg); dac.sp span 185.9 nA, LSB 2.929 nA, dither +0.25 LSB at
  ss_cold_hv, and 153.2 nA, 2.413 nA, +0.13 LSB at ss_mos_bcs_passives. So these are operating-point
  failures under the project's integration settings, not a dead block; their cause was not found.
  Further reruns of dac_servo_loop's ss_cold deck: it also stops with ss MOS at -30 C and 0 C and
  with typical passives at -40 C, and runs with tt MOS at -40 C (servo 78.6 deg).
  cells/gailad_dac.sp and benches/blocks/dac*.sp were run as they are.
- **DAC dither at slow corners (listed with dac_dither_error).** Toggling DITHER gives half a step
  within 0.03 LSB at tt and the fast crossings, but +0.27 LSB at ss_hot_lv_overlap (and +0.25,
  +0.13 LSB in the gear reruns at the cold crossings).
- Span over the crossings (nA, the DAC's own units): 158.8 (ff_hot_lv) to 236.7
  (ff_mos_wcs_passives) against 191.4 at tt, -17 % to +24 %: V_ref is 0.4 VDD and I_ref follows
  C_ref, so the span in the filter's output follows VDD (signoff/pending supply_step_offset).
