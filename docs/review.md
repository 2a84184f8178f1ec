# gailad: review table

The project's own record of the plan's design review (DR-1 to DR-12, see the architecture's design
review) and of the second review's cases (doc/design_review.rst): for each, the test or run that
shows the fix, and its status now. "Shown" means the named test or run was made and passed; the
run's place is given. Where nothing has been run yet, the row says so.

| id | fix | shown by | status |
|---|---|---|---|
| DR-1 | SR latch after the StrongARM; logic samples CMP on CLK falling | comparator block bench (benches/blocks/comp.sp: CMP still valid 45 ns after the strobe); whole bench calibrates | see below |
| DR-2 | exact half code by DITHER | logic unit bench (odd and even c1 + c2 + 1); DAC block bench (DITHER toggling) | see below |
| DR-3 | majority of the last 5 strobes a bit; noise term in the budget | logic unit bench exercises the majority on a noiseless plant only | open: the model's seeded-noise calibration sweep is not built |
| DR-4 | DAC reference from an SC resistor in a servo (capacitor ratios and VDD) | DAC block bench (I_ref against V_ref C_ref f_s); whole bench prints trim_span_mv and trim_lsb_mv | see below |
| DR-5 | final code applied with CAL = 1, WF wait, then DONE | RTL; whole bench measures the offset from DONE on | see below |
| DR-6 | RST_N low >= 10 us after supplies; startup bench fails a bias that stays off | benches/startup.sp (1 us and 1 ms ramps; prints no figure unless the current is near its design value) | see below |
| DR-7 | DC paths in the loop bench; outputs at VOCM +- 10 mV or no figure | benches/loop.sp | see below |
| DR-8 | model bench runs the transistor filter too | not built (the model is a later part) | open, pending |
| DR-9 | level shifter sized at ss, -40 C, 1.08 V, VDDH 3.6 V; PHASES enforces non-overlap | level-shifter and phases block benches at the crossings | see below |
| DR-10 | measured minutes per bench | .ci/run prints each bench's minutes | see below |
| DR-11 | INTEG1 delayed, INTEG3 delay-free | tests/test_ladder.py (34.1 dB against 31.4 dB at 2 MHz; kT/C 156 against 170 uVrms) | shown |
| DR-12 | GBW >= 70 MHz loaded at ss_cold | OTA block bench at ss_cold | see below |
| R2-1 | trim reference must not follow VDD | nothing run: needs a supply-independent reference | open, pending (supply_step_offset) |
| R2-2 | final code (c1 + c2 + 1)/2 | logic unit bench, case 6.95 LSB | shown |
| R2-3 | clocks run >= 10 us before RST_N rises; bench uses that minimum | whole bench timeline | see below |
| R2-4 | servo loop measured with its equivalent resistor, I_ref checked against a clocked run | benches/blocks/dac_servo_loop.sp, joined into the loop bench | see below |
