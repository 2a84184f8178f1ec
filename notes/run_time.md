# Whole-bench run time (target: at most 6 minutes on one thread at typical)

Not met. What was measured and tried, each on the same short window of the whole bench (supplies
from 0 to 2.5 us, 15 clocked cycles) or of the ac bench, one thread, ngspice 45:

| attempt | timepoints | iterations | note |
|---|---|---|---|
| gear, reltol 1e-4, tmax = tstep (1 ns) | - | - | ac bench (38 us) not finished in 10 min |
| gear, reltol 1e-3, tmax 1 ns | 242 a cycle (ac) | ~1000 a cycle | ac bench 11.6 min; 80 of the 242 points a cycle were only the 1 ns tmax |
| gear, reltol 1e-3, tmax 10 ns | 5494 (whole, 2.5 us) | 25584 | edges take 70-75 points each |
| chgtol 1e-13 or 1e-12 | 2808 / 1610 | 13296 / 7206 | rejected: the waveforms were garbage (PHI2 at -8000 V) with no error from ngspice |
| trtol 20 (gear) | 5494 | 25584 | no effect with gear |
| smooth sources instead of PULSE (no breakpoints) | 4218 | 48438 | fewer points, far more Newton iterations |
| RC-shaped edges (ideal steps through 100 ohm and 2.3 pF) | 6482 | 26404 | worse |
| reltol 2e-3 (gear) | 4374 | 19989 | -22 % |
| trap, reltol 2e-3, tmax 10 ns | 3131 | 14395 | -44 %; ac bench gains within 0.004 dB of gear 1e-3 (chosen) |
| kit inverters instead of buffers at the logic boundary | - | - | 28 fewer transistors (about 8 % of the load time) |

Cause of most of the cost: the XSPICE event machinery. Any XSPICE instance in the deck (even one
unconnected gain block) doubles the accepted and rejected timepoints at every PULSE breakpoint
(5478 against 2751 timepoints on the same window without it); d_cosim needs it. The matrix load
(PSP103 evaluation of about 330 transistors) is 85-90 % of the run; about 2.2 ms an iteration.

Per-cycle cost after the changes: see the README's bench minutes for the run that measured them.
Next: fewer transistors in the phase generator, level shifters and comparator; a shorter tone
window is not possible (one 100 kHz period is 100 cycles).
