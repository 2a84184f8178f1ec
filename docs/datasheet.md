# gailad datasheet

Self-calibrating third-order SC low-pass filter, IHP SG13G2. f_s = 10 MHz, f_c = 500 kHz (capacitor
ratios), DC gain −6.02 dB, output offset after start-up calibration ≤ 1.5 mV (specification).
Figures here name the run that made them; see README.md for the results table.

## Ports

| port | dir | level | notes |
|---|---|---|---|
| VDD, VSS | supply | 1.08–1.32 V | analog and logic |
| VDDH | supply | 3.0–3.6 V | switch gates, phase buffers, level shifters; independent of VDD |
| INP, INN | in | CM VDD/2 ± 0.1 V | full scale 0.6 Vpp differential; benches drive them through 1 kΩ per side |
| OUTP, OUTN | out | CM VDD/2 | valid during φ2 (sample at the end of φ2); load 1 pF per side |
| PHI1, PHI2 | in | 0 / VDDH | non-overlapping (≥ 2 ns), 10 MHz, 0.5 ns edges, from the chip's clock generator |
| CLK | in | 0 / VDD | 10 MHz logic clock from the same source; rises at the end of φ2 |
| RST_N | in | 0 / VDD | active low, asynchronous; see the start condition below |
| DONE | out | 0 / VDD | high once the final code has settled at OUT |
| ERR | out | 0 / VDD | high with DONE if a search ended at code 0 or 127 (offset outside the span) |
| TRIM[6:0] | out | 0 / VDD | applied code, for test |

**Start condition.** After both supplies are in range, PHI1, PHI2 and CLK must run for at least
10 µs before RST_N rises (the switched-capacitor CMFB, the DAC's switched-capacitor reference and
the integrators need the clocks to settle; the bias needs ≤ 10 µs from its supply ramp). RST_N may
rise at any time after that; it is synchronised inside. While RST_N is low the logic holds CAL = 1
and the trim code at 64, so the filter settles in its calibration state. The whole bench uses
exactly this minimum.

**Calibration.** From RST_N rising: two 7-bit searches (waits W0 = 40, then 36, 27, 26, 24, 16, 14
cycles a bit, each bit the majority of its last five strobes), the second with the comparator's
inputs exchanged; final code (c1 + c2 + 1)/2 in half-LSB steps (DITHER toggles one LSB cell every
cycle for a half code); WF = 40 cycles with CAL still 1; then CAL, CONN, CMP_EN fall and DONE rises:
about 423 CLK cycles (logic unit bench), within the 480 of the specification.

**Output noise.** DC to 1 MHz at OUT sampled at the end of φ2, typical: 188 µVrms estimated
(specification 300): kT/C 107, the OTAs 149 (OTA3 93), the trim DAC 43 µVrms. Flicker noise is
integrated from 10 Hz. The figure is an estimate from frozen-phase .noise runs and the ladder's
z-domain paths (benches/noise.py, notes/noise.md), not a periodic noise analysis; the noise bench
in `.ci/run` on a clean clone of commit 547fa8b, 2026-12-24, schematic.

**Supply sensitivity.** The trim DAC's step is set by V_ref·C_ref/C_u with V_ref from the on-chip
bandgap (second review, R2-1), so a correction made at one VDD holds when VDD moves after DONE: in
the trim bench OUT moves at most 0.009 mV (tt), 0.097 mV (ss_cold) and 0.196 mV (ff_hot) at full
code for a VDD step between 1.08 and 1.32 V (schematic, 2026-12-24, notes/trim.md). The whole
circuit has not yet been run with a VDD step after DONE; that case is on the pending list.
