gailad model bench, transistor side: the whole analog filter at 500 kHz (DR-8)
* A cut of benches/ac.sp with only its 500 kHz tone: the same sources, loads and timeline start.
* benches/model.py writes this body after the corner's header, signoff's cell netlist (the leaf
* blocks and the drawn INTEG1's extraction) and the top with INTEG2 and INTEG3 (cells/, as
* schematics); it reads model_filter.data and measures the gain at 500 kHz on OUT sampled at the
* end of phi2 (benches/model_measure.py), over t_m0..t_m1: two whole periods of the tone, from
* 5 us after the clocks start (the filter's slowest pole, 0.64 us, has decayed by e^-7.8).
* Trim at mid-code (64), no dither; CAL, CONN, SWAP, CMP_EN low. Input through 1 kohm per side,
* output loaded with 1 pF per side. Supplies ramp from 0 in 1 us, clocks from 1 us.

.param t_clk=1u f_b=500k a_b=0.15 t_m0=6u t_m1=10u t_stop=10u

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

* differential 500 kHz tone around VDD/2 through 1 kohm per side
bsd srcd 0 v = {a_b}*sin(2*pi*{f_b}*(time-{t_clk}))*u(time-{t_clk})
bsp srcp 0 v = v(vdd)/2 + v(srcd)/2
bsn srcn 0 v = v(vdd)/2 - v(srcd)/2
rinp srcp inp 1k
rinn srcn inn 1k

* trim at mid-code: T6 follows VDD through its ramp, as in benches/ac.sp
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
cloadp outp 0 1p
cloadn outn 0 1p
ccmp cmp 0 5f

* integration as in benches/ac.sp: uic (supplies from 0) and the configuration's trapezoidal rule at
* reltol 2e-3. Gear at reltol 1e-3 ran here before (gear at 2e-3 had stopped in the supply ramp at
* ss_cold): it took 79,035 to 80,377 iterations for the 10 us at the three corners and read the
* filter 0.005 to 0.051 dB apart from the model; the trapezoidal rule takes 44,885 to 47,856 and
* reads it 0.0005 to 0.0015 dB apart (notes/run_time.md)
.tran 1n {t_stop} 0 10n uic
.save v(phi2) v(outp) v(outn) v(srcp) v(srcn)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints
linearize v(phi2) v(outp) v(outn) v(srcp) v(srcn)
let outd = v(outp) - v(outn)
let ind = v(srcp) - v(srcn)
let phi2 = v(phi2)
wrdata model_filter.data phi2 outd ind
echo "simulated: whole analog filter (transistors), trim code 64, supplies from 0, 10 us transient"
.endc
