gailad_comp block bench: decisions, timing, hold, kickback, current
* Filter outputs modelled as an OTA output: VDD/2 +- vd/2 through 3 kohm with 1 pF per side.
* CONN and SWAP reach the comparator through gailad_lvlshift (0/VDDH). IBIAS is sunk by
* gailad_bias's IB_COMP at the run's corner (R3-1: 5 uA at tt). CLK 10 MHz, 0/VDD, 0.5 ns edges through 100 ohm; rises at
* 100, 200, ... ns. Strobes and expected CMP:
*   1 (100 ns)  vd = -10 mV  SWAP 0  -> 0   (sets a known state)
*   2 (200 ns)  vd = +0.3 mV SWAP 0  -> 1
*   3 (300 ns)  vd = -0.3 mV SWAP 0  -> 0
*   4 (400 ns)  vd = -0.3 mV SWAP 1  -> 1
*   5 (500 ns)  vd = +0.3 mV SWAP 1  -> 0
*   6, 7        EN = 0, vd = -0.3 mV SWAP 1 (would give 1): CMP must hold 0
* Inputs change 60 ns after each strobe (after the logic's sampling edge at +50 ns).

.param vcm = {vdd/2}
VDD   vdd  0 {vdd}
VDDB  vddb 0 {vdd}
VDDH  vddh 0 {vddh}

* filter outputs: ideal sources behind 3 kohm, 1 pF per side
VFP  fps 0 PWL(0 {vcm-5m} 160n {vcm-5m} 161n {vcm+0.15m} 260n {vcm+0.15m} 261n {vcm-0.15m}
+ 460n {vcm-0.15m} 461n {vcm+0.15m} 560n {vcm+0.15m} 561n {vcm-0.15m})
VFN  fns 0 PWL(0 {vcm+5m} 160n {vcm+5m} 161n {vcm-0.15m} 260n {vcm-0.15m} 261n {vcm+0.15m}
+ 460n {vcm+0.15m} 461n {vcm-0.15m} 560n {vcm-0.15m} 561n {vcm+0.15m})
RFP  fps fp 3k
RFN  fns fn 3k
CFP  fp 0 1p
CFN  fn 0 1p

* logic-side controls and clock (0/VDD, 0.5 ns edges, 100 ohm)
VCLK clks 0 PULSE(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
RCLK clks clk 100
VEN  ens 0 PWL(0 {vdd} 560n {vdd} 560.5n 0)
REN  ens en 100
VSW  sws 0 PWL(0 0 360n 0 360.5n {vdd})
RSW  sws swap 100
VCN  cns 0 {vdd}
RCN  cns conn 100
XLC  conn connh connbh vddb vddh 0 gailad_lvlshift
XLS  swap swaph swapbh vddb vddh 0 gailad_lvlshift

* bias sink: IB_COMP of the bias block (its other outputs unloaded)
XB   ib1 ib2 ib3 ibias ibd vocmb vcmib vddb 0 gailad_bias
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}

XDUT fp fn connh swaph swapbh clk en cmp ibias vdd vddh 0 gailad_comp
CCMP cmp 0 5f

.save v(vdd) v(clk) v(cmp) v(fp) v(fn) v(xdut.pap) v(xdut.pan) i(VDD) i(VDDH)
.tran 20p 800n

.control
run
let vdiff = v(fp) - v(fn)
let vl = v(vdd)[0]
let hl = vl/2
* strobe instants: CLK at VDD/2 on rising edges 1..7
let nerr = 0
let nfail = 0
let tdec_max = 0
let kick_max = 0
let kick_cm_max = 0
let expect = vector(5)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let k = 1
while k le 5
  let ts = -1
  meas tran ts WHEN v(clk)=$&hl RISE=$&k
  if ts lt 0
    let nfail = nfail + 1
  end
  let tsm = ts - 1n
  let ts5 = ts + 5n
  let ts45 = ts + 45n
  let vb = -1
  let va = -1
  let vbc = -1
  let vac = -1
  let c45 = -1
  meas tran vb FIND vdiff AT=$&tsm
  meas tran va FIND vdiff AT=$&ts5
  meas tran vbc FIND v(fp) AT=$&tsm
  meas tran vac FIND v(fp) AT=$&ts5
  meas tran c45 FIND v(cmp) AT=$&ts45
  * the sentinel is -1; CMP at 0 V may read a few nV below zero, which is a level, not a failure
  if (c45 lt -0.5)
    let nfail = nfail + 1
  end
  let d = c45 gt hl
  let e = expect[k-1]
  if d ne e
    let nerr = nerr + 1
  end
  * a valid level: within 10% of a rail
  if (c45 gt 0.1*vl) and (c45 lt 0.9*vl)
    let nerr = nerr + 1
  end
  * decision time: CMP crosses VDD/2 after the strobe (every strobe toggles CMP)
  let tc = -1
  meas tran tc WHEN v(cmp)=$&hl CROSS=1 TD=$&ts
  if tc lt ts
    let nfail = nfail + 1
  end
  let tdk = (tc - ts)*1e9
  if (k gt 1) and (tdk gt tdec_max)
    let tdec_max = tdk
  end
  let kd = abs(va - vb)*1e3
  let kc = abs(vac - vbc)*1e3
  if k gt 1
    if kd gt kick_max
      let kick_max = kd
    end
    if kc gt kick_cm_max
      let kick_cm_max = kc
    end
  end
  echo "strobe $&k: cmp@45ns = $&c45  expected $&e  t_dec = $&tdk ns  kick = $&kd mV"
  let k = k + 1
end
* decisions, by name (0/1 at strobe + 45 ns)
let dec_pos_direct = 0
let dec_neg_direct = 0
let dec_neg_swap = 0
let dec_pos_swap = 0
let t1 = 0
meas tran t1 FIND v(cmp) AT=245n
let dec_pos_direct = t1 gt hl
meas tran t1 FIND v(cmp) AT=345n
let dec_neg_direct = t1 gt hl
meas tran t1 FIND v(cmp) AT=445n
let dec_neg_swap = t1 gt hl
meas tran t1 FIND v(cmp) AT=545n
let dec_pos_swap = t1 gt hl
* EN = 0: CMP held (0) through strobes 6 and 7 that would set it
let hold = -1
meas tran hold MAX v(cmp) FROM=560n TO=800n
let hold_ok = hold lt 0.1*vl
* current: one whole CLK period each, enabled (400-500 ns) and disabled (700-800 ns)
let ien = -1
let idis = -1
let ihen = -1
meas tran ien AVG i(VDD) FROM=400n TO=500n
meas tran idis AVG i(VDD) FROM=700n TO=800n
meas tran ihen AVG i(VDDH) FROM=400n TO=500n
let idd_en_ua = -ien*1e6
let idd_dis_ua = -idis*1e6
let iddh_en_ua = -ihen*1e6
let cmp_valid_45ns = nerr eq 0
* preamplifier gain from the -10 mV input before strobe 1 (pan - pap over fn - fp)
let vpre = v(xdut.pan) - v(xdut.pap)
let vin1 = v(fn) - v(fp)
let gp = 0
let gi = 0
meas tran gp FIND vpre AT=95n
meas tran gi FIND vin1 AT=95n
let preamp_gain = gp/gi
if nfail gt 0
  echo "ERROR: $&nfail measures failed"
  quit 1
end
echo "dec_pos_direct = $&dec_pos_direct"
echo "dec_neg_direct = $&dec_neg_direct"
echo "dec_neg_swap = $&dec_neg_swap"
echo "dec_pos_swap = $&dec_pos_swap"
echo "preamp_gain = $&preamp_gain"
echo "decision_errors = $&nerr"
echo "cmp_valid_45ns = $&cmp_valid_45ns"
echo "t_decision_ns = $&tdec_max"
echo "kickback_diff_mv = $&kick_max"
echo "kickback_side_mv = $&kick_cm_max"
echo "hold_en0_ok = $&hold_ok"
echo "idd_en_ua = $&idd_en_ua"
echo "idd_dis_ua = $&idd_dis_ua"
echo "iddh_en_ua = $&iddh_en_ua"
.endc
.end
