# Flow report cases (benches/flow.py)

run_ok/ holds the reports that benches/flow.py reads, from one run of flow/run.sh on the logic
(2026-12-24), trimmed: 6_finish.rpt keeps the sections of tns, wns, worst slack and the min and max
path checks; 6_corners.rpt drops OpenROAD's banner; the two JSON files keep the route, timing and
area metrics. tests/test_flow_bench.py changes copies of them to make garbled, missing and
reordered inputs.
