gailad whole bench: supplies from 0, reset, start-up calibration with the logic, then a 100 kHz tone
* The whole circuit: every analog block as transistors, the calibration logic (rtl/gailad_cal.sv)
* in d_cosim driving the analog side through kit buffers. benches/measure.py whole runs after the
* deck and prints offset_before_mv, offset_after_mv, cal_cycles, gain_100k_err_db, idd_ma,
* trim_lsb_mv, trim_span_mv and the CAL, CONN and SWAP gate levels.
* Start condition (datasheet): both supplies in range, then PHI1, PHI2 and CLK run for at least
* 5 us before RST_N rises. This bench uses exactly that minimum: supplies ramp 0..1 us, clocks
* start at 1 us, RST_N rises at 6.025 us (mid-way between CLK edges). Input held at VDD/2 (zero differential) until t_tone.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include cells/gailad.sp
.include benches/cal_logic.inc

.param t_clk=1u t_rst=6.025u
* The calibration always takes 423 cycles, so DONE rises at 48.3 us; offset_after is the mean of OUT
* over the 3 us after DONE, and the tone starts just after that window (51.5 us). It is measured over
* one period once the filter's start transient has decayed: the slowest pole pair (zeta 0.5 at
* 500 kHz) falls by e^-7.9 in 5 us, under 0.01 dB of gain error (DFT of 56.5 to 66.5 us).
.param t_offset_win=3u
.param t_tone=51.5u f_tone=100k a_tone=0.15 t_tone_m0=56.5u t_tone_m1=66.5u
.param t_stop=66.5u

vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh})
vvss vss 0 0

