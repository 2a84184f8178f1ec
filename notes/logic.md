# Calibration logic: flow and self-checking bench

rtl/gailad_cal.sv (as of commit 5426b9d) goes through the kit's stock OpenROAD flow and a
self-checking bench around the real-number model. Each figure below names the command that made it.

## Flow (flow/run.sh, `flow` bench)

`flow/run.sh` runs OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk and
flow/gailad_cal.sdc in build/flow/ (under signoff: build/signoff/gailad.sim.flow/.../flow), to
`finish`: synthesis, floorplan on a fixed 150 x 150 um die (core 20 um inside it, for the
platform's power ring), placement, clock tree (clusters of 8 at most: Liberty's fanout limit),
global and detailed route, fill cells alone (no decap cells: rule M1.b). Routing tracks sit on the
cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5) with a global-route layer adjustment of
0.3: the detailed route took 44 s against 140 s with the platform's tracks. CORNERS = slow fast
(sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C), so repair sees setup at slow
and hold at fast, with HOLD_SLACK_MARGIN 0.1 ns. NUM_CORES 2, OR_SEED 1. The flow's `make lvs`
is not run (it fails as installed, and signoff does not need it).

The SDC: CLK 100 ns (10 MHz); 5 % derate, early 0.95 and late 1.05, on cells and nets
(`set_timing_derate`); CMP arrives 20 ns after CLK's rising edge at the latest (decision and SR
latch) and is sampled on the falling edge, so its path is half a cycle; RST_N is timed with the
same window into its synchroniser (recovery and removal); outputs have 20 ns of the cycle.
Uncertainty 0.2 ns setup, 0.05 ns hold.

After `finish`, one OpenROAD session on the routed design (6_final.odb, the flow's own RCX
extraction 6_final.spef, 6_final.sdc) writes 6_corners.rpt: the worst setup and hold slack at each
corner, and `report_power` at the typical corner (sg13g2_stdcell_typ_1p20V_25C) with OpenSTA's
default activity (inputs toggling 0.1 a cycle, registers propagated). benches/flow.py reads
6_finish.rpt (the stock report), 6_corners.rpt, the router's metric and violation list and the
final metrics; the worse corner's slack must agree with the stock report within its rounding.

