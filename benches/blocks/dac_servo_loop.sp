gailad_dac reference servo: loop gain (.ac, Middlebrook voltage injection) and its operating point
*  A: the block itself (gailad_dac), clocked: P1/P2 0/VDDH, 10 MHz, 0.5 ns edges, 100 ohm. I_ref is
*     the follower M_c's drain current, I_ref and V(X) averaged over whole periods.
*  B: for .ac, the SC resistor replaced by its equivalent resistance R = 1/(C_ref f_s), C_ref taken
*     from A as I_ref / (V(X) f_s) (the unit with its switch and wire parasitics at this corner);
*     with frozen clocks the SC would pass no current and leave the follower nearly off.
*     The loop is broken between XS (follower source, load) and XA (servo input, a gate: infinite
*     impedance, so voltage injection alone is exact). T = -v(XS)/v(XA).
* The deck fails (prints no loop figure) unless B's I_ref (read through an ammeter in series with R)
* is within 5% of A's.
* Code 64 (T6 = 1) on both; summing nodes at VDD/4 (INTEG1's OTA holds them there). IBIAS of each
* from gailad_bias's IB_DAC at the run's corner (R3-1), one bias block for A, one for B.

VDD  vdd  0 {vdd}
VDDB vddb 0 {vdd}
VDDH vddh 0 {vddh}
VCM  vcmi 0 {vdd/4}
XBA  ia1 ia2 ia3 iac iba vocma vcmia vddb 0 gailad_bias
XBB  ib1 ib2 ib3 ibc ibb vocmb vcmib vddb 0 gailad_bias
.nodeset v(xba.vgn)=0.46 v(xba.vgp)={vdd-0.6} v(xbb.vgn)=0.46 v(xbb.vgp)={vdd-0.6}

VPH1 p1s 0 PULSE(0 {vddh} 2n 0.5n 0.5n 45.5n 100n)
VPH2 p2s 0 PULSE(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
RPH1 p1s p1 100
RPH2 p2s p2 100

* A: clocked
* VREF: the bandgap's design value from a bench source for both (the .op of B would not start a
* bandgap; its own loop is in benches/loop.sp)
VREF vref 0 0.39
XDA  0 0 0 0 0 0 vdd 0 vcmi vcmi iba vref p1 p2 vdd vddh 0 gailad_dac

* B: gailad_dac's own core (gailad_dac joins its XS, XA and the SC resistor on X), resistive load, loop broken
XCB  0 0 0 0 0 0 vdd 0 vcmi vcmi ibb vref xsb xab vdd 0 gailad_dac_core
VINJ xab xsb DC 0 AC 1
VRL  xsb xrl 0
RLB  xrl 0 1.15e6

.save v(xda.x) @n.xda.xcore.xmc.nsg13_lv_nmos[ids] v(xsb) v(xab) i(VRL)
.tran 0.5n 4u

.control
run
let ira = -1
let vxa = -1
let irefa = @n.xda.xcore.xmc.nsg13_lv_nmos[ids]
meas tran ira AVG irefa FROM=3u TO=4u
meas tran vxa AVG v(xda.x) FROM=3u TO=4u
if (ira le 0) or (vxa le 0)
  echo "ERROR: clocked reference measures failed"
  quit 1
end
let ceff = ira/(vxa*1e7)
let req = 1/(ceff*1e7)
let iref_tran_na = ira*1e9
let cref_eff_ff = ceff*1e15
let req_mohm = req*1e-6
echo "iref_tran_na = $&iref_tran_na"
echo "cref_eff_ff = $&cref_eff_ff"
echo "req_mohm = $&req_mohm"
* values carried as variables: op and ac open new plots
set req_s = $&req
set ira_s = $&ira
alter RLB = $req_s
let irb = -1
op
let irb = i(VRL)
let dpct = 100*(irb/$ira_s - 1)
let iref_ac_na = irb*1e9
echo "iref_ac_na = $&iref_ac_na"
if irb le 0
  echo "ERROR: no operating point current"
  quit 1
end
if abs(dpct) gt 5
  echo "ERROR: I_ref at the .ac operating point is $&dpct % off the clocked value"
  quit 1
end
set dpct_s = $&dpct
ac dec 40 100 1g
let tl = -v(xsb)/v(xab)
let tmag = db(tl)
let tph = 180*cph(tl)/pi
let fu = -1
meas ac fu WHEN tmag=0 FALL=1
if fu le 0
  echo "ERROR: no unity-gain crossing"
  quit 1
end
let phu = -1e3
meas ac phu FIND tph AT=$&fu
let servo_pm_deg = 180 + phu
let servo_ugf_mhz = fu*1e-6
let t0 = tmag[0]
let servo_dc_gain_db = t0
let iref_delta_pct = $dpct_s
echo "iref_delta_pct = $&iref_delta_pct"
echo "servo_dc_gain_db = $&servo_dc_gain_db"
echo "servo_ugf_mhz = $&servo_ugf_mhz"
echo "servo_pm_deg = $&servo_pm_deg"
.endc
.end
