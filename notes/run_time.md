# Whole-bench run time (target: at most 6 minutes on one thread at typical)

Counts are ngspice's own (`rusage`: transient iterations and timepoints), one thread a run,
ngspice 45, schematic netlists as `signoff sim` writes them. Seconds are given only beside counts;
they move with what else the machine runs.

CI bench minutes quoted here for runs before 0dd5e28 (the CI runs of b16dae6, 547fa8b, 788165a,
3949a25 and 62c38d4's first reading) were read by scripts/bench_minutes.py while it followed the
whole bench's link to the logic's image, built when CI began: each whole run was counted from the
start of CI, so those whole-bench minutes are too high (notes/failures.md). Counts of iterations and
timepoints are not affected.

## Why the logic doubled the work (found)

The first circuit's note blamed "the XSPICE event machinery". Measured on a small deck (four kit
inverters on two PULSE clocks with 100 ohm sources, 4 us), the cost does not need any event at all:

| deck (benches are not changed by this table) | iterations | timepoints |
|---|---|---|
| no code model | 7,951 | 2,383 |
| plus one unconnected analog `gain` code model | 16,150 | 4,716 |
| plus one `adc_bridge` on an idle node | 16,150 | 4,716 |
| plus an `adc_bridge` on PHI1 into a `d_inverter` | 16,196 | 4,716 |
| the `gain` deck with `set xtrtol=7` | 7,951 | 2,383 |