Run F: `signoff sim signoff/gailad.toml flow`, 2026-12-24, RTL of commit 5426b9d (1 min 36 s,
1.8 core-minutes; with the platform's tracks the same run took 3 min 34 s and 4.9 core-minutes):

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | row |
|---|---|---|---|
| worst setup slack | 29.88 ns (CMP into hist[0], half cycle) | 29.84 ns (same path) | flow_setup >= 0: met, 29.84 ns |
| worst hold slack | 0.313 ns (dither's own loop) | 0.1005 ns (same path) | flow_hold >= 0: met, 0.1005 ns |
| detailed-route violations | | | flow_route = 0: met, 0 |

Without the derate the same routed design gives 29.91 / 29.85 ns setup and 0.330 / 0.108 ns hold
(slow / fast; `unset_timing_derate` in an OpenROAD session of its own on run F's files, same day),
so the derate is in force. The setup figure is set by the SDC's 20 ns for CMP against the 50 ns
half cycle; register to register the worst setup slack is 46.6 ns at slow (hist into trim, also a
half cycle; 6_finish.rpt).

Other figures of run F: 383 standard cells, 5,294 um² of them (340 cells, 4,933 um² after
synthesis: 42 flip-flops, 2,058 um²); die 150 x 150 um, utilisation 46 %; 9,625 um of wire on
Metal2 to Metal5; the router reached 0 violations in its fourth iteration.

**Power (the logic's current beside the supply row).** At typical, 1.2 V, 25 C, default activity:
31.9 uW (sequential 22.2, clock tree 8.0, combinational 1.8 uW; leakage 0.1 uW), **26.6 uA** from
VDD (logic_current_ua, run F). The stock report's corners give 26.0 uW at slow and 39.0 uW at
fast. The supply row's 0.907 mA (whole bench, transistors, logic not included) is judged without
it; this figure is stated beside that row: 0.907 + 0.027 = 0.934 mA against 2.6 mA. The activity is
OpenSTA's default, not a simulated workload: the clock, which toggles every cycle whatever the
state, draws most of it.

## Self-checking bench around the model (`logic` bench)

benches/logic.py compiles rtl/gailad_cal.sv with three benches in Icarus 13:
tests/logic/tb_gailad_cal_reset.sv (unknown_outputs), tests/logic/tb_gailad_cal_unit.sv (an
instant plant: unit_checks, unit_failures) and tests/logic/tb_gailad_cal_model.sv, which joins the
logic to model/gailad_model.sv for one calibration from reset release with the input at zero.

Each case in tests/cases/logic/ is a few `name value` overrides of the model's default parameter
file model/params_tt.txt, and `expect_err`, the bench's own line. The merged file goes to the model
by +params, the comparator's noise seed is 1 (+seed=1) in every case. Every case is checked for:
no model period begun with TRIM, DITHER or CAL unknown (the model's unknown_periods); DONE within
1000 cycles; cal_cycles (CLK edges from reset release to DONE) <= 480; ERR as
expected; without ERR, |OUT| with the final code applied (mean of the 8 periods before DONE, CAL
= 1, DITHER's two states alike) at most 0.5 LSB plus the noise term 3 cmp_noise_vrms / sqrt(5)
(the offset budget's decision noise after the 5-strobe majority, 0.40 mV at 0.3 mV rms a strobe),
that is the final code within that of the null; with ERR and the offset beyond the span, the code
at the end of the span on the offset's side. failures counts the cases with a failed check; each
is listed by name.

The cases: offsets of both signs (off_pos_*, off_neg_*), each with comparator offsets of both signs
(*_cmp_pos, *_cmp_neg), every OTA's offset at once (all_otas), both ends of the span (span_top +42
mV, span_bottom -42 mV) and beyond it (beyond_top, beyond_bottom, +-54 mV: ERR), a comparator
offset that carries one search beyond the span while the filter's offset is inside it
(span_top_cmp_out: ERR), c1 + c2 odd and even without decision noise (parity_odd_quiet,
parity_even_quiet), a dither cell 16 % heavy (dither_cell_ss) and the budget's decision noise
(noise_budget).

Run L: `signoff sim signoff/gailad.toml logic`, 2026-12-24, with model/gailad_model.sv and its
default file model/params_tt.txt of commit 41f7e04 (tt block runs: LSB 0.696 mV, OTA gain 2116,
dither step 1.0007 LSB, comparator noise 0.3 mV rms, so the limit is 1.078 LSB with noise and 0.5
LSB in the two quiet cases): unknown_outputs 0, unit_failures 0 of 4308, **failures 0 of 16
cases**; every case took 423 cycles. c1 + c2 came out odd in 4 cases (noise_budget,
off_neg_cmp_pos, parity_odd_quiet, span_bottom) and even in 12. The largest residual without ERR
was +0.421 LSB (noise_budget, limit 1.078); without noise +0.299 LSB (parity_odd_quiet, limit
0.5). span_top_cmp_out ends with c1 = 127, c2 = 109, code 118.5, 3.0 LSB from the null, and ERR:
ERR is what flags that result.

## Planted fault

tests/faults/logic_search2_uninverted.patch leaves the second search's majority decision
uninverted. By hand on a patched copy (the project's files with the patch applied by `patch -p1`,
`python3 benches/logic.py`, the model and parameter file of run L, 2026-12-24): failures 15 of
16 (every case but span_top_cmp_out, whose ERR is expected and whose code is not judged), the
second search ending at 0 or 127 (all_otas: c1 72, c2 0, code 36.5, 33 LSB from the null;
off_neg_small: c1 56, c2 127, code 92.0, 35 LSB from it); unit_failures 16; unknown_outputs 0. `[[fault]]` with fails = "spec:logic_bench".
