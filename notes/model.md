# The real-number model: equations, parameters, runs

`model/gailad_model.sv` models the filter, the trim DAC and the comparator in SystemVerilog reals,
one filter period per CLK rising edge. Its parameters come from a file (model/README.md lists
every name with its source). `benches/model.py` writes that file from block runs at the bench's
corner, and it runs the model and the transistor filter at 500 kHz side by side (DR-8).

## Equations

Each integrator is a parasitic-insensitive SC integrator in the drawn phasing
(design/ladder.py). INTEG1 and INTEG3 transfer in phi1 and INTEG2 in phi2. INTEG1's damping is
delayed and INTEG3's is delay-free (DR-11). Capacitances are per side, in cap_cmim units, and
voltages are differential. The OTA's summing node sits at x = vos − g(v), where

    g(v) = v/a0 · (1 + kc (v/vsw)²),   kc = (a0/asw − 1)/3

so the incremental gain 1/g'(v) is a0 at v = 0 and asw at v = vsw. The OTA bench measures both
gains: its DC gain and its gain at VOCM ± 0.3 V a side. Charge on the summing node is conserved
from the end of the hold phase (output v′) to the end of the transfer phase (v):

    (C_int + C_d) v + C_t g(v) = C_int v′ + (C_int + C_p) g(v′) + Σ C_s,i v_i + (C_t − C_int − C_p) vos + q
    C_t = C_int + C_d + Σ C_s,i + C_p

