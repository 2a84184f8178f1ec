gailad ac bench: the whole analog filter, trim held at mid-code; DC gain and three tones
* Prints the gains measured on OUT sampled at the end of phi2 (benches/measure.py ac runs after
* the deck): gain_100k_err_db, gain_500k_err_db, atten_2mhz_db against design/ladder.py; and the
* overload segment's figures (below).
* Timeline: supplies ramp 0..1 us, clocks from 1 us. Segment A: +50 mV differential DC with a
* 500 kHz tone; segment B from t_c: -50 mV DC with 100 kHz and 2 MHz together (2 MHz is the 20th
* harmonic of 100 kHz: nothing falls on either bin). Each segment settles 5 us (50 cycles) before
* its window; every window holds whole periods of every tone in it, so the window's mean is the
* DC response and each single-bin DFT rejects DC and the other tone. DC gain = difference of the
* two means over the difference of the two input means. Peak input 0.3 V differential (full
* scale). Input through 1 kohm per side, output loaded with 1 pF per side.
* Overload (R3-2, DR-18), a tail segment (no second start-up; costed in notes/run_time.md): from
* t_o0 a tone of a_o = 1 V peak differential (2 Vpp, 3.3 times full scale) at f_o = 550 kHz, near
* V1's peak gain (0.855 at 547 kHz: 0.43 V a side, beyond every OTA's +-0.3 V linear swing), for
* 5 us to t_o1, then zero input to t_stop. benches/measure.py prints each OTA's peak output swing
* per side about VOCM (swing_ota1_v .. swing_ota3_v) over the segment, and recover_us, the time
* from t_o1 to the sample of OUT (end of phi2) from which it stays within 1 mV of its settled
* value (the mean of its last microsecond); no recover_us unless some OTA left its linear range.
* design/ladder.py gives the ideal ladder's linear settling for the same stimulus (3.80 us).

.include cells/gailad.sp

.param t_clk=1u
.param a_dc1=0.05 a_dc2=-0.05
.param f_b=500k a_b=0.15 t_a_m0=6u t_a_m1=10u
.param t_c=10u f_c1=100k a_c1=0.1 f_c2=2Meg a_c2=0.15 t_c_m0=15u t_c_m1=25u
.param t_o0=25u f_o=550k a_o=1.0 t_o1=30u
.param t_stop=37u

* supplies from zero
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh})
vvss vss 0 0

* PHI1 high 2..48 ns, PHI2 52..98 ns, 0.5 ns edges; CLK rises at the period's start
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

* differential input around VDD/2 through 1 kohm per side
bsd srcd 0 v = ({a_dc1} + {a_b}*sin(2*pi*{f_b}*(time-{t_clk})))*(1-u(time-{t_c}))
+ + ({a_dc2} + {a_c1}*sin(2*pi*{f_c1}*(time-{t_c})) + {a_c2}*sin(2*pi*{f_c2}*(time-{t_c})))*u(time-{t_c})*(1-u(time-{t_o0}))
+ + {a_o}*sin(2*pi*{f_o}*(time-{t_o0}))*u(time-{t_o0})*(1-u(time-{t_o1}))
bsp srcp 0 v = v(vdd)/2 + v(srcd)/2
bsn srcn 0 v = v(vdd)/2 - v(srcd)/2
rinp srcp inp 1k
rinn srcn inn 1k

* trim at mid-code (64), no dither; CAL, CONN, SWAP, CMP_EN low (normal operation)
* T6 high follows VDD through its ramp, as the logic's output would (a fixed 1.2 V on a gate whose
* supply starts at 0 V stopped the run in the ramp with uic: "timestep too small" at 0.62 us)
vt6 t6 0 pwl(0 0 1u {vdd})
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vdi dith 0 0
vcal cal 0 0
vcon conn 0 0
vswp swap 0 0
vcen cmpen 0 0

xdut inp inn outp outn phi1 phi2 clk t0 t1 t2 t3 t4 t5 t6 dith cal conn swap cmpen cmp vdd vddh vss gailad
* the next stage: 1 pF per side
cloadp outp 0 1p
cloadn outn 0 1p
ccmp cmp 0 5f

* internal steps up to 10 ns between edges; `linearize` puts the saved vectors on a 1 ns grid.
* uic: the supplies start at 0 V, so the all-zero state is the true initial state (no operating
* point is searched, so none can silently fall back to a transient one).
.tran 1n {t_stop} 0 10n uic
* The trapezoidal rule (the configuration's method), as in the whole bench. Gear ran here from
* revision 2 on, when the trapezoidal rule stopped in the supply ramp at ss_cold; with revision 3's
* OTA, bias and drawn cells gear stopped there instead ('timestep too small' at 0.753 us, trouble
* with node phi1), and the trapezoidal rule ran through at every corner, at tt with 31 % fewer
* iterations than gear (176,184 against 256,018). Its gains agree with a run at reltol 1e-3 within
* 0.0013 dB; gear's read 0.035 dB higher at 500 kHz and 0.14 dB less attenuation at 2 MHz
* (notes/run_time.md)
.save v(phi2) v(outp) v(outn) v(srcp) v(srcn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vocm)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints
linearize v(phi2) v(outp) v(outn) v(srcp) v(srcn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.vocm)
let outd = v(outp) - v(outn)
let ind = v(srcp) - v(srcn)
let outcm = (v(outp) + v(outn))/2
let phi2 = v(phi2)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let v2p = v(xdut.v2p)
let v2n = v(xdut.v2n)
let v3p = v(outp)
let v3n = v(outn)
let vocm = v(xdut.vocm)
wrdata ac.data phi2 outd ind outcm v1p v1n v2p v2n v3p v3n vocm
echo "simulated: whole analog filter (transistors), trim code 64, supplies from 0, 37 us transient (overload tail from 25 us)"
.endc
.end
