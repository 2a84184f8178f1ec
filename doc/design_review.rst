gailad: second review of the plan
=================================

Cases found by reading the plan and the specification; none had been simulated when they were
raised. Each is entered here in the project's own words with what was done. The first review's
findings (DR-1 to DR-12) and the run that shows each fix are in ``docs/review.md``.

R2-1. The trim follows VDD, the offset it cancels does not
-----------------------------------------------------------

The trim DAC's reference voltage is an rppd fraction of VDD, so its output step scales with VDD,
while the filter's own offset (device mismatch) hardly moves with VDD. An offset of 25 mV trimmed
at 1.08 V is over-corrected by 25 mV x (1.32/1.08 - 1) = 5.6 mV if VDD then rises to 1.32 V with no
new reset; a 5 % supply step already moves the output by 1.25 mV. Every bench calibrates and
measures at one fixed VDD, so no offset row sees it.

Status: the reference is built: ``cells/gailad_bandgap.sp`` (current-mode bandgap, its own
start-up, shown in the startup bench from 1 us and 1 ms ramps) drives the DAC's VREF pin, keeping
the capacitor-ratio scaling. The trim bench (``benches/trim.sp``) steps VDD between 1.08 and
1.32 V at full code: OUT moves at most 0.196 mV (ff_hot), against the 5.6 mV above
(``notes/trim.md``). Still open and listed in ``signoff/pending`` (key ``supply_step_offset``):
the whole bench must step VDD after DONE with a mismatch offset present and measure again.

R2-2. Both searches round down
------------------------------

A SAR search keeps a bit only while the trial code has not passed the null, so it ends on the code
below the null; exchanging the comparator's inputs and inverting its decision keeps that direction.
With the null at code 70.95 and no comparator offset both searches give 70, and (c1 + c2)/2 is
0.95 LSB off: the quantisation term is up to one LSB, not half.

Status: fixed in ``rtl/gailad_cal.sv``. The final code is (c1 + c2 + 1)/2 in half-LSB steps: the
integer part is applied and DITHER toggles when the sum c1 + c2 + 1 is odd. The logic unit bench
(``tests/logic/tb_gailad_cal_unit.sv``) runs that very case (offset 6.95 LSB: final code 70.5,
residual +0.45 LSB) and nine others, each held to half an LSB.

R2-3. The clocks need not run before reset release
--------------------------------------------------

Only RST_N low for 10 us after the supplies was required. The switched-capacitor CMFB and the DAC's
switched-capacitor reference work only with the clocks running, so a chip that starts its clock
generator together with the reset release would begin the search with unsettled integrators.

Status: fixed. The port table (README) requires PHI1, PHI2 and CLK to run for at least 10 us before
RST_N rises, once both supplies are in range. The whole bench uses exactly that minimum (clocks from
1 us, RST_N at 11.025 us). In reset the logic already holds CAL = 1 and code 64, so the filter
settles into its calibration state during those 10 us and W0 only has to cover the comparator's
connection.

R2-4. The loop bench saw the DAC servo with no reference current
----------------------------------------------------------------

In an .ac run the clocks are frozen, so the servo's switched-capacitor load passes no DC current;
the servo's output device is then nearly off and its loop gain, crossover and margin are not those
of the working servo.

Status: fixed in the DAC servo's loop deck: the switched capacitor is replaced, in that deck only,
by its equivalent resistance 1/(C_ref f_s), and the deck fails unless the reference current in that
operating point is within 5 % of its value in a clocked transient run in the same deck.