Here v_i is each branch's sampled input, with the ladder's sign (crossed branches sample −V).
C_d is INTEG3's delay-free damping capacitor, 0 elsewhere. q is the DAC's charge in that phase.
The equation is solved by Newton's method. Then v_end = v′ + (1 − eps)(v − v′), which is the
settling left at the end of the phase. In the hold phase only INTEG1 takes a charge, the DAC's φ2
half: C_int v + (C_int + C_p) g(v) = C_int v′ + (C_int + C_p) g(v′) + q. The order within a period
is INTEG1 and INTEG3 in φ1, then INTEG2 in φ2 (it reads V1 before the DAC's φ2 half reaches C1),
then INTEG1's hold, then OUT = V3 and the input sample. With ideal parts these are ladder.py's
state equations. The DAC's LSB charge per period is q_lsb = 2·dac_lsb_v/(1 − a1/2) C_u volts, so
one LSB moves OUT's DC level by dac_lsb_v through (1 − C_u/(2 C1)) R_eq/2 (DR-13). The
comparator decides CMP = (±V3 + cmp_vos + n > 0), where n is a seeded normal draw.

Tests (tests/test_model.py) check these against independent answers:
- With ideal parts the gain at 100 kHz, 500 kHz and 2 MHz, and the complex response at 500 kHz,
  equal ladder.response within 1e-6.
- With A = 100 the DC gain equals −6.3237 dB, derived from the steady-state charge equations in the test's comment.
- With eps_2 = 0.5 the gain equals the LDI response with a2 halved.
- One code moves OUT by −dac_lsb_v.
- Compression gives a third harmonic and no second.
- A calibration around rtl/gailad_cal.sv cancels a ±5 mV comparator offset to within half an LSB.
- An offset of 200 mV raises ERR.
- A parameter file with a name missing, an unknown name, a garbled number, a name given twice or
  an extra field is fatal.

## Parameters and where they come from (benches/model.py)

| parameter | from |
|---|---|
| unit counts | design/ladder.py; the errors are the counts in cells/gailad_integ1..3.sp against those (0 as drawn; INTEG1's counts from its schematic, which its extraction matches by LVS) |
| cpar_k | estimated wire loads on SUMP in the cells (INTEG1 is drawn and has none: the OTA bench's 15 fF). The OTA's input capacitance is not included: it enters only as C_p/(C_int·a0), under 1e-4 |
| a0, asw | the OTA block bench (benches/blocks/ota.sp, run through the corner's header and netlist): dc_gain_db and gain_swing_db. The same cell serves all three integrators |
| eps_k | the OTA bench's settle_ns to 0.03 % gives τ₁ ≤ settle_ns/8.1 (slewing included). Each integrator's τ is scaled by C_Leff/β from its unit counts and loads (INTEG3 drives 1 pF). Then eps = exp(−45.5 ns/τ) |
| vos | a deck of the model bench: the OTA in unity DC feedback with an ideal common-mode loop. At samples 0 this is the systematic offset only |
| dac_lsb_v, dac_mid, dac_dither_lsb | the DAC block bench (benches/blocks/dac.sp, with the bandgap): lsb_na through ladder.py's transresistance with C_u = 5 units measured at the corner; 64 − i_code64_na/lsb_na; dither_step_na/lsb_na |
| dac_inl_bk, cmp_vos | 0 in the bench's file (not measured; the sweep draws them) |
| cmp_noise_vrms | 0.3 mV in the bench's file: DR-3's per-strobe budget, not a simulation. It plays no part in the gain |

## Runs

All runs were made on 2026-12-24 on branch `model`, with
`signoff sim signoff/gailad.toml model --corner C --samples 0`. Each corner ran once. The netlist
is the schematic, with the drawn INTEG1's extraction in place of its schematic.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA DC gain (dB) | 66.51 | 65.79 | 67.19 |
| OTA gain at ±0.3 V a side (dB) | 43.42 | 40.80 | 46.34 |
| OTA settling to 0.03 % (ns) | 25.18 | 23.91 | 24.90 |
| OTA input offset, systematic (µV) | 1e-7 | −3e-7 | 9e-7 |
| DAC LSB at OUT (mV) | 0.6960 | 0.6920 | 0.7032 |
| DITHER step (LSB) | 1.0007 | 1.0005 | 1.0054 |
| C_unit (fF) | 85.58 | 93.99 | 77.15 |
| largest settling error a phase | 7.5e-7 | 2.0e-7 | 1.4e-6 |
| gain at 500 kHz, design (dB) | −8.9925 | −8.9925 | −8.9925 |
| gain at 500 kHz, model (dB) | −9.0219 | −9.0251 | −9.0191 |
| gain at 500 kHz, transistors (dB) | −8.9991 | −8.9634 | −9.0273 |
| **gain_500k_delta_db** (limit 0.3) | **0.0228** | **0.0617** | **0.0082** |
| transistor deck: iterations | 64,194 | 61,093 | 62,048 |
| wall time, one thread (min) | 2.5 | 2.9 | 2.9 |

The model_agreement row is met at all three corners. The bench takes under 3 core-minutes a
corner, within the plan's 4. The transistor deck's 10 µs takes about 2 minutes of that. The
block runs take about 35 s (OTA 7 s, DAC 25 s).

The model lies below the design value by 0.027 to 0.033 dB, mostly through the OTA's finite gain
and the summing nodes' wire loads. At ss_cold the transistors lie 0.029 dB above the design
value. The ac bench's gain_500k_err_db at ss_cold is +0.029 dB too (README, run A). So the
0.062 dB there is something in the transistors that the model does not hold. Its cause was not
looked for.

The model does not hold these effects:
- charge injection and clock feedthrough of the switches
- the input switches' and capacitors' nonlinearity
- slewing, apart from its share in settle_ns
- kT/C and OTA noise at OUT, apart from the comparator's decision noise
- comparator kickback
- the CMFB's dynamics
- supply dependence

## SFDR (sfdr bench)

`signoff sim signoff/gailad.toml sfdr --corner tt --samples 0`, 2026-12-24, the model with
model/params_tt.txt. The input is 0.3 V peak (0.6 Vpp differential) at 100 kHz. After 500 periods
to settle, 4,000 are recorded: 40 whole periods, rectangular window. The results are
**sfdr_db = 77.23**, with the spur at 300 kHz (hd3_dbc = −77.23), and a gain at 100 kHz of
−6.0348 dB. This is the OTAs' share only: their gain compression is the model's one nonlinearity.

## DR-3 calibration sweep (`make sweep`, outside CI)

`make sweep` ran on 2026-12-24 (scripts/model_sweep.py; logs in build/sweep/, not committed).
rtl/gailad_cal.sv runs around the model (model/tb_cal.sv) for 1,000 parts. The parts are drawn
with seed 2026 around model/params_tt.txt:
- OTA offsets from 40 runs of the model bench's offset deck on the kit's mismatch models at tt
  (mos_tt_mismatch, seeds 1 to 40): mean −0.161 mV, σ 2.148 mV, extremes −3.776 and +5.504 mV.
- Capacitor ratio errors: 0.133 % a unit (cap_cmim, 1 %/√area), divided by √units for each
  branch.
- DAC bit weights: 2.5 % a unit cell (cells/gailad_dac.sp) times √(2^k) LSB. The DITHER cell
  2.5 %, the LSB 0.29 %.
- Comparator offset: σ 3.33 mV (the architecture's 10 mV at 3σ).
- A seed of its own for each part's decisions.

The sweep ran twice, once with the noise bench's 188.4 µVrms (run C, tt, DC to 1 MHz) as the
decision noise a strobe and once with DR-3's budget of 0.3 mV:

| decision noise | yield against 1.5 mV | offset after: mean, σ, largest | ERR | calibration |
|---|---|---|---|---|
| 188.4 µVrms | 1000 of 1000 | +0.0006, 0.182, 0.728 mV | 0 | 424 edges, every part |
| 0.3 mVrms | 1000 of 1000 | +0.0006, 0.204, 0.767 mV | 0 | 424 edges, every part |

The offset before calibration, at code 64, had σ 4.53 mV and reached 15.0 mV at most.

The worst parts:
- At 188.4 µV, part 305: −0.728 mV after and −2.05 mV before, final code 61 without dither,
  with vos 1..3 = −1.54, +0.41, −0.71 mV and cmp_vos −4.11 mV.
- At 0.3 mV, part 335: +0.767 mV after and +3.87 mV before, code 68 with dither, with vos
  +1.14, +0.21, +1.85 mV and cmp_vos +4.71 mV.

The calibration count here is CLK rising edges from the edge after which RST_N is high to the
edge after which DONE is seen. It reads one more than the whole bench's 423.

Cases, on params_tt.txt with vos_1 = 2 mV, cmp_vos = 5 mV and the sweep's noise. The results
were the same at both noise figures. The reference gives code 68 with dither, −0.132 mV after
calibration and 424 edges.

| case | result |
|---|---|
| RST_N low for 3 cycles, 100 edges after release (search 1) | DONE after 424 edges from the second release, code 68 with dither, −0.132 mV |
| the same, 200 edges after release (search 2) | DONE, code 68 without dither, +0.216 mV (other decisions, drawn after the extra strobes) |
| the same, 260 edges after release | DONE, code 68 with dither, −0.132 mV |
| a 0.3 V peak 100 kHz tone at the input through the calibration | the same code and offset as the reference (−0.132 mV, averaged over 2 whole periods of the tone from 100 periods after DONE). CAL disconnects the input in the model; the transistors' feedthrough of a tone through the open input switches is not in the model |
| offset outside the span: vos_3 = +50 mV (OUT +53.0 mV at code 64) | ERR = 1, code 127, +8.8 mV left |
| vos_3 = −50 mV (OUT −47.0 mV) | ERR = 1, code 2 (search 1 ended at 3 or 4 because of the +5 mV comparator offset, search 2 at 0), −3.9 mV left |

A first form of the tone case averaged OUT from DONE on. It read −5.04 mV, which is the tone's
own switch-on transient when CAL falls, not an offset. The tone case now starts its average 100
periods after DONE.

## The planted circuit fault that moves the model

The fault is tests/faults/ota_cascode_gate_crossed.patch: XMN4, the P side's NMOS cascode in
gailad_ota, takes its gate from the N side's booster (GN) instead of GP. Runs on a patched
copy used `signoff sim signoff/gailad.toml model --corner C --samples 0` (2026-12-24):

| corner | OTA DC gain (dB) | model at 500 kHz (dB) | transistors (dB) | gain_500k_delta_db |
|---|---|---|---|---|
| tt, clean | 66.51 | −9.0219 | −8.9991 | 0.0228 |
| tt, fault | 47.49 | −9.2362 | −9.1579 | 0.0784 |
| ss_cold, clean | 65.79 | −9.0251 | −8.9634 | 0.0617 |
| ss_cold, fault | 48.72 | −9.2070 | −9.0891 | 0.1179 |
| ff_hot, clean | 67.19 | −9.0191 | −9.0273 | 0.0082 |
| ff_hot, fault | 47.12 | −9.2456 | −9.2047 | 0.0409 |

The fault moves the model's figure by 0.21 dB at tt, 0.18 dB at ss_cold and 0.23 dB at ff_hot. The transistors see
the same OTA, and the model follows them within 0.12 dB. So model_agreement (0.3 dB) stays met and
cannot catch this fault: the row compares the model with the transistors, and both move.

Other slips in the OTA were tried on the ota block bench at tt (patched copies, same day):

| slip | result |
|---|---|
| PMOS cascodes' gates on IBIAS | 58.1 dB |
| the same gates on VSS | 46.1 dB |
| VCP's diode at w = 0.3 µm | 65.3 dB |
| VCP's diode at w = 6 µm | 58.4 dB |
| VCP's sink doubled | 61.3 dB |
| the tail at half its fingers | 62.4 dB, settling 42.1 ns |
| the booster loads' gates on IBIAS | the bench stops, no figure |
| the boosters' sources on VDD | the bench stops, no figure |
| the cascodes' gates crossed | the bench stops, no figure |
| the boosters' gates crossed | the bench stops, no figure |

None of those that ran lowered the gain further than the crossed gate.

The fault is therefore caught by a row of the model bench's own figures:
- model_ota_gain: model.ota_dc_gain_db, at least 60 dB at every corner (the architecture's OTA
  budget).
- Clean: 66.51, 65.79 and 67.19 dB at tt, ss_cold and ff_hot (the runs above).
- With the fault: 47.49, 48.72 and 47.12 dB at tt, ss_cold and ff_hot (the runs above).

On a patched copy at tt, the row reads: "row model_ota_gain, missed on the schematic: 47.4937 dB
(at least 60) at tt", while model_agreement reads 0.078376 dB, met. The ss_cold and ff_hot
figures above come from the same patched netlist, run before the row existed.
