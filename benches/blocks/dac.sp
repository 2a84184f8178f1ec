gailad_dac block bench: clocked transient, span, LSB, dither, common mode, reference, settling
* INTEG1's summing nodes are sources at VCMI = VDD/4; the DAC's net current into each is read
* through them (positive = into the node). P1/P2: 0/VDDH, 10 MHz, 0.5 ns edges, 100 ohm,
* P1 high 2-48 ns, P2 high 52-98 ns. IBIAS: gailad_bias's IB_DAC at the run's corner (R3-1).
* The summing nodes' VCMI sources stand for INTEG1's OTA, which holds them there.
* Bits change on the 100 ns grid (as the logic's CLK), 0.5 ns edges through 100 ohm.
* Segments (1 us each after 10 us of settling at code 64):
*   10-11 code 0 | 11-12 63 | 12-13 64 | 13-14 65 | 14-15 127 | 15-16 64, DITHER = 1
*   16-17 64, DITHER toggling every 100 ns (half code)
* Each figure averages i_p - i_n over 6 whole periods (from 350 ns to 950 ns into the segment:
* every bit and phase edge in the window is whole).
* Convention: i_p - i_n = (2*(code + DITHER) - 128) * I_u (code 64 is exact mid-scale).
* I_ref: the follower M_c's drain current, averaged over whole periods; compared with
* V_ref * C_ref * f_s using C_ref = 85.6 fF (the unit's typical value, 7.5 um square).
* VREF: gailad_bandgap, as the top wires it.

.param tper = 100n
VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd}
VDDH vddh 0 {vddh}
* summing nodes: VCMI sources behind 10 kohm, 1 pF at the DAC's pins (the integrator's charge
* reservoir; it takes each switching spike whole so the averages below are not spike-sampling
* errors; 1.5 nA x 10 kohm = 15 uV of node movement)
VP   iops 0 {vdd/4}
VN   ions 0 {vdd/4}
RSP  iop iops 10k
RSN  ion ions 10k
CSP  iop 0 1p
CSN  ion 0 1p

* IB_DAC from the bias block (its other outputs unloaded)
XB   ib1 ib2 ib3 ibc ibias vocmb vcmib vddb 0 gailad_bias
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}

