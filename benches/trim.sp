gailad trim bench: bandgap, trim DAC and its SC reference into INTEG1's summing nodes held at VCMI
* The IP side is gailad_bandgap (V_ref) and gailad_dac (cells, servo, SC reference) as the top wires
* them. The bench side: INTEG1's summing nodes are sources at VCMI = VDD/4 (INTEG1's OTA holds them
* there), each behind 10 kohm with 1 pF at the DAC's pins (the integrator's charge reservoir, so
* the averages are not spike samples); the DAC's net current into each node is read through them
* (positive = into the node). IBIAS: gailad_bias's IB_DAC on the same VDD, at the run's corner
* (R3-1: 2 uA at tt, about 1.24 uA at ss_cold and 3.1 uA at ff_hot); the summing nodes' VCMI
* stands for INTEG1's OTA, which holds them there, not for the bias block's divider. P1/P2:
* 0/VDDH, 10 MHz, 0.5 ns edges, 100 ohm, P1 high 2-48 ns, P2 high 52-98 ns. Bits change on the
* 100 ns grid, 0.5 ns edges through 100 ohm.
*
* VDD ramps from 0 to 1.08 V in 1 us (the bandgap starts itself), then is stepped to 1.32 V and back
* with a full code held, as a supply change after DONE would find it:
*    0-20 us  1.08 V, code 64 (start-up)
*   20-21     code 0       21-22 code 64       22-23 code 127
*   23-24     VDD 1.08 -> 1.32 V in 1 us, code 127 held; 29-30 code 127 (settled)
*   30-31     code 64      31-32 code 0
*   32-33     VDD 1.32 -> 1.08 V in 1 us, code 0 held; 38-39 code 0 (settled)
* Each figure averages i_p - i_n over the last 600 ns less 50 ns of its segment (6 whole periods).
* A unit capacitor of the integrators' square (XCU, as C_ref in gailad_dac) is ramped by 1 V in
* 1 us: its current gives C_unit at this corner, so benches/trim.py refers the currents to OUT with
* C_u = 5 C_unit and design/ladder.py's transresistance (1 - C_u/(2 C1)) / (2 f_s C_u).
* Prints (nA, V, fF): i_c0_lo_na, i_c64_lo_na, i_c127_lo_na (1.08 V, before the step), i_c127_hi_na
* (1.32 V, 29-30 us), i_c127_early_na (the same one microsecond earlier: settling), i_c64_hi_na,
* i_c0_hi_na (1.32 V), i_c0_step_na (1.08 V after the step back), vref_lo_v, vref_hi_v, c_unit_ff,
* and the servo's V(X) and I_ref at each supply (vx_lo_v, vx_hi_v, iref_lo_na, iref_hi_na);
* nothing if a measure fails.

VDD  vdd  0 PWL(0 0 1u 1.08 23u 1.08 24u 1.32 32u 1.32 33u 1.08)
VDDB vddb 0 {vdd}
VDDH vddh 0 {vddh}

* ---- the IP: bandgap and trim DAC, wired as in the top
XBG  vref vdd 0 gailad_bandgap
XDAC t0 t1 t2 t3 t4 t5 t6 0 iop ion ibias vref p1 p2 vdd vddh 0 gailad_dac
Xwv  vref 0 cparasitic c=10f

