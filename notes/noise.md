# Output noise (limit 300 uVrms, DC to 1 MHz, typical)

Not met. benches/noise.py at tt (signoff sim, schematic): 435 uVrms = root sum of squares of
- kT/C of the seven switched branches: 154 uVrms (C_u = 5 units of 41.4 fF measured at tt);
- the three OTAs' settled noise: 401 uVrms at OUT (each OTA's integrated output noise frozen in its
  transfer phase 365-664 uVrms and in its hold phase 585-659 uVrms, 10 Hz to 10 GHz);
- the trim DAC's current noise at mid-code: 73 uVrms (budget 60).

Cause: each OTA's sampled noise is several times the kT/C of its load: the folded cascode's noise
factor (folding sinks and PMOS sources with gm comparable to the input pair's), its flicker noise
integrated from 10 Hz, and the way the estimate counts it (every branch that samples an OTA output
takes that noise in full, correlations neglected, which is pessimistic).

Next: lower the current sources' gm against the input pair's (longer L, lower gm/Id), a larger
input pair for flicker; then recheck the estimate's accounting against a seeded-noise transient of
one integrator. Attempts are recorded here as they are made; none yet.