Any XSPICE 'A' device, event-driven or not, costs the same. The log says why: "Reducing trtol to 1
for xspice 'A' devices". ngspice's CKTdoJob (src/spicelib/analysis/cktdojob.c in imr/ngspice)
lowers the truncation-error tolerance trtol from its default 7 to 1 for the whole circuit when
the circuit holds any 'A' device, unless the control variable `xtrtol` is set ("Override trtol to
7 for xspice 'A' devices"). A `.option trtol=...` is overridden the same way, which is why the
first circuit's trials of trtol = 20 changed nothing with the logic in the deck. None of the code
models here (d_cosim, adc_bridge, dac_bridge) integrates a state of its own, so the whole bench
now sets `xtrtol=7` in its control block: the analog blocks get the same truncation-error control
as in every other bench of the project.

16 us window of the whole bench at tt (supplies 0 to 1 us, 100 cycles before reset release, 50
cycles of calibration), method=trap, reltol 2e-3, tmax 10 ns:

| attempt | iterations | timepoints | s |
|---|---|---|---|
| as the first circuit landed (trtol forced to 1) | 149,602 | 43,557 | 211 |
| `set xtrtol=7` | 71,341 | 17,913 | 103 |
| `set xtrtol=7`, `.option klu` | 71,367 | 17,873 | 102 (matrix factor 6.1 s against 8.7 s, solve 1.9 against 2.9) |
| `set xtrtol=20` | 59,119 | 12,907 | 90 |

With xtrtol = 7 the matrix load (the PSP103 evaluation of 333 transistors) is 83 % of the run
(89.7 s of 108 s), LU factor 8 %, solve 3 %. The timepoints are spread evenly, about 109 a cycle,
before and after reset release: 93 of them sit within 10 ns after the six source edges of each
cycle (PHI1, PHI2, CLK rise and fall: ngspice restarts with a step of a tenth of the last one at
each breakpoint and then doubles it), so the comparator's strobes and the logic cost little now.

## Convergence (every run completes, no fallback operating point)

| failure | cause | fix |
|---|---|---|
| ss_cold stopped at its operating point | a failed operating-point search (which ngspice would silently turn into a transient one) | `uic` on .tran in the whole and ac benches: the supplies start at 0 V, so the all-zero state is the true initial state |
| with `uic`, ss_cold and mismatch sample 2 stopped during the supply ramp (0.62 to 0.72 us, "trouble with node phi1") | each 100 ohm clock source drove only a few fF of gate: a sub-picosecond pole | the chip's clock routing to the macro's pins as estimated wire loads in the benches (50 fF on PHI1 and PHI2, 20 fF on CLK); 3 us of ss_cold then ran |
| mismatch sample 2 then stopped at 12.9 us ("trouble with node phi1"); itl4 = 40 did not help | the trapezoidal rule's undamped ringing on that stiff node | `.option xmu=0.4` (a little damping; 0.5 is pure trapezoidal): 16 us of sample 2 ran with 72,552 iterations and 18,756 timepoints; gear ran too but with 112,720 iterations and 29,671 timepoints |
| with xmu = 0.4 the nominal tt run stopped at 45.0 us, and with reltol halved (1e-3) at 19.6 us, each at a CLK rising edge ("timestep too small", cause unrecorded: no Newton failure named a node); 8 Newton iterations a timepoint from reset release on | every stop fell within 1 ns after CLK crossing VDD/2. Tried: 1 fF wire loads on the comparator's inner nodes (stopped at 26.6 us), 0.5 ns dac_bridge edges (16.8 us), a hysteresis band in the input bridge (19.6 us), 0.1 ns input-bridge delays (the 22 us window then ran, but ff_hot stopped at 14.15 us), the logic's clock from a digital source instead of a bridge (ff_hot stopped at 14.75 us) | see the next rows |
| at ff_hot the comparator held off (EN low) ran the 18 us window at 3.7 iterations a timepoint (81,107), and so did the comparator cut off from OUT (CONN low, 86,230): the trouble is the running comparator's StrongARM, whose inner nodes had only their devices' fF | the StrongARM's nodes too stiff for the trapezoidal rule at these steps | 5 fF estimated wire loads on lt, lxp, lxn and 7 fF on lop, lon: 84,175 iterations, 22,022 timepoints for the same window (3.8 a timepoint); with loads on every inner net of the comparator, ff_hot and sample 1 ran their failing windows too |
| with those loads the full batch still lost ss_cold in the supply ramp once the bandgap had joined (0.75 us, phi1), and then tt in the ramp (0.61 us, cause unrecorded) and sample 3 at 26.8 us; 200 fF on the phase pins fixed the first, not the others. xmu = 0.3 ran some of these, KLU and itl4 = 50 did not | the trapezoidal rule: each change of load or tolerance moved the stop to another run | `.option method=gear` in the whole bench: every case that stopped ran (tt ramp: 14,910 iterations and 4,150 timepoints to 3 us; ff_hot and sample 1 to 30 and 27 us: 212,602 and 195,564 iterations, about 1.45 times the trapezoidal count) |

## Attempts of 2026-12-24, second part (16 us window at tt unless said; gear, reltol 2e-3)

| attempt | iterations | timepoints | result |
|---|---|---|---|
| the window as it stood (Magic's extraction of INTEG1: 124 finger devices) | 110,919 | 29,890 | 231 s beside 2 other runs and 3 workers |
| INTEG1's fingers merged into multi-finger devices (scripts/merge_fingers.py; 45 devices) | 108,341 | 29,678 | 183 s in the same load: 20 % less time an iteration; kept |
| plus PHI1, PHI2 and CLK as smooth tanh-of-cosine sources (0.5 ns edges, no breakpoints) | 13,506 to 1.5 us | 726 | stopped at 1.50 us, 'timestep too small' at the bandgap's pnp; not kept |
| merged, `maxord=3` | 108,341 | 29,678 | no change (gear stays at order 2 here) |
| merged, trapezoidal rule | 77,354 | 20,427 | 29 % fewer than gear |
| merged, `xtrtol=14` | 81,753 | 21,155 | |
| merged, `xtrtol=20` | 65,510 | 16,422 | 40 % fewer; but see the full runs below |
| merged, `xtrtol=30` | 63,177 | 15,069 | |

Where the timepoints lie (merged, xtrtol 14): 120 a cycle, about 100 of them within 2 ns after
the six source edges (ngspice restarts at a tenth of the gap to the next breakpoint after each
edge corner and then at most doubles its step); the 40 ns between edges take about 20.

Full runs at xtrtol = 20 (merged INTEG1, 73 us): tt 334,535 iterations and 83,314 timepoints, but
the calibration ended on code 61 and 1.52 mV after it (code 64 and 0.038 mV at xtrtol 7 in the CI
run of b16dae6); with reltol halved it ended on 63 and 0.33 mV. The offset depends on the
truncation-error tolerance there, so xtrtol stays 7. ff_hot gave 1.06 mV and sample 8 1.44 mV
at 20. Mismatch samples 1 and 8, which stopped under gear at 7 with Magic's extraction, ran
through at 20.

'Timestep too small, cause unrecorded' 0.1 ns after a CLK edge (merged INTEG1, gear, xtrtol 7):
tt stopped at 13.70 us and ss_cold (at 20) at 30.1 us. At 13.70 us the logic's outputs are
static (the MSB's wait), so the co-simulation has nothing to post; the comparator is strobing.
Tried on the tt case (20 us window): `itl4=40`, stopped at the same 13.7014 us; d_cosim
`delay=3n` (outputs 3 ns after the clock), stopped at 15.50 us, also 0.07 ns after a CLK edge;
the StrongARM's loads raised from 5 and 7 fF to 15 and 20 fF, ran through; the trapezoidal rule,
ran through; Magic's unmerged extraction, ran through. Kept: the larger StrongARM loads (comp
block bench at ss_cold: decision in 5.88 ns, kickback 0.009 mV differential).

## The CI run of 788165a and the move to the trapezoidal rule

`bash .ci/run` on a clean clone of 788165a (gear, merged fingers, StrongARM loads 15/20 fF):
signoff run 32.5 minutes; whole bench longest 32.8 minutes, 242.9 core-minutes for 11 runs
(417.4 in the CI run of b16dae6); ac 16.1, loop 7.9, model 6.7, trim 2.9, flow 1.4 core-minutes.
Ten of eleven whole runs completed (546,882 iterations at tt); mismatch sample 6 stopped at
28.8011 us, 1.1 ns after a CLK edge, 'timestep too small, cause unrecorded'.

The stop, read in a tt run that stopped the same way at 13.7014 us (every node voltage written at
the last accepted timepoints): at 1.0 to 1.4 ns after the CLK edge the StrongARM's outputs lop and
lon fell together and then alternated between timepoints (lop - lon = -0.03, +0.07, -0.13,
+0.24 V) while the preamplifier's outputs differed by under 3 mV: a decision from a near-zero
input, integrated with steps (0.2 to 0.26 ns) longer than the latch's regeneration time. The
comparator alone at the same settings (a block deck with inputs of 0, +-0.1, +-1, +-3, +-10 and
+-20 uV, gear) ran through: 3,594 iterations, 1,148 timepoints.

Trapezoidal rule on the eleven decks of that CI run (only `.option method` changed; 11 runs beside
each other on 8 cores, 2026-12-24): every run completed.

| run | iterations | timepoints | min | final code | after (mV) | gear's code and after (CI) |
|---|---|---|---|---|---|---|
| tt | 382,958 | 100,646 | 15.5 | 63 | 0.235 | 63, 0.329 |
| ss_cold | 407,203 | 104,469 | 15.9 | 63 | 0.262 | 63, 0.315 |
| ff_hot | 394,010 | 101,321 | 15.7 | 63 | 0.187 | 64, 0.469 |
| sample 1 | 369,366 | 99,751 | 15.0 | 65 | 0.125 | 65, 0.152 |
| sample 2 | 383,795 | 102,190 | 15.2 | 66 | 0.102 | 66, 0.093 |
| sample 3 | 395,097 | 102,861 | 16.0 | 72 | 0.292 | 72, 0.242 |
| sample 4 | 380,261 | 101,853 | 15.9 | 49 | 0.421 | 49, 0.435 |
| sample 5 | 371,213 | 99,657 | 15.0 | 51 | 0.123 | 51, 0.341 |
| sample 6 | 381,126 | 100,571 | 15.4 | 65 | 0.158 | stopped |
| sample 7 | 369,938 | 99,665 | 15.0 | 62 | 0.035 | 62, 0.020 |
| sample 8 | 372,469 | 99,218 | 15.0 | 63 | 0.285 | 62, 0.056 |

Reltol halved under the trapezoidal rule (the tt deck above with reltol 1e-3, run beside the CI
run of 3949a25): 456,461 iterations, 126,353 timepoints; code 64 and 0.037 mV after calibration,
against code 63 and 0.235 mV at 2e-3: 0.198 mV apart, not within the 0.05 mV asked. Gear gave the
same pair (64, 0.037 at 1e-3; 63, 0.329 at 2e-3). At tt the null lies 0.06 LSB from a code edge,
and at reltol 2e-3 the integration error in calibration mode is enough to move the searches' last
decision: the result moves by half an LSB (0.33 mV at most, inside the 0.39 mV of quantisation in
the offset budget). A tighter reltol costs 19 % more iterations; the bench stays at 2e-3 and the
check is recorded as not met.

The whole bench now uses the trapezoidal rule (benches/whole.sp). Where the two methods end on
other codes they differ by one LSB with the null near a code edge, the half-LSB quantisation that
the budget carries. The 6-minute target is still not met: about 7 minutes on an idle thread is
estimated from the counts.

## Attempts of 2026-12-25 (trapezoidal rule, decks of 3949a25)

**Measured on an idle machine.** The tt whole run alone (nothing else running, one thread): 382,958
iterations, 100,646 timepoints, 9 min 19 s wall and 547 s of user time, 1.43 ms an iteration. The
earlier estimate of about 7 minutes was wrong: it took 1.1 ms an iteration from a window run on an
earlier circuit.

**Where the time goes** (`perf record` on a 3 us window at tt): the PSP103 model's evaluation 54 %
(its `eval_0` alone 49 %), the maths library 15 % (pow, log and exp, called from that model),
ngspice's own code 24 % (load and matrix), the rppd resistor model 1.3 %, Icarus and d_cosim 0.2 %.
The run's cost is the number of transistor evaluations: 333 devices at each of 3.8 Newton
iterations a timepoint.

20 us window at tt (supplies 0 to 1 us, 100 cycles before reset release, 90 cycles of
calibration), each run beside 1 to 3 others:

| attempt | iterations | timepoints (rejected) | result |
|---|---|---|---|
| the window as it stood | 98,077 | 26,028 (2,873) | |
| `abstol=1e-10 vntol=1e-5` | 95,682 | 26,028 (2,880) | 2.4 % fewer iterations; not kept (a 100 times looser current tolerance for 2 %) |
| `xtrtol=10` | 96,718 | 24,303 (3,084) | 1.4 % fewer; not kept (xtrtol 20 had moved the code by 3 LSB) |
| `.option klu` | stopped | | 'timestep too small' at 13.50 us, cause unrecorded |
| tmax 20 ns | 97,864 | 25,597 (2,885) | 0.2 % fewer: between edges the steps are already few |
| tmax 40 ns | 98,246 | 25,601 (2,891) | no change |
| CMP_EN held low (no strobe at all) | 92,841 | 25,331 (2,618) | 5.3 % fewer over 90 cycles of calibration: the upper bound for a comparator that strobes only for the five decisions used a bit, about 4 % of a whole run, for a change to the logic and to the comparator's start from EN; not made |
| PHI1, PHI2, CLK as tanh-shaped functions of time (no source breakpoints) | stopped | | 'timestep too small' at 1.043 us |
| PHI1, PHI2 only as those functions | stopped | | at 1.499 us, trouble with node phi2 |
| PHI1, PHI2, CLK as tanh of SIN sources (no time function) | stopped | | at 1.092 us, trouble with the source's node, and the same with the logic replaced by constant sources: a 10 ns step took PHI2's whole edge (0 to 3.3 V) at once and was accepted, because the truncation-error tolerance of the pin's capacitor grows with the current that the jump itself drives through it; ngspice relies on the sources' breakpoints to find their edges |

Where the timepoints of one calibration cycle lie (12.0 to 12.1 us, 113 points): after each of the
twelve corners of the three PULSE sources the step restarts at a tenth of the last step or of the
gap to the next corner and then at most doubles; about two points a corner lie below the step that
the truncation error allows next (0.03 to 0.1 ns for about a nanosecond after each phase edge, while
the phases block's delayed copies switch and the OTAs take the charge), so about 25 points a cycle
are owed to the source corners and the rest to the circuit's own activity; between edges the steps
reach the 10 ns limit in five to eight points.

Kept: the bench's tail is 1.5 us shorter. The tone starts at 56.5 us, just after the 3 us offset
window that follows DONE (53.3 us), and is measured over 61.5 to 71.5 us: 71.5 us in all. The tt
run (`signoff sim ... whole --corner tt --samples 0`, 2026-12-25, beside one other run): 374,770
iterations and 98,521 timepoints (2.1 % fewer), 10 min 6 s; offset_after 0.2354 mV on code 63,
gain_100k_err -0.0211 dB, supply 0.908 mA, the same figures as before to the digits printed.

**Reltol.** The tt deck of 3949a25 at three tolerances (trapezoidal rule, one thread each):

| reltol | iterations | timepoints | final code | offset before (mV) | offset after (mV) | gain_100k_err (dB) |
|---|---|---|---|---|---|---|
| 2e-3 | 382,958 | 100,646 | 63 | -0.0475 | +0.2354 | -0.0208 |
| 1e-3 | 456,461 | 126,353 | 64 | -0.0425 | -0.0371 | -0.0213 |
| 5e-4 | 659,027 | 179,802 | 64 | -0.0409 | -0.0375 | -0.0234 |

At 2e-3 the solver's error on OUT (7 uV in the offset before calibration, against 5e-4) was enough
to move the last decision of a search, since the null at tt lies 0.06 LSB from a code edge. From
1e-3 on, halving reltol moves offset_after by 0.4 uV, well within the 0.05 mV asked. The whole bench
now runs at reltol 1e-3 (its own `.option` line, after the configuration's 2e-3), for 19 % more
iterations than at 2e-3: accuracy first, so the run-time row moves further from its target.

Conclusion: no simulator option, step limit or source shape tried here comes near the 6 minutes
(at reltol 2e-3, 36 % fewer evaluations would have been needed; at 1e-3 about half). What is left is structural: fewer transistors (each of the
333 costs 0.3 % of the run), fewer strobes (4 %), or fewer simulated cycles, which the datasheet's
10 us before reset release and the logic's 423 cycles of calibration set. The row stays pending
(`whole_bench_minutes`) with the idle figure above.

## The CI runs of 007f437 and 62c38d4 (reltol 1e-3, 71.5 us)

`bash .ci/run` on a clean clone of 007f437 (2026-12-25, 8 cores): ten whole runs went through and
mismatch sample 3 stopped at 23.10 us, 0.8 ns after a CLK edge ('timestep too small', cause
unrecorded): the trim code changed in the DAC while the StrongARM regenerated (notes/failures.md).
Each of `xmu=0.45`, 0.5 ns dac-bridge edges, and the logic's outputs 2 ns after the clock
(d_cosim `delay=2n`) ran that sample to 26 us (164,150, 161,263 and 160,800 iterations); the last
was kept.

`bash .ci/run` on a clean clone of 62c38d4 (2026-12-25, 8 cores): both configurations SIGNOFF PASS,
29 minutes in all; all eleven whole runs completed.

| run | iterations | final code | offset after (mV) |
|---|---|---|---|
| tt | 447,624 | 64 | -0.037 |
| ss_cold | 480,271 | 63 | +0.182 |
| ff_hot | 465,259 | 64 | -0.042 |
| samples 1 to 8 | 445,819 to 465,221 | 65, 66, 72, 49, 51, 65, 62, 63 | +0.057, -0.100, -0.284, -0.391, -0.213, +0.070, -0.025, -0.259 |

Bench minutes printed by that run (wall time, at most eight runs at once): whole up to 25.5 min,
193.3 core-minutes for 11 runs; ac 12.2, loop 7.6, model 6.5, trim 2.7, flow 1.5, startup 0.5,
integ1 0.9. The whole bench's figures were wrong: scripts/bench_minutes.py followed the run
folder's link to the logic's image, built when CI began (notes/failures.md). Read again from the
runs' own files (the fixed script on the same folders): whole up to 13.0 min, 137.8 core-minutes;
the other benches as printed.

Outside CI, the tt deck of that run (2026-12-25): at its own reltol 1e-3 beside three other runs,
447,624 iterations, 123,838 timepoints, 11 min 54 s (704.5 s of user time), code 64 and
-0.0369 mV, as in CI; with reltol halved (5e-4), 645,606 iterations, 176,120 timepoints, code 64
and -0.0375 mV: 0.0006 mV apart, within the 0.05 mV asked.

The same commit on 2 cores: `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME
(2026-12-25; up to two other runs on other cores during its first 22 minutes): both configurations
SIGNOFF PASS, 87 minutes in all (signoff run of gailad.toml 85 min 38 s). Read with the fixed
script: whole up to 12.3 min a run, 128.8 core-minutes for 11 runs; ac 11.9, loop 6.6, model 6.1,
trim 2.6, flow 2.1, startup 0.5, integ1 0.9; all benches 159.5 core-minutes, against the plan's 150
(which also holds the faults and the drawn INTEG1's checks). A 2-core CI machine lands this CI in
about 90 minutes, inside its 120.

## Full whole-bench runs

| run | integration | iterations | timepoints | wall |
|---|---|---|---|---|
| tt, first circuit's OTA, trtol forced to 1 (the first landing's CI) | trap | | | 22 min alone, 31.5 in CI |
| tt, `xtrtol=7`, `uic` (old OTA and unit) | trap | 356,372 | 87,219 | 8.5 min beside 7 other runs |
| tt, revision 2 circuit, drawn INTEG1 | trap | 385,241 | 96,638 | 15 min beside 6 to 9 other runs |
| tt, same, gear | gear | 559,780 | 150,537 | 25 min beside 6 to 9 other runs |
| tt, CI run of commit b16dae6 (final comparator and logic) | gear | 541,450 | 144,027 | 11 runs sharing 8 cores |
| CI run of 547fa8b: all eleven whole runs | gear | | | up to 43 min each, 325 core-minutes |

| tt, merged INTEG1 fingers, StrongARM loads 15/20 fF (7 runs beside each other and 3 workers) | gear | 546,882 | 146,041 | 18.9 min |
| same, trapezoidal rule | trap | 382,958 | 100,646 | 12.1 min |

Those runs (73 us each, 2026-12-24, decks as `signoff sim` writes them): tt under gear ended on code
63 with 0.329 mV after calibration, under trap on 63 with 0.235 mV; ss_cold 63, 0.315 mV; ff_hot
64, 0.469 mV; samples 1 and 8 (which had stopped before) ran through: 65, 0.152 mV and 62,
0.056 mV. The tt run with reltol halved (1e-3) ended on code 64 with 0.037 mV: 0.29 mV from the
run at 2e-3, not within the 0.05 mV asked. At tt the null lies 0.04 mV (0.06 LSB) from a code
edge (OUT at code 64 is -0.04 mV), so each search's last decision is within the solver's own
error of its threshold and the result moves by half an LSB, the quantisation that the offset
budget already carries (0.39 mV). In the CI run of b16dae6 both tolerances ended on code 64
(0.038 and 0.036 mV).

On an idle core the 16 us window ran at 1.4 ms an iteration; at that rate the tt run of b16dae6
would take about 13 minutes (an estimate from counts, not a measured run). Not met: the plan's 6
minutes (pending `whole_bench_minutes`). Attempts, each recorded above: (1) `xtrtol=7`, which
removed the logic's 2x (149,602 to 71,341 iterations on the window); (2) KLU, 3 %, not kept;
(3) `xtrtol=20`, 17 % fewer iterations, not kept: ss_cold then stopped in its supply ramp; (4)
the ac bench cut from 38 to 25 us of simulated time (two segments, the DC levels under the tones).
What is left is the PSP103 evaluation of 333 transistors (83 % of the time) at about 109 timepoints
a cycle, set by ngspice's restart after each of the six source edges of a cycle, and gear's 1.45x.
Next: fewer transistors where a block has more than its job needs (the DAC's 56, the level
shifters' 30), and a comparator enabled only for the strobes whose decisions are used.

Accuracy: one tt run with reltol halved (1e-3) against the CI's 2e-3, same commit: see README
(offset_after within 0.05 mV is the check).

## Revision 3: clocks 5 us before RST_N (2026-12-25)

The datasheet's start-up time (clocks running before RST_N rises) was 10 us, and the whole bench
used exactly that. The startup bench shows the bias and bandgap settled to 2 % at most 2.80 us
after a 1 us or 1 ms supply ramp (ss_cold, CI run of 62c38d4), and the logic's first wait W0 (40
cycles, 4 us) runs before its first decision. The minimum is now 5 us: RST_N at 6.025 us, DONE at
48.3 us, the tone from 51.5 us, 66.5 us in all (was 71.5 us).

`signoff sim signoff/gailad.toml whole --corner tt,ss_cold --samples 0` on commit e4cff4c,
2026-12-25, beside 3 to 5 other runs:

| corner | iterations | timepoints | final code | offset after | before (71.5 us deck, CI run of 62c38d4) |
|---|---|---|---|---|---|
| tt | 417,600 | 115,369 | 64 | 0.0368 mV | 447,624 iterations, code 64, 0.0369 mV |
| ss_cold | 448,158 | 116,815 | 63 | 0.180 mV | 0.182 mV |

6.7 % fewer iterations at tt; gains, supply and cycles as before to the digits printed
(function -0.021 and -0.019 dB, 423 cycles, 0.906 mA).

## The drawn OTA's extraction in INTEG2 and INTEG3 (2026-12-25)

`signoff sim signoff/gailad.toml ac --corner tt --samples 0` after `make rtl extract`, on the
netlist of r3-bias (6420779, MP1/MP2 as 8 fingers); INTEG1 is its drawn extraction in both runs
(layout/gailad_integ1.py, which draws the same OTA netlist inside it). Before: INTEG2's and
INTEG3's OTAs from cells/gailad_ota.sp (28 MOS and 9 HV switches each). After: the drawn OTA's
extraction with its fingers merged (`make extract`: 183 MOS fingers as 41 devices, dummies
included, and 455.9 fF of wiring capacitors), signoff/gailad.toml's [[cell]] gailad_ota.

| run | iterations | timepoints | s (user) | gain_100k_err | gain_500k_err | atten_2mhz |
|---|---|---|---|---|---|---|
| before (10:36 UTC, alone on the machine) | 170,729 | 47,074 | 453 | -0.0172 dB | -0.0093 dB | 33.949 dB |
| after (10:44 UTC, beside two other runs) | 173,610 | 48,637 | 437 | -0.0161 dB | -0.0099 dB | 33.956 dB |

The drawn OTAs cost 1.7 % more iterations and 3.3 % more timepoints; the seconds moved with the
machine's load (the after run shared it with the loop and model benches), so they say nothing
here. For reference, the same bench on the first OTA netlist (before r3-bias, schematic OTAs,
09:09 UTC): 169,931 iterations, 46,587 timepoints.

The same bench with the drawn OTAs at the other corners (`--corner ss_cold` and `--corner ff_hot`,
2026-12-25 10:56 and 10:58 UTC, side by side): both ran through; gain_100k_err -0.0016 and
-0.0290 dB, gain_500k_err +0.0303 and -0.0497 dB, atten_2mhz 33.88 and 34.05 dB; 371 and 375 s.
The whole bench, the mismatch samples and the remaining benches with the drawn OTAs were not run.

## Revision 3: the benches on gailad_bias and the overload segment (2026-12-25)

Runs of `signoff sim signoff/gailad.toml BENCH --corner C --samples 0` on the r3-bias working tree
(revision 3's OTA, commit 6420779, with its bench changes), one thread each, up to three at once
beside the other designers' runs on the same 8-core machine, so seconds are given only beside counts.

**Overload: tail segment or deck of its own (DR-15).** Costed first from the measured rate: the
segment needs 5 us of tone and about 7 us after it (the limit is 4.8 us; the settled value is the
mean of the last microsecond), 12 us in all. As a tail of the ac bench it adds those 12 us; a deck
of its own adds a supply ramp and the settling that the ac bench's segments allow themselves
(1 + 4 us) before them, 17 us. At about 10 s of CPU per us that is 120 s against 170 s a run, or
6 against 8.5 core-minutes for the three corners: the tail was chosen. Measured at tt (the ac deck
with t_stop at 25 us, in build/scratch, against the bench as committed, t_stop 37 us):

| ac bench at tt | transient iterations | timepoints | s (beside other runs) |
|---|---|---|---|
| 25 us (revision 2's timeline, revision 3's OTA and bench) | 171,043 | 47,145 | 403 |
| 37 us (with the overload tail) | 256,018 | 70,829 | 570 |
| the tail alone (difference) | 84,975 (7,081 a us) | 23,684 | 167 |

A deck of its own at the first 25 us's rate (6,842 iterations a us) would take about 116,000
iterations for its 17 us: the tail is 27 % cheaper. At ss_cold and ff_hot the 37 us runs took
246,055 and 247,131 iterations (66,799 and 68,862 timepoints). Against the CI run of 62c38d4 (ac
12.2 core-minutes for three runs) the ac bench grows by 50 % in iterations: about 18 core-minutes,
6 more.

**Loop bench.** Its clocked transient stays 1.5 us: with the bias block's VOCM and VCMI dividers in
place of ideal sources, the sampling capacitors' bottom plates and the CMFB plates, left at 0 V by
the operating point, kicked VCMI by 90 mV and VOCM by 50 mV at the first phase, and the outputs'
CM still moved 1.5 mV a cycle at 1.5 us (the deck's 1 mV settling check failed); a 4 us transient
(+~45 s a run) was tried and not kept: `.ic` on those plates (at VOCM and at the CMFB node's level)
settles VOCM within 0.5 mV by 0.2 us, and the 1.5 us transient passes the check at every corner.
Whole runs: 410, 551 and 265 s of user time at tt, ss_cold and ff_hot, beside one or two other runs;
the bench as it stood before revision 3 took 246 s at tt on the same machine the same morning
(7.6 core-minutes for the three corners in the CI run of 62c38d4). Each of its 14 operating points
at tt and ff_hot needs source stepping, as before, now with two bias blocks (and their poly
resistors) in every one and in every .ac point; at ss_cold the bandgap's block and its .ac runs
find their operating points by ngspice's transient op (R3-7, see the deck). About 7 core-minutes
more for the three corners.

**Model bench.** Its transistor filter (benches/model_filter.sp) now runs at reltol 1e-3 (it stopped
at ss_cold in the supply ramp at 2e-3): 82,591, 80,660 iterations at tt and ss_cold for 10 us,
against 64,377 at tt at 2e-3 (+28 %); about 1 core-minute more for the three corners.

**Other benches.** The bias block (23 devices) in the OTA, integrator, trim, DAC, comparator and
servo benches and in the model's and noise bench's OTA and DAC runs: a few seconds a run.

**Whole bench.** Revision 3's OTA at tt: 466,648 iterations and 127,168 timepoints (447,624 in the
CI run of 62c38d4, +4.3 %), 1174 s of user time beside two other runs. At that ratio the eleven
whole runs take about 6 core-minutes more.

Altogether revision 3's OTA and bench changes add about 20 core-minutes to CI (ac 6, loop 7, whole
6, model 1, the rest under 1): about 10 minutes of wall time on two cores, inside the 16 minutes of
margin that the plan keeps for the revision's additions (an estimate from these runs, not a CI
run).
Not measured here: a whole CI run (`taskset -c 0,1 bash .ci/run`), which the plan asks for at the
end of the issue.

## The ac bench back on the trapezoidal rule (2026-12-25)

On main after the revision-3 merges (commit 8fd2dfd: the OTA of revision 3 on gailad_bias, the
hand-drawn INTEG1 and OTA extracted, the overload tail), `signoff sim signoff/gailad.toml ac
--corner tt,ss_cold,ff_hot --samples 0` under gear (the deck's `.option method=gear`) stopped at
ss_cold in the supply ramp: 'timestep too small' at 0.753 us, trouble with node phi1, 4,128
iterations in. The run's deck cut to 1.3 us went through with each of: the trapezoidal rule, gear
at reltol 1e-3, 500 fF on the phase pins, a 1 ns step limit. The trapezoidal rule (the
configuration's method, as in the whole bench) is the cheapest and the most accurate of them:

| run (37 us, tt unless said) | method, reltol | iterations | timepoints | gain_100k_err | gain_500k_err | atten_2mhz |
|---|---|---|---|---|---|---|
| r3-bias's deck, old drawn INTEG1, schematic OTAs | gear, 2e-3 | 256,018 | | | | |
| 8fd2dfd | gear, 2e-3 | | | -0.0077 dB | -0.0059 dB | 33.993 dB |
| this commit | trap, 2e-3 | 176,184 | 49,071 | -0.0188 dB | -0.0431 dB | 34.135 dB |
| this commit's tt deck, reltol halved (by hand, /tmp) | trap, 1e-3 | 213,662 | | -0.0178 dB | -0.0419 dB | 34.139 dB |
| this commit, ss_cold | trap, 2e-3 | 185,295 | 51,334 | -0.0164 dB | -0.0388 dB | 34.136 dB |
| this commit, ff_hot | trap, 2e-3 | 174,275 | 48,051 | -0.0278 dB | -0.0523 dB | 34.148 dB |

Halving reltol moves the trapezoidal rule's gains by at most 0.0013 dB; gear's read 0.035 dB
higher at 500 kHz and 0.14 dB lower in attenuation at 2 MHz, its numerical damping of the clocked
steps. recover_us is 3.7975 us at every corner under both.

## Numerical repairs and run time before the end of revision 3 (2026-12-25)

The CI run of b75c141 (8 cores) stopped four runs with 'timestep too small' (notes/failures.md) and
counted the whole bench at 144.4 core-minutes with three of its eleven runs ended early; at that
rate a 2-core CI would have passed 110 minutes. Changes, each measured with `signoff sim` or on
the run's own deck (one thread a run, beside up to eight other runs on the 8 cores):

| change | bench | before | after | figures |
|---|---|---|---|---|
| vntol 10 uV (configuration) | whole, tt, 66.5 us | 423,587 iterations, 116,577 timepoints (CI run of b75c141) | 410,720, 116,544 | code 64 both; offset after calibration -0.3962 / -0.3987 mV |
| a timepoint every 5 ns through the supply ramp | ac, whole, model (filter) | | about 1,300 iterations more a run | the ramp's failures ran through (notes/failures.md) |
| noopiter, gminsteps=0 (the operating points go to source stepping at once) | loop, tt | 92,026 iterations, 5.4 min | 26,483, 1.45 min | margins within 0.015 deg, output CMs to 0.0001 mV |
| the same | loop, ss_cold, ff_hot | 7.2, 3.5 min (CI, 8 at once) | 3.0, 1.1 min | ff_hot as before within 0.003 deg; ss_cold's bandgap loop reads 79.72 deg against 80.96 (the operating points of its two .ac runs come from the transient op, whose end state differs) |
| transient steps up to 10 ns between the clocks' edges | loop | tran's default limit, 0.5 ns | 10 ns | cm_err within 0.04 mV, margins within 0.03 deg |
| the configuration's trapezoidal rule at 2e-3 in place of gear at 1e-3 | model (filter), three corners | 79,035 to 80,377 iterations, up to 4.0 min a corner | 44,885 to 47,856, 2.5 min | model agreement 0.0005 to 0.0015 dB (gear: 0.005 to 0.051 dB) |
| KLU in place of Sparse 1.3 | whole, tt, first 8 us | 40,820 iterations, 73.2 s | 40,740, 66.7 s | |
| devices with every terminal on one net left out of the merged extractions (MOS dummies on a rail, VSS-VSS capacitors) | all that use the drawn cells | | INTEG1 79, the OTA 20 fewer devices | nothing electrical: such a device carries no current and stores no charge |

The whole bench's eleven runs are most of CI; at tt a run takes 410,720 iterations and 1,047 s of
user time beside eight other runs (2.55 ms an iteration; alone about 1.7 ms: the 8 us window
above). The whole CI run on 2 cores is in the README.

### xmu 0.45 in the whole bench against the plain trapezoidal rule

Both from clean-clone CI runs on 8 cores (the plain rule: 38cbd1b, stopped after its sample 6
failed; xmu 0.45: 1dde857), the same decks otherwise (phase pins driven directly):

| run | plain rule: code, offset after | xmu 0.45: code, offset after | iterations, plain / xmu |
|---|---|---|---|
| tt | 64, -0.033 mV | 63, +0.295 mV | 372,115 / 361,077 |
| ss_cold | 63, +0.258 mV | 63, +0.212 mV | 381,494 / 392,811 |
| ff_hot | 63, +0.294 mV | 63, +0.282 mV | 402,011 / 379,250 |
| sample 1 | 68, +0.180 mV | 68, +0.222 mV | 369,050 / 366,385 |
| sample 2 | 55, -0.004 mV | 55, -0.039 mV | 380,509 / 372,275 |
| sample 3 | 53, -0.200 mV | 53, -0.179 mV | 373,068 / 366,930 |

Every code but tt's is the same and the offsets move by at most 0.047 mV. At tt the null lies at a
decision edge of the last half-code step (0.34 mV): the earlier runs there ended on 64 or 63 as
reltol, the phase pins' source and now xmu moved OUT by microvolts; both results lie within the
half step.

The reltol check under xmu 0.45 (the tt deck of 1dde857's clean-clone run, reltol halved to 5e-4,
outside CI, 2026-12-25): code 64 and -0.030 mV after calibration (offset before -0.0102 mV), in
520,490 iterations, against code 63 and +0.295 mV (offset before -0.0081 mV) at the bench's 1e-3 in
361,077. Not within the 0.05 mV asked (pending `offset_reltol_check`): xmu's damping is a
first-order error, a few microvolts on OUT at 1e-3, and at tt that moves the last half-code
decision. The plain rule's 64 and -0.033 mV at 1e-3 agree with the halved run within 0.003 mV.

The loop bench's bandgap margin at ss_cold read 80.96 deg (CI run of b75c141), 79.72 deg (its
operating points straight to source stepping, `signoff sim`) and 78.67 deg (CI run of 1dde857):
at ss_cold each of its two .ac runs takes its operating point from ngspice's transient op, whose
end state moves with the bench's options, and the double injection combines the two. The other
loops' margins moved by under 0.05 deg between those runs, the bandgap's at ff_hot by 0.17 deg.

### The CI run of b60d45d on 2 cores (run R of the README)

`taskset -c 0,1 bash .ci/run` on a clean clone of b60d45d with an empty HOME and a copy of shared/
beside it (2026-12-25; alone on its two cores; on the other six, the end of a 6-core CI run and one
whole-bench run during its first 12 minutes, and the tests for a minute later): all three configurations `SIGNOFF PASS`, 88 minutes in all (5,302 s), `signoff run` of
gailad.toml 85 min 17 s, gailad_integ1.toml 1 min 29 s, gailad_ota.toml 16 s. Bench minutes as
printed (one thread a run, two at once):

| bench | runs | longest (min) | core-minutes |
|---|---|---|---|
| whole | 11 | 12.3 | 120.3 |
| ac | 3 | 4.6 | 13.4 |
| model | 3 | 2.5 | 7.3 |
| loop | 3 | 2.9 | 6.8 |
| trim | 3 | 1.6 | 4.3 |
| flow | 1 | 2.4 | 2.4 |
| integ1 | 3 | 0.7 | 2.1 |
| startup | 3 | 0.2 | 0.7 |
| noise | 1 | 0.3 | 0.3 |
| ota_gain | 3 | 0.1 | 0.2 |
| all | | | 157.8 |

The planted faults of gailad.toml took 408 s. The whole bench's tt run took 10.9 min (361,077
iterations), the `make` job's run. Against the CI run of 62c38d4 on 2 cores (87 minutes, 159.5
core-minutes), revision 3's drawn OTA in INTEG2 and INTEG3, its bias in every bench and the overload
tail are paid for by this section's changes. Every whole-bench figure of run R equals the 6-core
clean-clone run of 1dde857 to the digit.