* PHI1, PHI2 and CLK driven at the pins by the sources themselves (0.5 ns edges). Behind a 100 ohm
* source and 200 fF of estimated route, PHI1 was a 20 ps node that sits at 0 V for half of each
* period, where the Newton test asks it for vntol alone; the trapezoidal rule carried its uV kicks
* from the phase block's gates as an alternating error, and runs stopped on it ('timestep too
* small', trouble with node phi1: in the supply ramp, and at 18.6 us in the whole bench's mismatch
* sample 3 of the CI run of f6874c3, a comparator decision beside S2's edge). The pins' own edge is
* the datasheet's 0.5 ns; the route's 20 ps added nothing to it (notes/failures.md)
vphi1 phi1 0 pulse(0 {vddh} {t_clk+2n} 0.5n 0.5n 45.5n 100n)
vphi2 phi2 0 pulse(0 {vddh} {t_clk+52n} 0.5n 0.5n 45.5n 100n)
vclk clk 0 pulse(0 {vdd} {t_clk-0.25n} 0.5n 0.5n 49.5n 100n)
* timepoints every 5 ns through the supply ramp (the corners of a 50-period pulse on a node of its
* own, nothing after 1 us): the bias blocks switch the OTAs' bias on within about 20 ns near 0.7 us
* (their gates 0 to 0.8 V), and taken in 10 ns steps that event left the solver cutting its step
* to nothing ('timestep too small': the ac bench at ss_cold, the whole bench's mismatch sample 5,
* the model bench's filter at reltol 1e-3; notes/failures.md)
vramp tramp 0 pulse(0 1 0 5n 5n 5n 20n 50)
rramp tramp 0 1meg
vrst rsts 0 pwl(0 0 {t_rst-0.25n} 0 {t_rst+0.25n} {vdd})
rrst rsts rst_n 100

bsd srcd 0 v = {a_tone}*sin(2*pi*{f_tone}*(time-{t_tone}))*u(time-{t_tone})
bsp srcp 0 v = v(vdd)/2 + v(srcd)/2
bsn srcn 0 v = v(vdd)/2 - v(srcd)/2
rinp srcp inp 1k
rinn srcn inn 1k

xdut inp inn outp outn phi1 phi2 clk t0 t1 t2 t3 t4 t5 t6 dith cal conn swap cmpen cmp vdd vddh vss gailad
xlog clk rst_n cmp t0 t1 t2 t3 t4 t5 t6 dith cal conn swap cmpen done err vdd vss gailad_cal_logic
cloadp outp 0 1p
cloadn outn 0 1p
cdone done 0 5f
cerr err 0 5f
* charge drawn from VDD and VDDH together, integrated at every time point on c_q (1 V per 10 nC)
.param c_q=10n
bqdd 0 qdd i = -i(vvdd) - i(vvddh)
cqdd qdd 0 {c_q}
rqdd qdd 0 1e15

* internal steps up to 10 ns between edges; `linearize` puts the saved vectors on a 1 ns grid.
* uic: the supplies start at 0 V, so the all-zero state is the true initial state; no operating
* point is searched (at ss_cold the search fails, and a failed one silently becomes a transient one).
.tran 1n {t_stop} 0 10n uic
* The trapezoidal rule (the configuration's method). Gear ran here before, but when the StrongARM
* regenerates from a near-zero input (a trial code at the null), its outputs alternated between
* accepted timepoints with a growing difference, and the run stopped with 'timestep too small'
* about 1 ns after the CLK edge (a tt run stopped at 13.70 us, its node voltages read at the stop;
* in the CI run of 788165a mismatch sample 6 stopped at 28.8 us, 1.1 ns after an edge). At steps
* longer than the regeneration's time constant gear turns a growing mode into a decaying
* alternating one, which its error estimate lets through; the trapezoidal rule's turns into a
* growing alternating one, which its estimate rejects. All eleven runs of that commit's decks
* completed under the trapezoidal rule, with 30 % fewer iterations (notes/run_time.md).
* reltol 1e-3, half the configuration's 2e-3: at 2e-3 the tt run ended on code 63 and 0.235 mV
* after calibration, at 1e-3 on code 64 and -0.037 mV, at 5e-4 on code 64 and -0.038 mV. At tt the
* null lies within 0.06 LSB of a code edge, and at 2e-3 the solver's own error on OUT (7 uV in the
* offset before calibration) was enough to move the last decision of a search; from 1e-3 on, halving
* reltol moves the result by 0.4 uV. It costs 19 % more iterations (notes/run_time.md). Under xmu
* 0.45 (below) that no longer holds at tt: halved, the run ends one half-code step away (code 64,
* -0.030 mV against 63, +0.295 mV; pending offset_reltol_check).
* xmu 0.45 (ngspice's default 0.5 is the plain trapezoidal rule): a stiff node's error then decays
* by 0.82 a step instead of alternating undamped. Runs stopped at a comparator decision 1.4 ns after
* a CLK edge, beside S2's rise in the phase block ('timestep too small', cause unrecorded: mismatch
* sample 6 at 16.0 us in the clean-clone CI of 38cbd1b; sample 3 at 41.7 us in that of b75c141);
* sample 6's deck runs through with xmu 0.45 or 0.4 and stops with the plain rule or a larger
* chgtol (notes/failures.md). A growing mode (the latch's regeneration) still grows for steps up to
* 1.8 of its time constant. Against the plain rule every code of the CI runs compared is the same
* but tt's, whose null sits at a decision edge (notes/run_time.md).
.option method=trap reltol=1e-3 xmu=0.45
.save v(phi2) v(outp) v(outn) v(srcp) v(srcn) v(clk) v(rst_n) v(done) v(err) v(t0) v(t1) v(t2) v(t3)
+ v(t4) v(t5) v(t6) v(dith) v(cmp) v(xdut.calh) v(xdut.connh) v(xdut.swaph) v(qdd)

.control
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol from its default 7 to 1 for the whole circuit as soon as any XSPICE 'A'
* device is present (here d_cosim and its bridges), unless xtrtol is set: 2.4 times the
* timepoints and 2.1 times the iterations of the same deck without the logic (notes/run_time.md).
* None of the code models here integrates a state, so the analog blocks get the truncation-error
* control that every other bench of the project has. A larger value is not accurate enough under
* gear: at xtrtol = 20 (40 % fewer iterations) the tt run ended on code 61 and 1.52 mV after
* calibration, and 63 and 0.33 mV with reltol halved, against code 64 and 0.04 mV at 7
* (notes/run_time.md).
set xtrtol=7
run
rusage totiter traniter tranpoints
linearize
let outd = v(outp) - v(outn)
let ind = v(srcp) - v(srcn)
let phi2 = v(phi2)
let clk = v(clk)
let rst_n = v(rst_n)
let done = v(done)
let err = v(err)
let calh = v(xdut.calh)
let connh = v(xdut.connh)
let swaph = v(xdut.swaph)
let qdd = v(qdd)
wrdata whole.data phi2 outd ind clk rst_n done err t0 t1 t2 t3 t4 t5 t6 calh connh swaph qdd
echo "simulated: whole circuit (analog blocks as transistors, logic in d_cosim), supplies from 0, 66.5 us"
.endc
.end