* ---- bench side
* INTEG1's summing nodes at VCMI = VDD/4 (the bias block's divider follows VDD)
BCM  vcms 0 V = v(vdd)/4
VP   iops vcms 0
VN   ions vcms 0
RSP  iops iop 10k
RSN  ions ion 10k
CSP  iop 0 1p
CSN  ion 0 1p
* IB_DAC from the bias block (its other outputs unloaded), on VDD as in the chip
XB   ib1 ib2 ib3 ibc ibias vocmb vcmib vdd 0 gailad_bias
* phases
VPH1 p1s 0 PULSE(0 {vddh} 2n 0.5n 0.5n 45.5n 100n)
VPH2 p2s 0 PULSE(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
RPH1 p1s p1 100
RPH2 p2s p2 100
* code: T6 alone high is 64; all low is 0; all high is 127. Logic levels follow VDD (0/VDD).
* b6: high in 0-20, 21-22, 22-30 (127), 30-31; low in 20-21 and 31-39
* b0..b5: high only for code 127 (22-30)
BT6  t6s 0 V = ((time < 20e-6) || ((time >= 21e-6) && (time < 31e-6))) ? v(vdd) : 0
BTL  tls 0 V = ((time >= 22e-6) && (time < 30e-6)) ? v(vdd) : 0
RT6  t6s t6 100
RT5  tls t5 100
RT4  tls t4 100
RT3  tls t3 100
RT2  tls t2 100
RT1  tls t1 100
RT0  tls t0 100
CT6  t6 0 5f
CTL  t0 0 5f
* unit capacitor probe: the integrators' unit square, ramped 0 -> 1 V over 1 us from 2 us
VCU  cus 0 PWL(0 0 2u 0 3u 1)
VCUM cus cut 0
XCU  cut 0 cap_cmim w=7.5u l=7.5u

.save v(vdd) v(vref) i(VP) i(VN) i(VCUM) v(xdac.x) @n.xdac.xcore.xmc.nsg13_lv_nmos[ids]
.tran 0.5n 39u

.control
run
let idiff = i(VP) - i(VN)
let nfail = 0
* segment ends (s): the averaging window is [end - 650 ns, end - 50 ns]
let ends = vector(8)
let ends[0] = 21u
let ends[1] = 22u
let ends[2] = 23u
let ends[3] = 30u
let ends[4] = 31u
let ends[5] = 32u
let ends[6] = 39u
let ends[7] = 29u
let seg = vector(8)
let k = 0
while k lt 8
  let t2 = ends[k] - 50n
  let t1 = t2 - 600n
  let a = -1e9
  meas tran a AVG idiff FROM=$&t1 TO=$&t2
  if a lt -1e8
    let nfail = nfail + 1
  end
  let seg[k] = a*1e9
  let k = k + 1
end
* V_ref at each supply, the unit capacitor
let vl = -1
let vh = -1
let icu = -1
meas tran vl AVG v(vref) FROM=21u TO=23u
meas tran vh AVG v(vref) FROM=29u TO=31u
meas tran icu AVG i(VCUM) FROM=2.2u TO=2.8u
* the servo: V(X) and I_ref (the follower's drain current) over whole periods, at each supply
let iref = @n.xdac.xcore.xmc.nsg13_lv_nmos[ids]
let xl = -1
let xh = -1
let rl = -1
let rh = -1
meas tran xl AVG v(xdac.x) FROM=21u TO=23u
meas tran xh AVG v(xdac.x) FROM=29u TO=31u
meas tran rl AVG iref FROM=21u TO=23u
meas tran rh AVG iref FROM=29u TO=31u
if nfail gt 0
  echo "ERROR: $&nfail segment measures failed"
  quit 1
end
if (vl le 0) or (vh le 0) or (icu le 0) or (xl le 0) or (xh le 0) or (rl le 0) or (rh le 0)
  echo "ERROR: V_ref or unit-capacitor measures failed"
  quit 1
end
let i_c0_lo_na = seg[0]
let i_c64_lo_na = seg[1]
let i_c127_lo_na = seg[2]
let i_c127_hi_na = seg[3]
let i_c64_hi_na = seg[4]
let i_c0_hi_na = seg[5]
let i_c0_step_na = seg[6]
let i_c127_early_na = seg[7]
let vref_lo_v = vl
let vref_hi_v = vh
* C = i / (dV/dt), 1 V in 1 us
let c_unit_ff = icu*1e-6*1e15
echo "i_c0_lo_na = $&i_c0_lo_na"
echo "i_c64_lo_na = $&i_c64_lo_na"
echo "i_c127_lo_na = $&i_c127_lo_na"
echo "i_c0_hi_na = $&i_c0_hi_na"
echo "i_c64_hi_na = $&i_c64_hi_na"
echo "i_c127_hi_na = $&i_c127_hi_na"
echo "i_c127_early_na = $&i_c127_early_na"
echo "i_c0_step_na = $&i_c0_step_na"
echo "vref_lo_v = $&vref_lo_v"
echo "vref_hi_v = $&vref_hi_v"
echo "c_unit_ff = $&c_unit_ff"
let vx_lo_v = xl
let vx_hi_v = xh
let iref_lo_na = rl*1e9
let iref_hi_na = rh*1e9
echo "vx_lo_v = $&vx_lo_v"
echo "vx_hi_v = $&vx_hi_v"
echo "iref_lo_na = $&iref_lo_na"
echo "iref_hi_na = $&iref_hi_na"
.endc
.end
