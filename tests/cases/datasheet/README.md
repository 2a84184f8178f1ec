Cases of scripts/datasheet_tables.py (tests/test_datasheet_tables.py).

known/ is a small sign-off output tree in the format of `signoff run` 1.6c (report.json,
spec/values.csv, run folders with cells.spice and the printed "name = number" lines) for the
three configurations, with these values:

- gailad/: ac gains less design +-0.020/0.030/0.040 dB (tt, ss_cold, ff_hot), offset after
  0.040, 0.350, 0.250 mV, eight mismatch samples after 0.1 ... 0.9 mV (the largest, 0.9, in
  sample 7) and before 9.0 ... 7.0 mV (the largest, 9.0, in sample 1), noise 188.4 uVrms, supply
  0.9 mA; ota_output_cm 0.48, 0.92, 1.56 mV with each OTA's error printed by the loop bench
  (-0.48/-0.18/-0.23, +0.62/+0.92/+0.90, -1.56/-1.29/-1.31 mV); overload_recovery 3.8, 3.9,
  3.7 us with each OTA's swing printed by the ac bench (0.415/0.250/0.165, 0.413/0.252/0.164,
  0.421/0.249/0.166 V) and overload_left_range 1; the model, logic bench and flow rows fail as not
  built, with pending reasons, and so do the two faults aimed at them; the bandgap fault is
  caught. The filter's benches (ac, whole, loop) hold INTEG1's and the OTA's extractions, the
  noise bench the OTA's, the others none (their cells.spice headers say so).
- gailad_integ1/: area 27,850.3 um2, DRC, LVS, extraction passed, integ1_transfer -0.0144,
  +0.0156, -0.183 %, the array-map fault caught by LVS.
- gailad_ota/: area 8,400 um2, DRC, LVS, extraction passed, ota_dc_gain 65.03, 66.12, 62.56 dB,
  the crossed-cascode fault caught by ota_dc_gain. Both reports carry the DRC and spec notes
  that signoff prints (density and antenna rules not run, mismatch not simulated).

datasheet.md holds every marker block, with text around them that must stay.
The tests change copies of these files for the missing, garbled and reordered cases.
