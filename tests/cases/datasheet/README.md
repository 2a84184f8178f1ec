Cases of scripts/datasheet_tables.py (tests/test_datasheet_tables.py).

known/ is a small sign-off output tree in the format of `signoff run` 1.6c (report.json,
spec/values.csv, run folders with cells.spice and the printed "name = number" lines) with these
values: ac gains less design +-0.020/0.030/0.040 dB (tt, ss_cold, ff_hot), offset after 0.040,
0.350, 0.250 mV, eight mismatch samples after 0.1 ... 0.9 mV (the largest, 0.9, in sample 7) and
before 9.0 ... 7.0 mV (the largest, 9.0, in sample 1), noise 188.4 uVrms, supply 0.9 mA;
the model, logic bench and flow rows fail as not built, with pending reasons.
datasheet.md holds every marker block, with text around them that must stay.
The tests change copies of these files for the missing, garbled and reordered cases.
