# gailad: design failures

Each failure met while building gailad, with its cause and fix. Newest at the end of each section.

## Benches and tools

- **Estimated wire load rejected.** `c1 y 0 cparasitic c=5f` stopped ngspice ("unknown parameter").
  Cause: the kit's cparasitic is a subcircuit. Fix: instantiate it with an X prefix.
- **Measure with a parameter threshold in .control.** `meas tran ... val={vdd/2}` inside .control
  failed ("cannot evaluate right hand side"). Cause: braces are not expanded in control lines, and
  `{vddh}` likewise. Fix: `.meas` lines outside .control, or read a source's value (`v(vha)[0]`).
- **Icarus `$isunknown` on a concatenation.** The logic unit bench reported unknown outputs although
  every bit printed 0 or 1. Cause: Icarus 13 returned true for the concatenated vector. Fix: test
  `(^{...}) !== 1'bx`, which is exact for x and z.
- **RST_N released on a CLK edge.** The synthetic check of cal_cycles counted 422 for 423 cycles:
  RST_N rose at the same instant as CLK, so which edge counts was a race (in silicon too: the
  release synchroniser could take either). Fix: the whole bench releases RST_N 25 ns after a CLK
  edge, and cal_cycles counts CLK rising edges after the release.
- **Inner current source names.** `i(xn.xl1.vm)` failed in ngspice. Cause: a source inside a
  subcircuit is named `v.xn.xl1.vm`. Fix: `i(v.xn.xl1.vm)`; `$c.` in a control variable name also
  swallows the dot, so such loops are unrolled.
- **Loop and OTA benches: timestep too small on a probe's branch** (loop bench at ff_hot,
  "vl3n#branch"; OTA block bench at every corner under trap, "vzn#branch"). Cause: the DC paths'
  large inductors (1 H, 1 MH) were in the matrix of every transient: the trapezoidal companion
  coefficient 2L/h (2e12 for 1 H at a 1 ps step) against node conductances near 1e-3 stalls Newton
  on the branch currents at the clock edges. The loop bench's failure was in the DAC servo's
  clocked transient (time 0.9985 us of it), which reran the probed chain with its 1 H inductors,
  not in the anchoring transient: counted with `rusage` on commit 90a36be's deck at ff_hot, that
  transient took 14234 iterations for 2489 timepoints before it stopped (5.7 a point); with the
  inductors at 1 nH it ran its 4 us in 23937 iterations and 9868 timepoints (2.4 a point). The
  anchoring transient took 8672 iterations and 3656 timepoints with 1 H or 1 nH alike. The OTA
  bench: 107912 iterations for 2337 timepoints before stopping at 84 ns (46 a point); with 1 nH,
  23462 for 11269 over the whole 1.1 us. Fix: the inductors are 1 nH while a transient runs and are
  altered to 1 H (1 MH) for the .op and .ac (at DC an inductor is a short whatever its value).
- **Noise fixture resonance.** The noise bench's 1 MH DC path across C_int resonates with it near
  150 Hz: the frozen OTA's output noise there was 11 times its summing node's. The first estimate
  integrated the output noise and so read OTA3's hold phase at 585-659 uVrms. Fix: the baseband
  part is read at the summing node, and e/x above the resonance (notes/noise.md).
- **Comparator bench failed at the cold crossings with every decision right** (`make crossings`:
  comp at ss_cold_hv "2 measures failed", ss_mos_bcs_passives "3"). Cause: the bench took any
  CMP level below zero at strobe + 45 ns for its -1 sentinel of a failed measure; a low CMP read
  -24 nV and -33 nV there. Fix: only a level below -0.5 V counts as a failed measure; comp reruns
  at tt, ss_cold, ff_hot and both crossings ran with 0 decision errors (notes/crossings.md).
- **The bias block's dividers kicked at the first clock edge (loop bench).** With gailad_bias's
  VOCM and VCMI in place of ideal sources, the sampling capacitors' bottom plates and the CMFB
  plates, which the operating point leaves at 0 V, took 90 mV off VCMI and 50 mV off VOCM at the
  first phases; the outputs' CM still moved 1.5 mV a cycle after 1.5 us. Fix: `.ic` of those
  plates at their running levels (also in the integrator benches), and the filter's input CM from
  its own source (it had been tied to VOCM, which made the input branch a load on the divider).
- **Loop bench: the first operating point at ss_cold fell back to a transient op (R3-7).** Cause:
  the bandgap block's nodeset (G near VDD - 0.4 V) acts on every operating point, also while that
  block's supply is 0 V. Fix: no nodeset; the bandgap's own operating points at ss_cold come from
  ngspice's transient op, which ramps the supply as the chip does (the reason is in the deck).
- **Parallel runs of one configuration.** Two `signoff sim` runs on the same configuration at once
  overwrote each other's build folder. Fix: one configuration copy (one run folder) for each simulation that runs at the same time.
- **The flow's route count from an empty file.** The detailed router's violation list,
  5_route_drc.rpt, is written empty when there is no violation, so a missing or cut-off run reads
  the same as a clean one. Fix: benches/flow.py takes the count from the router's metric
  (detailedroute__route__drc_errors in 5_2_route.json) and fails unless the list holds as many
  entries.
- **No typical corner in the flow's power report.** With CORNERS = slow fast the stock final
  report gives power at 1.08 V, 125 C and 1.32 V, -40 C only, and `report_worst_slack` takes no
  -corner. Fix: flow/run.sh opens the routed design once more with slow, fast and typical Liberty
  and writes each corner's worst paths (find_timing_paths -corner) and the typical power.
- **A testbench variable named `before`.** iverilog stopped with a syntax error in
  tests/logic/tb_gailad_cal_model.sv. Cause: `before` is a SystemVerilog keyword. Fix: renamed.
- **`$finish` printed into the bench's output.** vvp writes "$finish called at ..." on stdout, which
  the model bench's strict parser took for a garbled line. Fix: `$finish(0)`, which prints nothing.
- **Noise bench: "unknown subckt ... gailad_ota_core"** (`signoff sim signoff/gailad.toml noise
  --corner tt --samples 0`, 2026-12-25): its deck instances the OTA's core, but its cell list named
  gailad_ota and gailad_bias only, and since gailad_ota has its layout key the netlist signoff
  writes holds the drawn OTA's flat extraction, which defines no core. Fix: gailad_ota_core in the
  bench's cell list, as the loop and model benches have it (198.2 uVrms at tt).

