# Whole-bench run time (target: at most 6 minutes on one thread at typical)

Counts are ngspice's own (`rusage`: transient iterations and timepoints), one thread a run,
ngspice 45, schematic netlists as `signoff sim` writes them. Seconds are given only beside counts;
they move with what else the machine runs.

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
| with xmu = 0.4 the nominal tt run stopped at 45.0 us, and with reltol halved (1e-3) at 19.6 us, each at a CLK rising edge ("timestep too small", cause unrecorded: no Newton failure named a node); 8 Newton iterations a timepoint from reset release on | the logic's input bridges (adc_bridge) at their default 1 ns delay: every failure fell within 0.04 ns of CLK crossing VDD/2, with the comparator's nodes quiet (1 mV of 120 mV at its preamplifier). Estimated wire loads on the comparator's inner nodes did not help (26.6 us), nor did 0.5 ns dac_bridge edges (16.8 us) or a hysteresis band in the bridge (19.6 us) | `rise_delay` and `fall_delay` 0.1 ns on the adc_bridge (the logic's input buffers): the reltol-halved run passed the 22 us window that stopped it, at 4 iterations a timepoint (140,143 iterations, 35,327 timepoints) |

## Full whole-bench runs

(filled in below from the runs named)
