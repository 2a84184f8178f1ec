gailad: design review table
===========================

The project's one record of its design reviews: the first review of the plan (DR-1 to DR-12), the
second reading after the first circuit (R2-1 to R2-4), the review of revision 2 (DR-13, DR-14),
the third review after the specification was built (R3-1 to R3-7) and the review of revision 3
(DR-15 to DR-19).
Each case has its severity, the fix (or the reason there is none), the test or run that shows it,
and its status. "Shown" means that the named test or run was made and passed; each run is named
where it is given. Severity: *high*, a specification row or the calibration itself fails;
*medium*, a budget's margin is eaten or a figure is unproven; *low*, a check is weaker than it
should be.

.. list-table::
   :header-rows: 1
   :widths: 6 7 25 25 27 10

   * - id
     - severity
     - failing case
     - fix
     - shown by
     - status
   * - DR-1
     - high
     - The StrongARM precharges while CLK is low and the logic read CMP at the next rising edge:
       every bit reads alike and the code runs to 0 or 127.
     - SR latch after the StrongARM in gailad_comp; the logic samples CMP on CLK's falling edge.
     - Comparator block bench (CMP held through the reset phase; `make blocks`, tt); the whole
       bench calibrates at tt, ss_cold and ff_hot (``.ci/run`` on a clean clone of commit
       62c38d4, 2026-12-25: 0.037, 0.182, 0.042 mV after, 423 cycles; all 8 mismatch samples
       at most 0.391 mV).
     - shown
   * - DR-2
     - high
     - Both searches floor and a truncating /2 adds half an LSB: quantisation alone reaches 1.5 LSB.
     - Exact half code: DITHER toggles one LSB-weight cell every cycle when c1 + c2 + 1 is odd.
     - Logic unit bench, odd and even sums (tests/logic); DAC block bench (2026-12-24, VREF from
       the bandgap): toggling gives 0.499 (tt), 0.514 (ff_hot) and 0.582 (ss_cold) of an LSB.
     - logic shown; the DAC is 0.08 LSB off at ss_cold (pending ``dac_dither_error``)
   * - DR-3
     - high
     - Sampled noise at OUT flips single decisions near the threshold; transient runs are
       noiseless and cannot show it.
     - Each bit by the majority of its last five strobes; a noise term in the offset budget.
     - DR-3 sweep on the real-number model (``make sweep``, outside CI; notes/model.md): 1,000
       seeded parts with the logic around the model, OTA offsets from 40 kit mismatch runs
       (sigma 2.15 mV), comparator offset sigma 3.33 mV, decision noise 188.4 uVrms a strobe (the
       noise bench's figure): 1,000 of 1,000 within 1.5 mV, worst 0.728 mV; with the budget's
       0.3 mV noise, worst 0.767 mV. The logic bench's 16 cases around the model (0 failures).
     - shown on the model (the sweep is recorded, not run in CI)
   * - DR-4
     - high
     - A DAC fed from the constant-gm bias spans too little at ss_cold and steps too coarsely at
       ff_hot.
     - Reference current from a switched-capacitor resistor held by a servo,
       I_ref = V_ref C_ref f_s, V_ref from the bandgap (R2-1).
     - Trim bench (notes/trim.md, 2026-12-24): span 43.9, 43.5, 44.3 mV and LSB 0.697, 0.692,
       0.707 mV at tt, ss_cold, ff_hot; the whole bench's trim span 42.9, 42.2, 43.8 mV (CI run of
       62c38d4).
     - shown
   * - DR-5
     - high
     - DONE rose with the final code still settling at OUT.
     - Final code applied with CAL = 1, WF = 40 cycles, then DONE.
     - RTL; the whole bench measures the offset from DONE on (0.037 mV at tt, CI run of 62c38d4);
       CMP_EN now falls as the final code is applied, so no strobe kicks OUT in the WF wait.
     - shown
   * - DR-6
     - high
     - RST_N released at the end of the supply ramp, before the bias settled; a bias stuck off
       passed a 2 %-of-final test.
     - RST_N low at least 10 us after the supplies with the clocks running; the startup bench uses
       1 us and 1 ms ramps and fails a bias or bandgap that stays off.
     - Startup bench at the three corners; the planted start-up fault
       (tests/faults/bandgap_startup_pullup.patch) makes it read 40 us at tt (a patched copy of
       commit dc4eee0, by hand; caught by signoff's faults check in the CI run of 62c38d4);
       startup 1.81, 2.80, 1.49 us (same run).
     - shown
   * - DR-7
     - medium
     - An integrator frozen in its transfer phase has floating nodes: no DC solution, and a phase
       margin read off an OTA at a rail.
     - DC-only paths in the loop bench (inductors across the integrating capacitors, the CMFB node
       anchored); no figure unless the outputs sit within 10 mV of VOCM.
     - Loop bench at tt, ss_cold and ff_hot (CI run of 62c38d4), with the drawn INTEG1's CMFB
       wiring mended (its output CM had sat 42 mV off VOCM).
     - shown
   * - DR-8
     - medium
     - "Model plus block runs" gives no transistor gain to compare with.
     - The model bench also runs the transistor filter at 500 kHz.
     - Model bench (benches/model.py, benches/model_filter.sp), signoff sim at each corner
       (2026-12-24): |model - transistors| at 500 kHz 0.023, 0.062, 0.008 dB at tt, ss_cold,
       ff_hot (limit 0.3).
     - shown
   * - DR-9
     - high
     - A level shifter sized at VDDH 3.0 V fails at ss, -40 C, VDD 1.08 V, VDDH 3.6 V; the delayed
       phases eat a 2 ns input non-overlap at ss, 85 C, 3.0 V.
     - Shifter sized at that crossing; PHASES enforces the non-overlap itself.
     - ``make crossings`` (2026-12-24, notes/crossings.md): level shifter 1.34 ns at ss, -40 C,
       1.08 V, 3.6 V (worst 1.89 ns); 1.40 ns least output non-overlap with a 2 ns input
       non-overlap at ss, 85 C, 1.08 V, 3.0 V.
     - shown; the crossings' other misses are listed (``crossing_*``)
   * - DR-10
     - medium
     - CI's minutes did not add up.
     - Measured minutes per bench; whole bench at most 6 minutes.
     - .ci/run prints each bench's minutes (scripts/bench_minutes.py); notes/run_time.md.
     - not met: whole bench up to 12.3 min a run and 120.3 core-minutes for 11 runs in the CI run
       of b60d45d on 2 cores (361,077 iterations at tt), 157.8 core-minutes for all benches; that
       CI took 88 minutes, inside the 110 asked; pending ``whole_bench_minutes``
   * - DR-11
     - medium
     - kT/C depends on which termination is delay-free.
     - INTEG1 delayed, INTEG3 delay-free.
     - tests/test_ladder.py: 34.1 dB against 31.4 dB at 2 MHz; kT/C 156 against 170 uVrms at the
       first unit, 106.8 uVrms at the 7.5 um unit.
     - shown
   * - DR-12
     - medium
     - INTEG1's feedback factor needs GBW >= 66 MHz, not 60, for 8 time constants in the phase.
     - GBW >= 70 MHz loaded at ss_cold.
     - OTA block bench at ss_cold with the 7.5 um unit's load (``make blocks``, 2026-12-24):
       126.9 MHz.
     - shown
   * - DR-13
     - high
     - The DAC's charge flows in both phases but the design script put it all into the phi1
       transfer: the trim step was 0.844 of its design and a part with 38 to 40 mV of offset ended
       2 to 3 mV off with ERR.
     - design/ladder.py models the DAC charge over both phases (factor 1 - C_u/(2 C1)); the DAC's
       master cut to 96 units.
     - tests/test_ladder.py against a charge-level time step of the three integrators; the trim
       bench refers its currents through that transresistance; the whole bench's trim span at each
       corner 2.3, 3.0, 1.3 % below the trim bench's (CI run of 62c38d4; limit 5 %).
     - shown
   * - DR-14
     - high
     - INTEG3's hold-phase noise was weighted as white although mostly flicker; the estimate read
       435 uVrms against 300.
     - The estimate splits each OTA's noise into a baseband part, through the ladder's path from
       that OTA to OUT, and a sampled wideband part; flicker from 10 Hz. Unit capacitor enlarged
       to 7.5 um squares, OTAs at twice the widths and currents.
     - tests/test_noise.py (known answers); noise bench at tt (CI run of 62c38d4): 188.4 uVrms,
       OTA3 92.6, OTA1 and 2 116.8, kT/C 106.8, DAC 43.4.
     - shown at tt (the specification's corner)
   * - R2-1
     - high
     - The trim's reference was an rppd fraction of VDD: a correction made at one VDD is wrong at
       another (a 25 mV offset trimmed at 1.08 V is 5.6 mV off at 1.32 V).
     - The DAC's V_ref from gailad_bandgap.
     - Trim bench: OUT moves 0.009, 0.097, 0.196 mV at full code for VDD 1.08 <-> 1.32 V at tt,
       ss_cold, ff_hot (limit 0.3, notes/trim.md).
     - shown on the trim bench; the whole bench's VDD step after DONE is not built (pending
       ``supply_step_offset``)
   * - R2-2
     - high
     - Both searches end on the code below the null, so (c1 + c2)/2 is up to one LSB off.
     - Final code (c1 + c2 + 1)/2 in half-LSB steps.
     - Logic unit bench (tests/logic/tb_gailad_cal_unit.sv): offset 6.95 LSB gives code 70.5,
       residual +0.45 LSB; nine other cases within half an LSB.
     - shown
   * - R2-3
     - medium
     - Only RST_N low for 10 us was required; a chip that starts its clocks with the reset release
       begins the search with unsettled integrators.
     - PHI1, PHI2 and CLK run at least 5 us before RST_N rises (10 us until revision 3; the bias
       and bandgap settle within 2.80 us of their ramp at the slowest corner, and the first decision
       comes 40 cycles after RST_N); the whole bench uses that minimum.
     - Whole bench timeline (clocks from 1 us, RST_N at 6.025 us) at every corner and mismatch
       sample (CI run of b60d45d on 2 cores); datasheet start condition.
     - shown
   * - R2-4
     - medium
     - In an .ac run the servo's switched-capacitor load passes no current: its margin was read off
       a servo with no reference current.
     - The loop bench loads the servo with 1/(C_ref f_s) and fails unless I_ref is within 5 % of a
       clocked run's.
     - Loop bench (CI run of 62c38d4): servo 71.9, 75.3, 68.3 deg at tt, ss_cold, ff_hot.
     - shown
   * - R3-1
     - high
     - The loop bench, the OTA and integrator block benches and the model's OTA runs took ideal
       10 uA sinks and ideal VOCM and VCMI, while gailad_bias gives 6.2 uA at ss_cold and 15.5 uA
       at ff_hot: the servo's margin at ff_hot fell to 63.3 deg, and at ss_cold OTA1's output CM
       sat 10.65 mV low, outside the loop bench's own check.
     - Every bench takes its bias sinks, VOCM and VCMI from gailad_bias at the run's corner (loop,
       ota and integ block benches, integ1, model's OTA decks, noise, trim, dac, comp); the
       gailad_bias header no longer claims that GBW tracks 1/(R C).
     - Loop bench on gailad_bias (CI run of b60d45d on 2 cores): dm_pm_deg 74.1, 78.7, 65.7 deg, cm_pm_deg 95.6, 95.8, 96.4 deg at tt, ss_cold,
       ff_hot; model_agreement 0.0017, 0.0015, 0.0001 dB.
     - shown
   * - R3-2
     - medium
     - The folding sinks carried about 121 uA by KCL against the pair's 122 uA: a fully steered
       pair starved a cascode, and no bench overdrove the filter.
     - Output branches from 60 to 83 uA (9 x IBIAS), so that each sink carries 1.25 times the
       whole pair current by KCL (notes/ota.md); an overload segment at the end of the ac bench
       (2 Vpp differential at 550 kHz for 5 us, then zero) and the project's row
       overload_recovery (recover_us at most the ideal ladder's 3.80 us plus 1 us).
     - ac bench (CI run of b60d45d on 2 cores): OTA1 swings 0.421 to 0.427 V a side, beyond its 0.3 V linear range;
       recover_us 3.80 us at the three corners, the ideal ladder's own settling.
     - shown
   * - R3-3
     - medium
     - INTEG1's layout script was a netlist reader, placer and channel router: the input pair
       91.5 um apart, branch groups up to 3 um off C1's centroid, N units unmirrored (OUTN 196 fF
       against OUTP 191 fF), 85 % of 63,561 um2 wiring, 149 fF on each summing node.
     - A hand-placed hierarchy: layout/gailad_ota.py (the OTA once, its pair a cross-quad with
       dummies, pairs interdigitated, one axis), layout/integ1_switches.py and layout/integ1_array.py
       (a literal map, odd inner grid, dummy ring, N the mirror of P), layout/gailad_integ1.py
       placing them with explicit straps; layout/kit.py places PCells, vias, labels and rings only.
     - gailad_integ1.toml and gailad_ota.toml (CI run of b60d45d on 2 cores): DRC 0, LVS match, rows met; INTEG1
       27,850 um2, every group's centroid on the array's centre (0.000 um), SUMP/SUMN 32.92/32.91 fF
       extracted (notes/layout.md); scripts/cmfb_coupling.py passes.
     - shown
   * - R3-4
     - low
     - No fill exclusion over the array; VDD one 0.3 um track carrying about 290 uA.
     - The kit's no-fill layers over the array; VDD and VSS rails 2.4 um wide, fed from both ends
       symmetrically about the pair.
     - The layout check's printed rail widths (layout/gailad_integ1.py); `make margins` (CI run of b60d45d on 2 cores).
     - shown
   * - R3-5
     - low
     - The planted layout fault was an ``if`` in the script that renamed a top plate's net.
     - One character of the array map mistyped: a dummy drawn as a P side Vin unit
       (tests/faults/array_map_dummy_as_vin.patch).
     - gailad_integ1.toml's faults check: LVS fails on the patched copy (CI run of b60d45d on 2 cores).
     - shown
   * - R3-6
     - low
     - ``make`` ran the whole bench with its 8 mismatch samples: nine runs for the main job.
     - ``make`` runs ``signoff sim signoff/gailad.toml whole --corner tt --samples 0``.
     - README's set-up section gives its minutes (about 11: the tt whole run took 10.9 min in the CI run
       of b60d45d on 2 cores).
     - shown
   * - R3-7
     - low
     - The loop bench's operating point at ss_cold fell back to ngspice's transient op after its
       alters, unexplained.
     - The bandgap nodeset that held the search off was removed: the probed chain's operating
       points converge; the bandgap block's own operating point at ss_cold comes from the transient
       op, and the deck says why that is the running state (its V_ref check refuses any other).
     - Loop bench at ss_cold (CI run of b60d45d on 2 cores). The bandgap loop's margin there reads
       78.7 deg; it read 81.0 and 79.7 deg before the bench's step and operating-point options
       changed (notes/run_time.md): its two .ac runs each take their operating point from a
       transient op, whose end state moves with those options. Met in each.
     - shown
   * - DR-15
     - medium
     - Revision 3's benches and gailad5's rows would take two-core CI past 110 minutes.
     - Each new bench costed from the measured rate before it lands; overload as a tail of the ac
       bench; clocks 5 us before RST_N (6.7 % fewer whole-bench iterations); the ac bench on the
       trapezoidal rule (31 % fewer iterations); the loop bench's operating points straight to
       source stepping (92,026 to 26,483 iterations at tt) and its transients on 10 ns steps; the
       model bench's filter on the trapezoidal rule (about 45 % fewer iterations); KLU; devices
       on one net left out of the merged extractions (notes/run_time.md); gailad5's rows join CI
       only while a measured two-core run stays within 110 minutes.
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone of b60d45d: 88 minutes, all three
       configurations SIGNOFF PASS, benches 157.8 core-minutes (README).
     - shown
   * - DR-16
     - high
     - The model-moving planted fault patched only the OTA's schematic; with a hand-drawn OTA every
       bench would simulate the unpatched drawing.
     - One patch makes the slip in cells/gailad_ota.sp and in layout/gailad_ota.py's strap alike;
       its build remakes every layout and merged extraction (``make -B layout extract``), and
       signoff extract matches the patched drawing against the patched schematic.
     - Faults check of gailad.toml (model_ota_gain fails) and of gailad_ota.toml (ota_dc_gain
       fails) (CI run of b60d45d on 2 cores).
     - shown
   * - DR-17
     - high
     - Each OTA's output CM sat about 7 mV below VOCM with ideal bias and 10.65 mV below it at
       ss_cold on the real currents.
     - The CMFB's reference VBR from a 1/16 replica of one folded half at the fold node's Vds
       (cells/gailad_ota.sp), a dummy switch on VCS; the project's row ota_output_cm (at most
       3 mV, the worst of the three OTAs).
     - Loop bench (CI run of b60d45d on 2 cores): worst output CM error 0.52, 0.88, 1.58 mV at tt, ss_cold, ff_hot.
     - shown
   * - DR-18
     - medium
     - An overload bench at 1.2 Vpp overloads nothing (V1 peaks at 0.855 of the input), and a
       fixed 5 us recovery limit fails gailad5 by construction.
     - 2 Vpp near 550 kHz; the bench refuses a figure unless an OTA left its linear range; the limit
       is design/ladder.py's linear settling for that order plus 1 us.
     - As R3-2.
     - shown
   * - DR-19
     - medium
     - gailad_bias has three OTA outputs; gailad5 needs five.
     - A bias cell with five OTA outputs, its divider's ripple checked with five integrators.
     - Not built: gailad5 is the fifth-order version's work.
     - open (the fifth-order version)