VPH1 p1s 0 PULSE(0 {vddh} 2n 0.5n 0.5n 45.5n 100n)
VPH2 p2s 0 PULSE(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
RPH1 p1s p1 100
RPH2 p2s p2 100

* code bits: 64 -> 0 (10us) -> 63 (11us) -> 64 (12us) -> 65 (13us) -> 127 (14us) -> 64 (15us on)
VT6 t6s 0 PWL(0 {vdd} 10u {vdd} 10.0005u 0 11u 0 11.0005u 0 12u 0 12.0005u {vdd})
VT5 t5s 0 PWL(0 0 11u 0 11.0005u {vdd} 12u {vdd} 12.0005u 0 14u 0 14.0005u {vdd} 15u {vdd} 15.0005u 0)
VT4 t4s 0 PWL(0 0 11u 0 11.0005u {vdd} 12u {vdd} 12.0005u 0 14u 0 14.0005u {vdd} 15u {vdd} 15.0005u 0)
VT3 t3s 0 PWL(0 0 11u 0 11.0005u {vdd} 12u {vdd} 12.0005u 0 14u 0 14.0005u {vdd} 15u {vdd} 15.0005u 0)
VT2 t2s 0 PWL(0 0 11u 0 11.0005u {vdd} 12u {vdd} 12.0005u 0 14u 0 14.0005u {vdd} 15u {vdd} 15.0005u 0)
VT1 t1s 0 PWL(0 0 11u 0 11.0005u {vdd} 12u {vdd} 12.0005u 0 14u 0 14.0005u {vdd} 15u {vdd} 15.0005u 0)
VT0 t0s 0 PWL(0 0 11u 0 11.0005u {vdd} 12u {vdd} 12.0005u 0 13u 0 13.0005u {vdd} 14u {vdd} 15u {vdd} 15.0005u 0)
* DITHER: 1 during 15-16 us, then toggling each 100 ns (high 16.0-16.1, 16.2-16.3, ...)
VDI dis 0 PULSE(0 {vdd} 15u 0.5n 0.5n 999.5n 2000n)
VDT dts 0 PULSE(0 {vdd} 16u 0.5n 0.5n 99.5n 200n)
BDI dsum 0 V = v(dis) + v(dts)*(time < 17u ? 1 : 0)
RT6 t6s t6 100
RT5 t5s t5 100
RT4 t4s t4 100
RT3 t3s t3 100
RT2 t2s t2 100
RT1 t1s t1 100
RT0 t0s t0 100
RDI dsum dith 100

* the bandgap on its own supply, ramped from 0 (it starts itself), so idd_ua is the DAC's alone
VDDG vddg 0 PWL(0 0 1u {vdd})
XBG  vref vddg 0 gailad_bandgap
XDUT t0 t1 t2 t3 t4 t5 t6 dith iop ion ibias vref p1 p2 vdd vddh 0 gailad_dac

.save v(vdd) v(vref) v(xdut.x) i(VP) i(VN) i(VDD) @n.xdut.xcore.xmc.nsg13_lv_nmos[ids]
.tran 0.5n 17u

.control
run
let ip = i(VP)
let in = i(VN)
let idiff = ip - in
let icm = (ip + in)/2
let iref = @n.xdut.xcore.xmc.nsg13_lv_nmos[ids]
let nfail = 0
* segment averages over the last 600 ns (6 whole periods) of each 1 us segment
let seg = vector(7)
let k = 0
while k lt 7
  let t2 = 11u + k*1u - 50n
  let t1 = t2 - 600n
  let a = -1e9
  meas tran a AVG idiff FROM=$&t1 TO=$&t2
  if a lt -1e8
    let nfail = nfail + 1
  end
  let seg[k] = a*1e9
  let k = k + 1
end
let i0 = seg[0]
let i63 = seg[1]
let i64 = seg[2]
let i65 = seg[3]
let i127 = seg[4]
let i64d = seg[5]
let i64t = seg[6]
let span_na = (i127 - i0)/2
let lsb_na = (i65 - i63)/2
let lsb_63_64_na = i64 - i63
let lsb_64_65_na = i65 - i64
let dither_step_na = i64d - i64
let dither_half_na = i64t - i64
* I_u from the whole span: 254 I_u from code 0 to 127
let iu_na = (i127 - i0)/254
let lsb_err_pct = 100*(lsb_na/(2*iu_na) - 1)
* output equivalents in INTEG1 ((1 - C_u/(2 C1)) R_eq/2 = 0.844/(2 C_u f_s), design/ladder.py,
* C_u = 5 x 85.6 fF)
let rh = 0.84375/(2*5*85.6e-15*1e7)
let span_mv = span_na*1e-9*rh*1e3
let lsb_mv = lsb_na*1e-9*rh*1e3
* common mode at mid-code (net into each node) and the supply
let cm = -1e9
let idd = -1e9
meas tran cm AVG icm FROM=12.4u TO=13u
meas tran idd AVG i(VDD) FROM=12.4u TO=13u
let cm_na = cm*1e9
let idd_ua = -idd*1e6
* reference: I_ref over whole periods against V_ref * C_ref * f_s
let ir = -1
let vr = -1
let vx = -1
meas tran ir AVG iref FROM=12u TO=13u
meas tran vr AVG v(vref) FROM=12u TO=13u
meas tran vx AVG v(xdut.x) FROM=12u TO=13u
let iref_na = ir*1e9
let iref_ideal_na = vr*85.6e-15*1e7*1e9
let iref_err_pct = 100*(iref_na/iref_ideal_na - 1)
let vref_v = vr
let vx_err_mv = (vx - vr)*1e3
* servo settling: per-period averages of I_ref from t = 0; the last period whose average is
* more than 1% from the final value
let tset = 0
let j = 0
while j lt 100
  let ta = j*100n
  let tb = ta + 100n
  let aj = -1
  meas tran aj AVG iref FROM=$&ta TO=$&tb
  if abs(aj - ir) gt 0.01*ir
    let tset = tb
  end
  let j = j + 1
end
let servo_settle_us = tset*1e6
if nfail gt 0
  echo "ERROR: $&nfail segment measures failed"
  quit 1
end
if (ir le 0) or (vr le 0)
  echo "ERROR: reference measures failed"
  quit 1
end
if tset ge 9.9u
  echo "ERROR: servo not settled within 10 us"
  quit 1
end
echo "i_code0_na = $&i0"
echo "i_code63_na = $&i63"
echo "i_code64_na = $&i64"
echo "i_code65_na = $&i65"
echo "i_code127_na = $&i127"
echo "span_na = $&span_na"
echo "span_mv = $&span_mv"
echo "lsb_na = $&lsb_na"
echo "lsb_63_64_na = $&lsb_63_64_na"
echo "lsb_64_65_na = $&lsb_64_65_na"
echo "lsb_err_pct = $&lsb_err_pct"
echo "lsb_mv = $&lsb_mv"
echo "dither_step_na = $&dither_step_na"
echo "dither_half_na = $&dither_half_na"
echo "cm_na = $&cm_na"
echo "vref_v = $&vref_v"
echo "vx_err_mv = $&vx_err_mv"
echo "iref_na = $&iref_na"
echo "iref_ideal_na = $&iref_ideal_na"
echo "iref_err_pct = $&iref_err_pct"
echo "servo_settle_us = $&servo_settle_us"
echo "idd_ua = $&idd_ua"
.endc
.end
