# gailad_model: the real-number model

`gailad_model.sv` (SystemVerilog, `timescale 1ns / 1ps`, Icarus 13 with `-g2012`) is the filter,
its trim DAC and its comparator as charge equations of the drawn phasing, one filter period per CLK
rising edge. Its header gives the equations; `notes/model.md` derives them and records the runs.

    module gailad_model (
      input  logic       clk,        // 10 MHz CLK; one filter period per rising edge
      input  real        vin_diff,   // INP - INN, V, sampled at the end of phi2 (the CLK rising edge)
      input  logic [6:0] trim,       // trim code from gailad_cal
      input  logic       dither, cal, conn, swap, cmp_en,
      output logic       cmp,        // strobed at CLK's rising edge on OUT of the period ending there
      output real        vout_diff   // OUT at the end of phi2 of the last period, V
    );

- Plusargs: `+params=FILE` (required), `+seed=N` (required: the comparator's decision noise).
- CAL = 1: the input branch samples VOCM (vin_diff ignored). CONN = 0 or CMP_EN = 0: no strobe,
  CMP holds. SWAP = 1: the comparator's inputs are exchanged (its own offset is not).
- The inputs of a period are those present during it: at a CLK rising edge the model reads TRIM,
  DITHER, CAL, CONN, SWAP and CMP_EN before the logic's non-blocking updates of that edge.
- An unknown TRIM bit, DITHER or CAL is taken as 0 for that period, warned and counted in
  `unknown_periods` (a bench reads it hierarchically and fails on it).

## Parameter file

One `name value` pair a line, `#` starts a comment. A missing file, a missing name, an unknown
name, a name given twice or a line that is not `name number` stops the run (`$fatal`, exit status
non-zero). Every name below is required. Units are SI; capacitances are in cap_cmim units (the
integrators' 7.5 µm square); voltages are differential.

| name | unit | meaning | source in benches/model.py |
|---|---|---|---|
| cu_units, c1_units, l2_units, c3_units | units | sampling unit C_u and the integrating capacitors C1, L2, C3, as drawn | design/ladder.py |
| cerr_c1, cerr_l2, cerr_c3 | 1 | relative error of each integrating capacitor | unit counts in cells/ against ladder.py |
| cerr_1vin, cerr_1v1, cerr_1v2 | 1 | INTEG1's branches: Vin, V1 (damping), V2 | same |
| cerr_2v1, cerr_2v3 | 1 | INTEG2's branches: V1, V3 | same |
| cerr_3v2, cerr_3v3 | 1 | INTEG3's branches: V2, V3 (delay-free damping) | same |
| cpar_1..3 | units | each summing node's parasitic capacitance per side | estimated wire loads in the cells |
| a0_1..3 | V/V | each OTA's DC gain | ota block bench, dc_gain_db |
| asw_1..3 | V/V | incremental gain at vsw (compression) | ota block bench, gain_swing_db |
| vsw_1..3 | V | differential output at which asw holds | the ota bench's swing point, 0.6 V |
| eps_1..3 | 1 | settling error left at the end of each transfer phase | ota block bench's settle_ns, scaled to each integrator's β and load |
| vos_1..3 | V | each OTA's input offset (OUT = A (INP − INN + vos)) | offset deck (OTA in unity DC feedback) |
| dac_lsb_v | V | one LSB (2 I_u) at OUT's DC level, through (1 − C_u/(2 C1)) R_eq/2 | dac block bench, lsb_na, with C_u measured |
| dac_mid | code | code of zero DAC current | dac block bench, 64 − i_code64_na / lsb_na |
| dac_dither_lsb | LSB | DITHER cell's step | dac block bench, dither_step_na / lsb_na |
| dac_inl_b0..b6 | LSB | error of bit k's weight (2^k LSB nominal) | 0 in the bench's file; drawn in the sweep |
| cmp_vos | V | comparator offset at OUT: CMP = (±OUT + cmp_vos + noise > 0) | 0 in the bench's file; drawn in the sweep |
| cmp_noise_vrms | V rms | decision noise a strobe, at OUT | DR-3's budget, 0.3 mV (not simulated by the bench) |

`params_tt.txt` is the default file: written by `benches/model.py` at tt (`signoff sim
signoff/gailad.toml model --corner tt --samples 0`, copied from its run folder; its header names
the block runs' figures). Benches that need other values copy it and override names.

## Files

| file | what |
|---|---|
| gailad_model.sv | the model |
| params_tt.txt | parameters at tt, generated (see above) |
| tb_tone.sv | a tone at the input, trim fixed; records `k vin vout` (the model and sfdr benches) |
| tb_cal.sv | rtl/gailad_cal.sv around the model, one calibration (the DR-3 sweep, `make sweep`) |
