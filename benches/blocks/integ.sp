gailad integrators bench: the three-integrator chain clocked, charge-transfer steps, DC, CAL, tones
* INTEG1 -> INTEG2 -> INTEG3 with the ladder's feedback, as in the filter; OUT (INTEG3) drives
* 1 pF per side and the comparator's input (10 fF). Phases: 0/VDDH, 0.5 ns edges, 100 ohm,
* P1 high 2.5-48 ns, P2 52.5-98 ns, P1D/P2D fall 1 ns after P1/P2. Input: 1 kohm per side, CM VDD/2.
* Bias (R3-1): gailad_bias at the run's corner sinks each IBIAS (10 uA at tt, about 6.2 uA at
* ss_cold and 15.5 uA at ff_hot) and gives VOCM and VCMI, as in the chip; the input's CM (VDD/2)
* comes from the driver. The deck prints no figure unless the bias currents sit in the bias
* block's design range (10 uA -50 % .. +70 %).
* Sequence:
*   0-1 us      input 0: the CMFBs settle from their start values
*   1.01 us     input steps to vin = 0.1 V differential. The first transfers give the ratios:
*               V1 after one phi1 = a1*vin; V2 after the next phi2 = a2*V1; V3 after the next
*               phi1 = a3*(V2 - V3) (delay-free damping), a1 = a3 = 5/16, a2 = 5/32.
*   4.997 us    settled: DC gain V3/vin (design 0.5, -6.02 dB), and V1, V2 (both vin/2)
*   5.01-8.01   CALH = 1: INTEG1's input branch samples VOCM, OUT returns to 0
*   8.01 us     CAL released; tones of 30 mV per side (60 mV differential) at 100 kHz, 500 kHz
*               and 2 MHz on top of the DC input
*   12-22 us    OUT and the input sampled at the end of phi2 (k*100 ns + 97 ns), single-bin DFT
*               over these 100 samples (whole periods of all three tones); the design value is
*               the z-domain response of the drawn ratios from the charge equations:
*               H = a3/D3 * (a1 a2/D1) / ((1 - 1/z) + a1 a2/D1 + a2 a3/D3),
*               D1 = z - 1 + a1, D3 = z(1 + a3) - 1 (-6.017, -8.993, -40.13 dB).
* Prints: a1_meas, a2_meas, a3_meas (and a1_err_pct, a2_err_pct, a3_err_pct against 5/16, 5/32,
* 5/16), dc_gain_db, dc_gain_err_db, v1_ratio, v2_ratio (V1/vin, V2/vin: 0.5 each),
* cal_out_mv (OUT after 30 cycles of CAL), gain_100k_db, gain_500k_db, gain_2m_db and their
* errors against the design value (..._err_db), atten_2mhz_db (DC gain - gain at 2 MHz),
* cm_err_mv (the three outputs' worst CM - VOCM), idd_ua (the three OTAs and the bias block).

.include cells/gailad_integ1.sp
.include cells/gailad_integ2.sp
.include cells/gailad_integ3.sp
.param vocm={vdd/2} vcmi={vdd/4} vin=0.1 tstep=1010n tcal=5010n tcal2=8010n ttone=8010n va=0.03

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
* the bias block: three OTA sinks (ammeters in their lines), VOCM, VCMI; IB_COMP, IB_DAC unloaded
XB   ib1m ib2m ib3m ibc ibd vocm vcmi vdd 0 gailad_bias
VMB1 ib1 ib1m 0
VMB2 ib2 ib2m 0
VMB3 ib3 ib3m 0
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}

* phases through 100 ohm
VP1  p1s  0 pulse(0 {vddh} 2n  0.5n 0.5n 45.5n 100n)
VP1D p1ds 0 pulse(0 {vddh} 2n  0.5n 0.5n 46.5n 100n)
VP2  p2s  0 pulse(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
VP2D p2ds 0 pulse(0 {vddh} 52n 0.5n 0.5n 46.5n 100n)
RP1  p1s  p1  100
RP1D p1ds p1d 100
RP2  p2s  p2  100
RP2D p2ds p2d 100
* CAL from tcal to tcal2 (CALH high, CALBH low), 0.5 ns edges, 100 ohm
VCAL  calhs  0 pwl(0 0 {tcal} 0 {tcal+0.5n} {vddh} {tcal2} {vddh} {tcal2+0.5n} 0)
VCALB calbhs 0 pwl(0 {vddh} {tcal} {vddh} {tcal+0.5n} 0 {tcal2} 0 {tcal2+0.5n} {vddh})
RCAL  calhs  calh  100
RCALB calbhs calbh 100

* input: DC step of vin at tstep, then three tones from ttone; 1 kohm per side
VINP ip0 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+0.5n} {vdd/2+vin/2})
VINN in0 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+0.5n} {vdd/2-vin/2})
VTP1 ip1 ip0 sin(0 {va} 100k {ttone})
VTP2 ip2 ip1 sin(0 {va} 500k {ttone})
VTP3 inps ip2 sin(0 {va} 2meg {ttone})
VTN1 in1 in0 sin(0 {-va} 100k {ttone})
VTN2 in2 in1 sin(0 {-va} 500k {ttone})
VTN3 inns in2 sin(0 {-va} 2meg {ttone})
RINP inps inp 1k
RINN inns inn 1k