## gailad_ota and the integrators

- **DC gain 49.6-52 dB.** A plain folded cascode: the kit's lv NMOS has gm/gds of only 20-30. Fix:
  boosted NMOS cascodes (a PMOS gain stage with its source at the input pair's tail node), now
  63.7-64.0 dB from ss_cold to ff_hot.
- **Booster latched the cascodes off.** The first booster (common-gate NMOS) had the wrong polarity:
  local positive feedback put the outputs at VDD. Fix: an inverting PMOS stage.
- **Fold nodes at 0.13 V, CM loop collapsed at ff_hot.** A narrow booster; the sinks went into
  triode. Fix: booster W = 5.5 um, sinks resized.
- **Integrator outputs 30-40 mV below VOCM.** The sinks' large gates took most of the CMFB sensing
  capacitors' signal, amplifying a phase-dependent offset. Fix: sinks at L = 0.5 um, CC two units a
  side, VBN diode widened.
- **Summing-node common mode pumped up about 0.1 V.** The W = 1 um P-N shorting switches drew their
  turn-on channel charge through C_u while the top plate sat on the summing node. Fix: shorting
  switches W = 0.3 um (Ron C about 0.6 ns).
- **SC CMFB converged by only 2/3 a cycle.** Too slow for a 1 us bench from a guessed start. Fix:
  CS and CC two units each a side; the error halves each cycle.
- **Loop bench: timestep too small with 1 MH inductors.** The frozen probed copy in the same
  transient failed. Fix: 1 H (still 25 times C1's impedance at 1 MHz), and the integrators' own
  supply switched off after the anchoring transient.
- **Loop bench: 26 mV dropped across a 1 Gohm CMFB anchor** by the sinks' gate leakage. Fix: 10 Mohm
  with the drop added back.
- **Loop bench: later operating points fell back to a slow transient op** after operating points at
  +-0.3 V swing. Fix: the swing check runs last.
- **OTA bench: summing nodes drifted through the inductors' operating-point current.** Fix: the
  transient copy has no DC paths and starts from set values.

- **Enlarged unit (7.5 um, C_u 0.43 pF): GBW 72.4 MHz and slew 18.8 V/us at ss_cold** in the OTA
  bench (the load doubled; 70 MHz and 20 V/us needed, settling 39.7 ns of the 42 ns phase). Fix:
  every width and current of the OTA doubled (about 276 uA at tt): GBW 128.9 MHz, slew 32.9 V/us,
  settling 24.4 ns at ss_cold.
- **Output CM -6 mV at tt after the doubling** (OTA bench, transfer phase; the loop bench's
  operating point needs VOCM +- 10 mV). The CMFB's capacitors were doubled with the sinks, so the
  CM share held but the injection and the sinks' Vds moved. Fix: VBN diode 2.8u -> 3.0u (with its
  mirrors): -0.7, +1.2, +1.4 mV at tt, ss_cold, ff_hot. The CM moves about 0.75 mV per 1 % of that
  width (3.4u gave +8.8 mV).

- **DC gain 57.7-58.5 dB at 85 C with VDD 1.08 V.** `make crossings`, ota bench at
  ss_hot_lv_overlap and ff_hot_lv (notes/crossings.md); 63.5-63.7 dB at the locked corners. Cause:
  the folding sinks MN1/MN2 leave saturation there (Vds 0.162 V, Vdsat 0.173 V, gds 145 uS at ss,
  85 C, 1.08 V): the fold node, at TAIL - Vsg(booster), falls when hot at the low supply (VCMI
  0.27 V). A narrower booster would raise Vsg(booster) and lower the fold node further. Tried,
  each with `signoff sim benches/blocks/crossings.toml ota` at both crossings and
  `signoff sim benches/blocks/blocks.toml ota` at tt, ss_cold, ff_hot (2026-12-24):
  1. Boosters MG1/MG2 11u -> 22u: fold node +53 mV, 59.6 / 60.6 dB; with their loads ML1/ML2 at
     L=1u 60.3 / 61.6 dB but the boosters 3 mV from triode and the gain at +-0.3 V swing 26 dB
     (32.5 before); with the cascodes at 80u/0.3u 61.8 / 62.6 dB, but at ss_cold the bench's DC
     point failed (gmin and source stepping; the transient fallback found a second state: booster
     in triode, fold node near the output, tail source in triode): 36.9 dB and a DC point 31 mV
     off VOCM. The same at 22u alone and at 14u.
  2. Sinks with a lower Vdsat: MN1/MN2 32u -> 48u (VBN diode and mirrors 3.0u -> 4.5u): Vdsat only
     0.173 -> 0.160 V and gds unchanged at L=0.5u; 57.4 / 58.0 dB, output CM +4 to +6 mV.
  3. Boosters at 22u/2u: slow booster (doublet), GBW 248 MHz and CMFB PM -25 deg at tt.
  Fix: the cascodes MN3/MN4 40u/0.3u -> 80u/0.5u (the halo NMOS's threshold falls with L: Vgs
  0.33 -> 0.28 V, which gives the boosters 0.1 V of headroom, and gm/gds 15 -> 18) and the
  boosters' loads ML1/ML2 3u/0.5u -> 3u/1u (~8.5 uA in place of 10 hot, half the gds: a lower
  Vsg(booster), the fold node ~30 mV higher, booster gain ~19); boosters kept at 11u. Fold node
  0.190 V against Vdsat 0.173 V at ss_hot_lv_overlap: 61.65 dB there, 62.47 dB at ff_hot_lv,
  65.8-67.2 dB at tt, ss_cold, ff_hot (notes/crossings.md), no operating point needing a fallback
  in any OTA bench run, gain at +-0.3 V swing 32.9 / 33.4 dB at the crossings (32.5 / 33.2 before).
  Open: 14u boosters already reach the second DC state at ss_cold, so the 11u boosters sit about
  3u from it; the transient (the circuit's own start) found the right state in every run.

- **Revision 3, the sinks at 1.2 times the pair (R3-2).** The PMOS sources went from 6x to 9x MB0
  (sizes and currents in cells/gailad_ota.sp); by KCL each sink now carries 138 uA against the
  pair's 110 uA at tt. The output branches' current cost DC gain: 63.5 dB at tt, 64.6 at ss_cold,
  61.1 at ff_hot (66.5, 65.8, 67.2 before), still over 60 dB (notes/ota.md).
- **Output CM 3 to 10.5 mV low, by corner, with the real bias (DR-17).** Cause: the CMFB's reference
  VBN came from a diode at Vds = Vgs (0.33 to 0.42 V) while the sinks sit at the fold nodes' 0.19 to
  0.25 V; the gap and its corner spread set the CM (about 52 mV of CM per volt of that gap). Tries,
  each in the OTA bench and a 4 us run of the loop bench's clocked transient at tt, ss_cold, ff_hot
  (build/scratch, 2026-12-25):
  1. A replica of the sink at the fold node's Vds (a regulated-cascode replica from TAIL) fed from
     an uncascoded 10 uA: corner spread 20 mV (-17.4 to +2.6 mV on OTA1). The sink's current is its
     pair half plus its output branch, and the PMOS sources (Vsd 0.17 V at ss_cold, 0.33 V at
     ff_hot) and the pair's share (tail Vsd, booster loads) move against a plain 10 uA by +-5 %.
  2. A replica of the whole folded half at 1/18 (PMOS source and cascode, two pair halves on
     INP/INN from TAIL, sink, cascode, booster): the sink/replica ratio held within +-0.7 %, but
     VBR sat 33.5 mV above the sinks' gate at every corner: a single 2.2 um device against the
     sinks' 10 um fingers (narrow-width threshold). Widening it to 3.35 um (1.5 times the density)
     moved VBR by -27 to -42 mV, by corner: a density mismatch does not track.
  3. The sinks as 16 fingers of 2.5 um and the replica one such finger (1/16): VBR within 1.0 to
     4.4 mV of the sinks' gate at the three corners. Kept.
  With the reference right, the transfer phase's CM still sat 4.5 to 8 mV above the hold phase's:
  the CMFB switches XS6/XS8 leave part of their channel charge on VCS when P2 falls. Fix: a dummy
  switch on VCS gated by P1 (0.5u: 0.3u left a 3.6 mV step, 0.6u -1.4 mV). Not kept: 3 CC units a
  side (OTA1 offset 13 % smaller, slew at ss_cold 20.2 V/us), a MOS capacitor on VBR (every OTA
  moved 2 to 3 mV, OTA1's offset stayed).
- **OTA1 in the scripted drawing of INTEG1 sits 2 to 5 mV below the schematic OTAs (open).** Loop
  bench, transfer phase: OTA1 -3.9, -1.7, -6.4 mV at tt, ss_cold, ff_hot, OTA2 and OTA3 within
  1.2 mV. Cause, found by deleting extracted capacitors by net in copies of the tt run: the CS
  plates' wiring (12 to 13 fF each to VSS, 9.4 fF AP-BP, 7.4 fF BP-VBR) changes how XS6's charge
  splits between VCS and BP, so the dummy over-compensates (without the plates' couplings OTA1
  reads -0.5 mV); the replica nodes' couplings add -1.7 mV. The drawn OTA replaces this drawing
  (R3-3); the dummy's width is to be set on its extraction. The scripted drawing also fails
  scripts/cmfb_coupling.py now: OUTP -> AP 2.574 fF against OUTN -> AN 2.404 fF (7 %).
- **OTA bench at ss_cold on the real bias: operating point lost, summing nodes at 0.55 V.** gmin and
  source stepping failed with the bias block in the deck, and the transient-op fallback dropped the
  .ic levels of the transient copy's floating summing nodes (0.55 V in place of VCMI): output CM
  -26.7 mV and a smaller step. Fix: `.option rshunt=1e12` in the bench; every operating point
  then converges (source stepping at worst).
- **DC gain 53.1 dB at the crossing ff_hot_lv (85 C, VDD 1.08 V, fast)** on revision 3's OTA
  (`signoff sim benches/blocks/crossings.toml ota --corner ff_hot_lv --samples 0`, 2026-12-25; the
  61.65 / 62.47 dB in notes/crossings.md are revision 2's). Cause: R3-2's output branches (130 uA
  there) leave the PMOS stack 0.54 V for two Vdsat of 0.233 V, its cascode 18 mV from triode; the
  sinks sat at their edge too. The booster loads at 2.4u/1.5u lifted the fold nodes (sinks +50 mV
  of margin there) and the cascodes at 84u/1.25u added 0.4 dB: 54.2 dB. 60 dB needs ~4.5 times the
  PMOS cascodes' area (216u/1.5u with MB6 at 0.9u: 60.1 dB), more than the drawn well holds. Open
  (notes/ota.md, "The drawn cell's second pass").
- **Output CM 3.37 mV below VOCM at ff_hot after the CMFB's redraw** (loop bench, OTA1; the limit is
  3 mV): the redraw took the phase lines' coupling off VCTRL (P2 0.533 to 0.138 fF) and the new
  sizes moved the CM; every OTA sat 1.3 to 2.4 mV lower than before. Fix: the dummy switch XS9
  0.5u -> 0.4u: -1.56 to +0.92 mV at tt, ss_cold and ff_hot.

## The whole circuit

- **Run time.** The ac bench (38 us) did not finish in 10 minutes and the whole bench (73 us) ran
  over 40 minutes. Cause: 1 ns internal steps (tstep as tmax), reltol 1e-4, and XSPICE (needed by
  d_cosim) doubling the timepoints at every clock edge. Fix so far: tmax 10 ns, trapezoidal
  integration at reltol 2e-3 (ac gains within 0.004 dB of gear at 1e-3), kit inverters at the logic
  boundary: whole bench 22 minutes at tt. Still over the 6-minute target (notes/run_time.md).
- **Interpolated output garbage.** With `.options interp` and internal steps longer than tstep,
  ngspice wrote PHI2 at -5000 V into the data file; the measurement refused it (uneven sample
  instants). Fix: no interp; `linearize` after the run.
- **chgtol 1e-12 / 1e-13 looked 2-3x faster** but gave garbage waveforms with no ngspice error.
  Rejected; the measurement's consistency checks caught it.
- **Supply current from a 1 ns grid would miss the switching spikes.** Fix: the whole bench
  integrates the VDD and VDDH charge at every time point (a B-source into 10 nF) and the measurement
  takes the charge difference over each window.
- **`signoff sim whole --corner tt` ran nine simulations.** The mismatch row adds eight samples at tt.
  Fix: `--samples 0` while designing.

- **Model bench's transistor filter stopped at ss_cold in the supply ramp** (0.71 us, 'timestep too
  small', trouble with node phi1) on revision 3's OTA at reltol 2e-3 under gear; the ac bench's
  same ramp went through. Fix: reltol 1e-3 in benches/model_filter.sp (as the whole bench); the
  whole bench's first 4 us at ss_cold went through on the new OTA (19,684 iterations).

- **The ac bench stopped at ss_cold in the supply ramp under gear** (0.753 us, 'timestep too
  small', trouble with node phi1) once revision 3's OTA, its bias and the hand-drawn cells were
  together (each had run through alone). Fix: the trapezoidal rule, the configuration's method:
  every corner runs, with 31 % fewer iterations, and its gains agree with reltol halved within
  0.0013 dB, where gear's read 0.035 dB high at 500 kHz (notes/run_time.md).

## gailad_bias

- **Core stuck at 0.6 uA.** MN2's drain sat on a stray node; the core found a wrong state. Caught by
  the bench's current check; drain moved to VGP.
- **Divider taps reversed.** VOCM came out at 3/4 VDD. Segments reordered.
- **Outputs moved 10-11 % over VDD 1.08-1.32 V.** The lv NMOS keeps about 15 %/V of output
  conductance even at L = 8 um. Fix: cascode the core NMOS and the outputs from VCAS (now 2.2 %).
- **Cascode bias VCAS.** Too low (MN1 Vds 0.07-0.13 V) spread the outputs 13-20 %; too high squeezed
  MN2C at 1.08 V. Fix: its diode sized 0.4u/8u.
- **Start-up not shown by removing it.** With the start-up removed, ngspice still started the core
  after 12 us of the 1 us ramp, so "no start-up" does not leave the bias off in simulation. The
  startup bench's failing path (DR-6) is shown with VGP held at VDD instead.

## gailad_comp

- **Input switches wired drain/source/gate.** The preamp inputs sat near 0.34 V. Cause: pins
  written in the wrong order for the kit's d g s b. Fix: reordered.
- **Wrong decision at 0.3 mV.** The NAND SR latch loaded the StrongARM outputs unevenly, by its
  stored state. Fix: an inverter on each StrongARM output, feeding a NOR SR latch.
- **Preamp nearly off at ss_cold.** The series PMOS enable switch on the IBIAS pin lacked gate
  drive. Fix: one header switch at VDD shared by the diode and its mirror.
- **Kickback 0.17 mV a side.** The latch input pair was too large. Fix: 1/0.2 um, now 0.066 mV a
  side and 0.0003 mV differential.
- **The whole bench stopped at the strobe.** The StrongARM's nodes lt, lxp, lxn had only device
  capacitance (lop, lon 2 fF), and its mid-threshold output inverters let both SR-latch inputs rise
  on a slow decision. Fix: estimated wire loads (5 fF on the StrongARM's nodes, 7 fF on its
  outputs, 2 to 5 fF on the other inner nets) and low-threshold inverters (NMOS 1u/0.13u, PMOS
  0.3u/0.5u). The comparator bench still decides all five strobes right at tt, ss_cold and ff_hot
  (`make blocks`, 2026-12-24), in 1.85 to 1.96 ns at tt.

## gailad_dac

- **Steering with one NMOS and one PMOS switch.** The cell node swung 0.45 V between states; the
  unit current took about 1 us to move that charge, and DITHER toggling failed. Fix: NMOS switches
  on both sides, a local inverter a bit.
- **DITHER toggling off by -0.7 LSB.** Driven straight from DITHER, uneven edges moved charge between
  the outputs each cycle. Fix: both switches from matched inverters, minimum size: now +0.25 LSB
  (still open, see signoff/pending).
- **Bench averages skewed by switching spikes.** Spikes went straight into the bench's ideal VCMI
  sources, so averages depended on the time step. Fix: 10 kohm and 1 pF at the DAC pins in the bench.
- **A deck that instantiates only a sub-cell gets no cells.** signoff supplies a listed cell's file
  only when that cell is instantiated. Fix: the deck instantiates gailad_dac too.
- **V_ref from VDD (R2-1).** The first cut held the SC reference at 0.4 VDD, so the step followed
  the supply. Fix: V_ref from gailad_bandgap on a VREF pin.
- **Span short by 16 % (DR-13).** ladder.py put all of the DAC's charge into the phi1 transfer; half
  of it reaches C1 during phi2, so the transresistance is 0.844 R_eq/2. Fix: ladder.py models both
  halves (tested against a charge-level time-step simulation); master cut to 96 units.
- **Servo headroom at V_ref = 0.52 V.** With the bandgap at 0.52 V the NMOS follower had only
  0.01-0.1 V of Vds at VDD = 1.08 V (the master diode's drain sits at VDD - Vsg). Fix: V_ref
  0.39 V (R3 three units), master 96 units to keep the step.
- **Supply step moved I_ref 1.7 %.** The NMOS-input servo's PMOS load put its balance point on VDD;
  with ~40x of gain, V(X) sat 6 mV higher at 1.32 V than at 1.08 V (trim bench: 0.73 mV at OUT at
  full code, limit 0.3). Longer cells (L = 12 um) and a longer load changed little. Fix: PMOS input
  pair with an NMOS mirror load (balance point and the follower's gate both on VSS): 0.006 mV at
  tt.
- **DITHER half step.** With I_u raised from 1.5 to 3.5 nA (7.5 um C_ref, 96 master units) the
  toggling cell adds 0.499 LSB at tt, 0.514 at ff_hot and 0.582 at ss_cold (DAC block bench,
  2026-12-24), against 0.75 before; ss_cold is still 0.08 LSB off (open, signoff/pending).
- **DITHER at ss_cold: equal gate loads tried.** A dummy gate load on the buffered DITHER (so both
  steering switches see the same edges) left the half step at 0.581 LSB (was 0.582); not kept. A
  first try with the dummy inverter's output left floating put the whole DAC at zero output at
  ss_cold (the operating point fell into a wrong state): a floating node is never left in a cell.
- **DITHER at ss_cold: other tries.** Steering switches at W = 0.3 um: 0.634 LSB at ss_cold (the
  error grows with the switch, so it is channel charge). tdd from a transmission gate on DITHER in
  place of the second inverter (both switch gates moving at once): 0.406 (ss_cold), 0.328 (tt),
  0.275 (ff_hot), worse; the order of the edges (break before make on one edge, make before break
  on the other) sets the error. Neither kept.

## gailad_bandgap

- **V_ref moved 6 mV (1.2 %) over VDD 1.08-1.32 V at -40 C.** M3's drain (V_ref) and M1's (V_EB)
  differ, so the mirror's output conductance does not cancel. Fix: mirror L = 12 um (W/L = 4 kept
  for headroom): 2 mV. W/L = 2 lost regulation at 1.08 V, -40 C (Vsg too large).
- **V_ref 6 % high and 2 % supply-dependent at ff_hot.** The start-up's kick device (L = 0.5 um)
  leaked 10-20 nA from G with its gate at 30-55 mV; the amplifier needed 1-2.5 mV of offset to
  supply it. Fix: kick device L = 8 um, weaker pull-up: 0.4-0.7 mV, 0.2 % over the supply step.
- **False operating point in a temperature sweep.** A `dc temp` sweep of the closed bandgap from
  -40 to 85 C in one step (ff_hot models, V_ref designed at 0.52 V then) converged at 0.35 V with
  the amplifier unbalanced; a transient from a supply ramp at 85 C reached the design value. Sweeps of a self-biased block are not trusted; figures come
  from ramped transients (startup, trim benches).
- **Slow start from a 1 ms ramp at ss_cold.** The start-up released when the tail current was a
  few nA (MSD twice the tail); the amplifier then crept the core up from ~10 % for 25 us after the
  ramp (startup bench 25.1 us, limit 10). Fix: MSD equal to the tail, MSU 3x stronger: 2.8 us.
- **Loop margin 64-69 deg.** The amplifier's 12u/12u mirror load put its pole near 1 MHz against a
  0.2 MHz crossover. Fix: load 4u/4u: 79-83 deg (bandgap loop alone, tt, ss_cold, ff_hot).
- **Loop bench stopped at ss_cold once the bandgap joined it.** With the bandgap powered through the
  integrators' transients and operating points, the deck's transients stopped ('timestep too
  small', node s1p) at ss_cold, with or without the nodeset; without the bandgap they ran. Fix:
  the bandgap's supply in the loop deck stays at 0 V until its own block, which switches it to
  VDD and finds its operating point (servo 75.3 deg, bandgap 78.4 deg at ss_cold).
- **Temperature sweep on a ramped supply.** The first temperature sweep
  ran on a ramped PWL supply, which .dc evaluates at t = 0 (0 V): every figure was zero. Fix: DC
  supplies with a nodeset for the sweeps, ramps for transients.

- **Block benches stop at their operating point at ss, -40 C (open).** dac.sp at ss_cold and at
  the crossings ss_cold_hv and ss_mos_bcs_passives, dac_servo_loop.sp at ss_cold and ss_cold_hv:
  NaN from the first iteration, "timestep too small". With gear at reltol 1e-4 (or `uic`) the same
  decks run (servo 80.1 deg at ss_cold). Cause not found; listed in notes/crossings.md.

## ngspice control language

- `>` and `<` in `let` are file redirections: use gt and lt.
- `.meas` results are not vectors in batch .control; `let` vectors are lost when `op` or `ac` opens
  a new plot (carry them with `set`); an `i(V)` that was not saved fails silently.
- After `noise`, the current plot is the integrated one (noise2): `setplot noise1` before reading
  `onoise_spectrum`.

## Convergence of the whole bench

- **Timestep too small.** With trap at reltol 2e-3 (chosen for run time), the CI run of commit
  4e1ed97 lost the whole bench at ss_cold (its first operating point) and in 5 of 8 mismatch
  samples, and the loop bench at ff_hot. The loop bench's stop had another cause (large inductors
  in the transient's matrix, under "Benches and tools"); it runs at all three corners.
- **The logic made the whole bench twice as slow.** Cause: ngspice lowers trtol to 1 for the whole
  circuit when any XSPICE device is present, unless `xtrtol` is set; no option trtol reaches it.
  Fix: `set xtrtol=7` in the whole bench's control block (notes/run_time.md).
- **ss_cold's operating point.** Cause: the search fails; ngspice would turn it into a transient
  one. Fix: `uic` (the supplies start at 0 V) in the whole and ac benches.
- **Stops in the supply ramp ("trouble with node phi1").** Cause: a 100 ohm source into a few fF of
  gate, a sub-picosecond pole; with 50 fF it came back once the bandgap joined. Fix: the clock
  pins' routing at 200 fF a phase, 50 fF on CLK, in the benches; and in the ac bench T6 follows
  the VDD ramp (a fixed 1.2 V on a gate whose supply starts at 0 V stopped the ramp).
- **Stops at CLK edges once the comparator ran (8 Newton iterations a timepoint).** Cause: the
  StrongARM's inner nodes held only their devices' capacitance, and on a slow decision both of
  the SR latch's inputs rose at once. Fix: estimated wire loads on every inner net of gailad_comp
  and low-threshold inverters between the StrongARM and the SR latch (gailad_comp); 0.1 ns on the
  logic's input bridges. Tried and not kept: xmu 0.3 and 0.4, KLU, itl4 = 50, hysteresis in the
  bridge, the logic's clock from a digital source.
- **The trapezoidal rule's stops moved from run to run** with every change of load or tolerance.
  Fix: gear in the whole bench (about 1.45 times the iterations).

## Layout (the drawn INTEG1, layout/gailad_integ1.py)

- **LVS refused the schematic.** `signoff run signoff/gailad_integ1.toml --only lvs`: "the schematic
  holds ideal elements, which can't be drawn: XN/XWSP ...". Cause: gailad_integ1_net carried the
  estimated wire loads (cparasitic). Fix: the loads are gone from cells/gailad_integ1.sp; the drawn
  block's extraction carries its wiring instead.
- **ThickGateOx too near the HV row's substrate tie (TGO.b) and short Metal3 tracks (M3.d).** First
  DRC run. Fix: the tie strip 0.5 um higher, ThickGateOx ending 0.9 um above the active; every
  track at least 0.5 um long.
- **integ1_transfer out on the extracted netlist: +1.44 % at ff_hot** (tt +0.37 %, ss_cold
  +0.10 %; schematic -0.08 to +0.16 %). One Metal3 track a net at 0.6 um pitch, the nets in
  alphabetical order, every trunk at the left. V1 moved by 2.7 mV during phi2, where the schematic
  holds it. Cause: long parallel tracks and trunks (OUTP 200 fF of wiring against the 15 fF
  estimated) and couplings between the two sides.
- **Wider pitch (1 um) and grouped tracks made it worse: -1.84 to +1.65 %**, then mirrored track
  order in the channels **+0.09 to +2.87 %**, then VSS shields between the groups **+0.38 to
  +1.87 %**. Cause, found by deleting extracted capacitors by kind in copies of the tt and ss_cold
  runs: a top plate's capacitance to VSS alone moved a1 by +2.2 % at ss_cold because it was not
  equal on the two sides (TPN 58 fF, TPP 41 fF): the summing nodes' common mode sits about 80 mV
  under VCMI and moves each cycle, and unequal P and N capacitance turns that into a differential
  charge. The N side's trunks were 19 um further out than the P side's, and its top-plate tracks
  lay at the bottom of each channel, beside the next row's bottom plates.
- **Mirrored trunks (P side left, N side right) with the rows centred: -1.16 to +1.09 %.** The
  N tracks were still at other depths in the channels than the P tracks. Fix: each channel holds
  the summing nodes and top plates (P and N at the same depth), then the bottom plates, then the
  outputs, with a VSS shield between the groups and at both edges; P and N wiring capacitance now
  within 2 % of each other on the summing nodes, top plates and outputs (7 % on the bottom
  plates), and the row is met (-0.19 to +0.07 %, notes/layout.md).
- **OTA1's output common mode 41.8 mV (tt) and 54.1 mV (ff_hot) above VOCM in the loop bench**
  (`signoff sim signoff/gailad.toml loop --corner tt --samples 0`, the drawn INTEG1's extraction in
  place of its schematic; the deck's +-10 mV check refused the margins; the schematic OTAs 2 and 3
  within 7 mV). Cause, in the extraction: P2 coupled 5.70 fF into the CMFB control node VCTRL, P1
  0.68 fF into each of AP, AN, BN and P2 1.06 fF into AP; OUTP 5.06 fF into VCTRL, OUTN 2.27 fF. A
  switch's gate stub (P2) ran down beside its source stub (VCS) to a track some 25 um below, and a
  phase edge through 5.7 fF moves VCTRL by tens of mV a cycle, which the SC CMFB turns into an
  offset; VCTRL's trunk stood at the left beside OUTP's, 2 um away. Fixes, each checked with
  scripts/cmfb_coupling.py on the extraction (`signoff run signoff/gailad_integ1.toml`):
  the phase lines' own channel above the switch row, under a VSS shield track (their stubs run up,
  the drains' and sources' down): phase -> CMFB node at most 0.072 fF, OUTP/OUTN -> VCTRL still
  5.12/2.28 fF; x-mirrored N side devices and CMFB units: no change (5.12/2.30); a VSS trunk beyond
  each output's trunk: 3.04/2.30 fF, AP/AN 2.25/2.39 fF; the N side's devices placed by their
  drain and source alone (a supply counts for no side): no change; a second VCTRL trunk at the
  right: 3.05/2.60 fF (with its left trunk taken away instead, 2.27/2.60: the excess came with
  the left trunk and its tracks' run to it; where in them was not found); VCTRL's track moved
  last in each channel, away from the outputs' group: 2.42/2.46 fF, AP/AN 2.46/2.40, BP/BN 0.60/0.63 fF, phases at most 0.073 fF. The
  loop bench then prints its margins with OTA1 within 8 mV of VOCM at tt and ff_hot
  (notes/layout.md).
- **Revision 3, the hand-placed INTEG1 (layout/gailad_integ1.py, integ1_array.py,
  integ1_switches.py): a first array map had no solution.** With every row's P units on one side
  of the axis (so that a row's P and N lines share one track as mirror images) and the three
  branches filling three rows of an 11-column grid, the branches' x sums could not all be zero:
  each such row's |x| sum, 1+2+3+4+5, is odd. Fix: a 9 x 9 inner grid, C1 in the odd rows, the
  branches one unit each in the even rows, and each even row's spare cell a dummy (notes/layout.md).
- **M3.b at the channel's upper edge** (first `signoff run ... --only drc,lvs`, 24 markers): the
  array's trunks changed from Metal3 to Metal2 0.4 um above the top VSS track, their Metal3 ending
  0.105 um from it. Fix: the change 0.6 um above that track.
- **Metal5 margin 0.000 um** (`make margins`): the top-plate lines in the gaps stood exactly the
  wide-metal space (0.24 um) from the plates. Fix: lines 0.1 um further down, y pitch 11.0 to
  11.1 um.
- **LVS: the OTA's summing-node, output and VOCM pins on nets of their own** (both summing nodes,
  both outputs and VOCM lacked the OTA's devices). The descents to the OTA had a Via2 at their
  lower end but none where they leave their channel track; the array and switch row alone had
  passed LVS against gailad_integ1_net because nothing there uses a descent. Found by tracing the
  INN pin's net in signoff's flattened GDS with klayout's LayoutToNetlist (it stopped at the track).
  Fix: a Via2 at each descent's track.
- **Extracted TPP 3.7 % below TPN, SUMP 2.8 % above SUMN** (first full `signoff run`): the
  channel held SUMP, SUMN, TPP, TPN in that order, so each P net had other neighbours than its N
  twin. Fix: SUMP, TPP, TPN, SUMN (and OUTP, VCMI, OUTN): TPP/TPN 0.1 %, SUMP/SUMN 1.9 % apart,
  most of what is left being the OTA cell's own INN and INP wiring (3.5 % apart in its own
  extraction).
- **Whole bench: a looser truncation-error tolerance moved the calibration by 3 LSB** (full runs
  of 2026-12-24 at tt with the drawn INTEG1's fingers merged, gear, `xtrtol=20` for 40 % fewer
  iterations): the searches ended on code 61 and OUT sat 1.52 mV off after calibration (limit
  1.5), against code 64 and 0.04 mV at `xtrtol=7`; with reltol halved at 20, code 63 and
  0.33 mV. In calibration mode the integrators' switched-capacitor charge was off by the looser
  steps, which read as an offset of about 1.6 mV that normal operation does not have. Fix: none in
  the circuit; the bench stays at 7 (notes/run_time.md).
- **Whole bench stopped 0.1 ns after a CLK edge once INTEG1's fingers were merged** (tt at
  13.70 us, 'timestep too small', cause unrecorded; the logic's outputs were static then, the
  comparator strobing; `itl4=40` and a 3 ns co-simulation output delay did not help). Cause: the
  StrongARM's regeneration on nodes of 5 to 7 fF, stiff at the steps the solver takes there (the
  same failure that the 5 and 7 fF loads had cured in 10 of 12 runs). Fix: 15 fF on its tail and
  input-pair drains and 20 fF on its outputs; the run went through, and the comparator's block
  bench at ss_cold still decides in 5.9 ns with 0.009 mV of differential kickback.
- **Whole bench: the offset after calibration depended on reltol** (tt decks of 3949a25,
  trapezoidal rule): code 63 and +0.235 mV at reltol 2e-3, code 64 and -0.037 mV at 1e-3, code 64
  and -0.038 mV at 5e-4. Cause: at tt the null lies 0.06 LSB from a code edge, and at 2e-3 the
  solver's error on OUT (7 uV in the offset before calibration, against 5e-4) moved a search's last
  decision. Fix: the whole bench runs at reltol 1e-3 (19 % more iterations), where halving it moves
  the result by 0.4 uV (notes/run_time.md).
- **Whole bench at reltol 1e-3: mismatch sample 3 stopped 0.8 ns after a CLK edge** (23.10 us,
  'timestep too small', cause unrecorded; the CI run of 007f437, the other ten runs went through).
  Read at the stop: the StrongARM regenerating from 9 mV of preamplifier output (a normal decision)
  while the trim code changed from 72 at that edge, the logic's outputs reaching the DAC through
  the bridges and kit inverters within the same nanosecond. Tried on that run to 26 us: `xmu=0.45`,
  0.5 ns dac-bridge edges, and the logic's outputs 2 ns after the edge (d_cosim `delay=2n`); each
  ran through. Fix: `delay=2n` (benches/cal_logic.inc), which keeps the code's change out of the
  comparator's regeneration rather than damping the integration.
- **The bench minutes counted the whole bench from the start of CI.** scripts/bench_minutes.py took
  a run's time from the first file written in its folder to the last, following symbolic links; the
  whole bench's folder links the logic's compiled image, built when the CI run began, so each whole
  run counted from then (CI run of 62c38d4 on 8 cores: "longest 25.5 min, 193.3 core-minutes";
  on 2 cores "75.0 min, 498.0"; the figures of earlier CI runs were read the same way). From the
  runs' own files the same runs took at most 13.0 min and 137.8 core-minutes on 8 cores, 12.3 and
  128.8 on 2. Fix: links are left out (a test with a link to an older file).

## Layout (the drawn OTA, layout/gailad_ota.py)

- **pSD.b between the units of a PMOS row.** First DRC of the hand-drawn cell: the kit's PMOS
  PCells carry their own pSD 0.18 um beyond their active, so units 0.6 um apart left 0.24 um of
  pSD space (rule 0.31). Fix: one pSD rectangle over each PMOS row of separate PCells
  (`Row.implant`).
- **Metal1 least area (M1.d) on one-finger gate bars and on the HV switches' strips, Metal2
  spacing at the dummy switch S9.** A bar over one contact (0.26 x 0.26 um) and a 0.3 um strip
  with its via pad are under 0.09 um2. Fix: one-finger bars drawn 0.36 um long, a 0.3 x 0.36 um
  Metal1 pad at each switch strip; S9's gate taken to the phase line beyond its strips, not
  between them.
- **LVS: the drains of MP1/MP2 open.** Their Metal2 straps spanned only their own strips (x within
  2.64 um) and the trunks that join them to the cascodes' sources stand at 3.5 um. Fix: every
  strap is drawn out to the trunks it meets (the `straps` entries list those x).
- **LVS: VBN, VCTRL and VSS one net.** The Metal1 gate bars of one row were merged along the row
  wherever no strip of that row lay between: the VBN bars of the loads left and right of the
  sinks (another row object) became one bar across the sinks' gate plate and the tie's Metal1
  legs. Fix: the loads of each side are a row of their own, joined on Metal4 over the VSS rail.
- **LVS: OUTP and OUTN shorted.** The Metal2 jog from MB4's source up to MB3's drain (DR) crossed
  the Metal2 straps of OUTN and OUTP, which are drawn out over MB4 to their trunks. Fix: the jog
  leaves MB4's strip above those straps.
- **The gain bench: no operating point with gailad_bias and the OTA in one deck.** ss_cold first
  (gmin and source stepping fail with NaN from the first step, then ngspice's transient fallback
  fails too; each block alone converges; it stayed so with the bias block's outputs fed to the OTA
  through ideal sources in the same deck, and with the extraction's shorted dummies), then, with
  the VBR replica of r3-bias's netlist, tt as well. Tried: nodesets of the bias core, of every OTA
  net (from a transient operating point, through alterparam and reset: with the same values
  printed, Newton converged from literal nodesets and not from the parameters), 1 Tohm shunts,
  klu, pivrel, gmin, abstol, itl1, 1 nH or 1 GH DC paths. Worse, an .ac computes its own
  operating point, and one found by the transient fallback read 0.8 to 1.1 dB below the same
  operating point found by Newton (tt, first netlist: 65.75 against 66.52 dB, 66.51 in
  benches/blocks/ota.sp's loop-gain run). Fix: benches/ota_gain.py runs the bias block alone,
  then the OTA's deck on its IB_OTA1 current, VOCM and VCMI (the same circuit at DC), with the
  transient fallback off (a failed search stops the run) and 1 Tohm shunts.
- **CMFB couplings over scripts/cmfb_coupling.py's limits** (INTEG1's extraction and the OTA cell's
  alike: P1 -> VCTRL 0.438, P2 -> VCTRL 0.533, P1 -> AP and AN 0.308 fF against 0.2; OUTP/OUTN ->
  VCTRL 2.472/2.621 fF, not equal). Causes: the switches' gate bars 0.36 um below a 0.3 um active,
  their phase drops beside the drains' and sources' via stacks, P2's drop 0.4 um from VCTRL's trunk;
  S9 beside S7's OUTN strip on the N side alone. With gates contacted 1 um below the switches and
  dropped straight to their lines, P2 -> VCTRL fell to 0.144 fF but P1 -> VCTRL stayed at 0.375 fF
  with S9 taken out of a copy (schematic and drawing): Magic couples lines on one layer over several
  um, and P1's Metal4 line ran 5 um from VCTRL's, 2.3 um from the A plates'. Fix: VSS lines on
  Metal4 in both gaps (0.043, 0.050 fF), S9 under the outer CC unit with its Metal3/Metal4 wiring
  mirrored on the P side (OUTP/OUTN -> VCTRL 2.503/2.511 fF); every coupling within the limits
  (notes/layout.md, "The drawn OTA's second pass").
- **M1.d on the P side's copy of S9's wiring**: bare via stacks, whose Metal1 pads are under the
  least area. Fix: the copy drawn from Metal3 up.
- **FN/FP 4.75 % and DN/DP 5.8 % apart in the extraction.** Causes: the cascodes' and PMOS sources'
  single rows in mirror-symmetric orders (A at both ends, beside the dummies' supply strips); N1a's
  FN strap near the rail's Metal2 while N1b's FP strap faced a tie with Metal1 alone; a VDD strap
  in P1b only. Fixes: orders whose mirror image swaps A and B (ABABBBAAABAB, ABBABAAB), Metal2 over
  N1b's tie with its straps the mirror of N1a's, a VDD strap in both cascode rows with their strap
  orders alternated: every pair within 1.1 % (scripts/pn_wiring.py).
- **LVS: one NMOS more in the layout** once MR1 joined the sinks' row with a dummy beyond it (gate on
  VSS, drain and source on XR): such a device is not a shorted dummy. Fix: its gate on XR as well;
  a device with all three terminals on one net is dropped.
- **'timestep too small' in four whole-filter runs** (CI run of b75c141, 2026-12-25: the ac bench
  at ss_cold at 0.784 us and the whole bench's mismatch sample 5 at 0.641 us, trouble with node
  phi1; the whole bench at ss_cold at 6.40 us and its sample 3 at 41.7 us, cause unrecorded), all
  under the trapezoidal rule. In the ramp, near 0.7 us, the bias blocks switch the three OTAs' bias
  on within about 20 ns (their gates 0 to 0.8 V between two 10 ns timepoints, read from a run with
  every node saved); the cut steps that followed ended at 1.25e-20 s, where the nodes held at 0 V
  (phi1 behind its 100 ohm) meet only vntol (1 uV) in the Newton test. Options alone moved the
  failure around: with abstol 1e-10 the ac run stopped at 0.759 us instead, with vntol 10 uV and
  abstol 1e-10 at 0.776 us, with vntol 10 uV the model bench's filter at reltol 1e-3 at 0.642 us.
  Fix: a timepoint every 5 ns through the ramp in the three benches that ramp the supplies (a
  50-period pulse on a node of its own; every ramp failure above ran through with it, 1,300
  iterations more a run), and vntol 10 uV in the configuration (the two mid-run failures ran
  through with it; the tt offset after calibration moved by 0.0025 mV). A pulse with a zero width
  was the first try: ngspice held it high and put no timepoints through the ramp.
- **The drawn INTEG1's build stopped in the kit's PCell library** (FileNotFoundError on
  /tmp/bondpad_code_pre.py) while a second clean-clone CI ran beside it. Cause: the library writes
  each preprocessed PCell module to the temp folder under a fixed name and deletes it after
  loading, and .ci/run sets TMPDIR=/tmp (for Yosys), so two layout builds on one machine race on
  that file. Fix: the Makefile gives the layout scripts a temp folder of their own (build/tmp).
- **'timestep too small' again at 18.6 us in the whole bench's mismatch sample 3** (clean-clone CI
  of f6874c3, trouble with node phi1), with vntol at 10 uV and the ramp's timepoints in. Read from
  the run's deck with every node saved: a comparator decision at a CLK edge beside S2's rising edge
  in the phase block; S2 pulls N1S down 17 mV, and N1S kicks PHI1 (XN1A's gate) by tens of uV
  through its gate capacitance. PHI1 behind its 100 ohm source and 200 fF of estimated route is a
  20 ps node held at 0 V, where the Newton test asks it for vntol alone, and the trapezoidal rule
  carries such a kick on so stiff a node as an alternating error. The same deck ran through with
  each of: PHI1, PHI2 and CLK driven directly by their sources, xmu 0.45, 1 kohm sources, Sparse in
  place of KLU, vntol 100 uV (each a perturbation of one failing run, so none proves much alone).
  Fix: the benches drive PHI1, PHI2 and CLK at the pins with the sources themselves (0.5 ns edges,
  the datasheet's), which takes that stiff node out of the matrix (6 % fewer iterations to 19 us);
  it did not end the stops at comparator decisions (the next entry). The 200 fF routes of the earlier entry ("Stops in the supply
  ramp") go with it.
- **'timestep too small' at 16.0 us in the whole bench's mismatch sample 6** (clean-clone CI of
  38cbd1b, cause unrecorded), with the phase pins driven directly. Read from the run's deck with
  every node saved: again a comparator decision 1.4 ns after a CLK edge (lop and lon splitting from
  0.85 V) while S2 rises in the phase block; no Newton trouble node, the truncation-error test cut
  the step to nothing. Sample 6's deck, stopped at 16.5 us: the plain trapezoidal rule stops at
  16.0 us, with Sparse in place of KLU at the same point, with chgtol 1e-13 at 15.1 us; gear runs
  through in 137,823 iterations, xmu 0.45 in 89,424 and xmu 0.4 in 92,272. Fix: xmu 0.45 in the
  whole bench (the comparator strobes only there): a stiff node's error decays by 0.82 a step
  instead of alternating undamped; the CI run's codes against the plain rule's in notes/run_time.md.
- **The noise bench stopped on its first deck** once the configuration chose KLU (clean-clone CI of
  1dde857): ngspice runs .noise only with Sparse ('Noise simulation is not (yet) supported with
  option KLU'). Fix: benches/noise.py's decks set `.option sparse` after the corner's header
  (198.24 uVrms at tt, as before).