XI1 inp inn v2p v2n v1p v1n sump sumn calh calbh vocm vcmi ib1 p1 p1d p2 p2d vdd vddh 0 gailad_integ1
XI2 v1p v1n outp outn v2p v2n vocm vcmi ib2 p1 p1d p2 p2d vdd vddh 0 gailad_integ2
XI3 v2p v2n outp outn vocm vcmi ib3 p1 p1d p2 p2d vdd vddh 0 gailad_integ3
* OUT load: 1 pF per side and the comparator's input
CLP outp 0 1p
CLN outn 0 1p
XWCP outp 0 cparasitic c=10f
XWCN outn 0 cparasitic c=10f

* start values (every switch is open at t = 0): outputs at VOCM, summing nodes and top plates at
* VCMI, CMFB nodes near VBN; 1 Tohm from every node to ground gives the other plates a DC level
.option rshunt=1e12
.ic v(v1p)={vocm} v(v1n)={vocm} v(v2p)={vocm} v(v2n)={vocm} v(outp)={vocm} v(outn)={vocm}
.ic v(sump)={vcmi} v(sumn)={vcmi} v(xi2.sump)={vcmi} v(xi2.sumn)={vcmi} v(xi3.sump)={vcmi} v(xi3.sumn)={vcmi}
.ic v(xi1.xn.tpp)={vcmi} v(xi1.xn.tpn)={vcmi} v(xi2.xn.tpp)={vcmi} v(xi2.xn.tpn)={vcmi} v(xi3.xn.tpp)={vcmi} v(xi3.xn.tpn)={vcmi}
.param vct0={0.376 - 0.39*(vdd - 1.2)}
.ic v(xi1.xota.vctrl)={vct0} v(xi2.xota.vctrl)={vct0} v(xi3.xota.vctrl)={vct0}
* the sampling capacitors' bottom plates and the CMFB plates at their running levels: left at 0 V
* by the operating point, their first connection kicks the bias block's VCMI and VOCM dividers
* (notes/failures.md)
.ic v(xi1.xn.bip)={vocm} v(xi1.xn.bin)={vocm} v(xi1.xn.bfp)={vocm} v(xi1.xn.bfn)={vocm} v(xi1.xn.bvp)={vocm} v(xi1.xn.bvn)={vocm}
.ic v(xi2.xn.bap)={vocm} v(xi2.xn.ban)={vocm} v(xi2.xn.bbp)={vocm} v(xi2.xn.bbn)={vocm}
.ic v(xi3.xn.bap)={vocm} v(xi3.xn.ban)={vocm} v(xi3.xn.bdp)={vocm} v(xi3.xn.bdn)={vocm}
.ic v(xi1.xota.x0.ap)={vocm} v(xi1.xota.x0.an)={vocm} v(xi1.xota.x0.bp)={vct0} v(xi1.xota.x0.bn)={vct0}
.ic v(xi2.xota.x0.ap)={vocm} v(xi2.xota.x0.an)={vocm} v(xi2.xota.x0.bp)={vct0} v(xi2.xota.x0.bn)={vct0}
.ic v(xi3.xota.x0.ap)={vocm} v(xi3.xota.x0.an)={vocm} v(xi3.xota.x0.bp)={vct0} v(xi3.xota.x0.bn)={vct0}

.save v(v1p) v(v1n) v(v2p) v(v2n) v(outp) v(outn) v(inp) v(inn) i(vdd) v(vocm) i(vmb1) i(vmb2) i(vmb3)

.control
tran 0.5n 22000n
let d1 = v(v1p) - v(v1n)
let d2 = v(v2p) - v(v2n)
let d3 = v(outp) - v(outn)
let di = v(inp) - v(inn)
* ---- steps
meas tran ib find di at=1097n
meas tran v1a find d1 at=1047n
meas tran v1b find d1 at=1147n
meas tran v2a find d2 at=1097n
meas tran v2b find d2 at=1197n
meas tran v3a find d3 at=1147n
meas tran v3b find d3 at=1247n
let a1m = (v1b - v1a)/ib
let a2m = (v2b - v2a)/v1b
let a3m = (v3b - v3a)/(v2b - v3b)
let a1e = (a1m/(5/16) - 1)*100
let a2e = (a2m/(5/32) - 1)*100
let a3e = (a3m/(5/16) - 1)*100
* ---- DC gain from two DC levels (0 before the step, vin after)
meas tran i0 find di at=997n
meas tran o0 find d3 at=997n
meas tran i1 find di at=4997n
meas tran o1 find d3 at=4997n
meas tran w1 find d1 at=4947n
meas tran w2 find d2 at=4997n
meas tran w10 find d1 at=947n
meas tran w20 find d2 at=997n
let g0 = (o1 - o0)/(i1 - i0)
let dcg = db(g0)
let dcge = dcg - db(0.5)
let r1 = (w1 - w10)/(i1 - i0)
let r2 = (w2 - w20)/(i1 - i0)
* ---- CAL: OUT back at ~0 after 30 cycles
meas tran ocal find d3 at=7997n
let calmv = ocal*1000
* ---- output CM (end of phi2, before the tones), supply
meas tran c1 find v(v1p) at=4997n
meas tran c1n find v(v1n) at=4997n
meas tran c2 find v(v2p) at=4947n
meas tran c2n find v(v2n) at=4947n
meas tran c3 find v(outp) at=4997n
meas tran c3n find v(outn) at=4997n
meas tran vocmv find v(vocm) at=4997n
let e1 = abs((c1 + c1n)/2 - vocmv)
let e2 = abs((c2 + c2n)/2 - vocmv)
let e3 = abs((c3 + c3n)/2 - vocmv)
let cme = max(e1, max(e2, e3))*1000
meas tran iavg avg i(vdd) from=4000n to=5000n
let idd = -iavg*1e6
set a1m = "$&a1m"
set a2m = "$&a2m"
set a3m = "$&a3m"
set a1e = "$&a1e"
set a2e = "$&a2e"
set a3e = "$&a3e"
set dcg = "$&dcg"
set dcge = "$&dcge"
set r1 = "$&r1"
set r2 = "$&r2"
set calmv = "$&calmv"
set cme = "$&cme"
set idd = "$&idd"
echo "steps: vin $&ib, V1 $&v1a -> $&v1b, V2 $&v2a -> $&v2b, V3 $&v3a -> $&v3b"
echo "DC: vin $&i0 -> $&i1, OUT $&o0 -> $&o1"
* ---- tones: single-bin DFT of OUT and of the input over 100 samples at the end of phi2
let f = vector(3)
let f[0] = 100k
let f[1] = 500k
let f[2] = 2meg
let yr = vector(3)*0
let yi = vector(3)*0
let xr = vector(3)*0
let xi = vector(3)*0
let k = 0
while k < 100
  let tk = 12097n + k*100n
  meas tran yk find d3 at=$&tk
  meas tran xk find di at=$&tk
  let yr = yr + yk*cos(2*pi*f*tk)
  let yi = yi - yk*sin(2*pi*f*tk)
  let xr = xr + xk*cos(2*pi*f*tk)
  let xi = xi - xk*sin(2*pi*f*tk)
  let k = k + 1
end
let gm = db(sqrt(yr^2 + yi^2)/sqrt(xr^2 + xi^2))
* design: z-domain response of the drawn ratios
let a1 = 5/16
let a2 = 5/32
let a3 = 5/16
let w = 2*pi*f*100n
let zr = cos(w)
let zi = sin(w)
let gd = vector(3)
let n = 0
while n < 3
  let z = zr[n] + j(zi[n])
  let dd1 = z - 1 + a1
  let dd3 = z*(1 + a3) - 1
  let h = (a3/dd3)*(a1*a2/dd1)/((1 - 1/z) + a1*a2/dd1 + a2*a3/dd3)
  let gd[n] = db(mag(h))
  let n = n + 1
end
let ge = gm - gd
let att = $dcg - gm[2]
let g1 = gm[0]
let g2 = gm[1]
let g3 = gm[2]
let gerr1 = ge[0]
let gerr2 = ge[1]
let gerr3 = ge[2]
let ok = 1
let ibo = i(vmb1)[0]*1e6
echo "bias: OTA IBIAS $&ibo uA at the operating point"
if (ibo lt 5) or (ibo gt 17)
  let ok = 0
end
if abs(ib - 0.1) > 5m
  let ok = 0
end
if abs(v1a) > 1m
  let ok = 0
end
echo "tones: measured $&gm dB, design $&gd dB"
if ok = 1
  echo "a1_meas = $a1m"
  echo "a2_meas = $a2m"
  echo "a3_meas = $a3m"
  echo "a1_err_pct = $a1e"
  echo "a2_err_pct = $a2e"
  echo "a3_err_pct = $a3e"
  echo "dc_gain_db = $dcg"
  echo "dc_gain_err_db = $dcge"
  echo "v1_ratio = $r1"
  echo "v2_ratio = $r2"
  echo "cal_out_mv = $calmv"
  echo "gain_100k_db = $&g1"
  echo "gain_500k_db = $&g2"
  echo "gain_2m_db = $&g3"
  echo "gain_100k_err_db = $&gerr1"
  echo "gain_500k_err_db = $&gerr2"
  echo "gain_2m_err_db = $&gerr3"
  echo "atten_2mhz_db = $&att"
  echo "cm_err_mv = $cme"
  echo "idd_ua = $idd"
else
  echo "FAIL: bias, input or the state before the step out of range"
end
.endc
.end
