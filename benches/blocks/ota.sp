gailad_ota block bench: the OTA in INTEG1's transfer-phase feedback and load
* The OTA (its core, CMFB control node VCS-VCG closed through a 0 V probe: electrically gailad_ota)
* sits in the feedback of INTEG1's transfer phase: C1 = 16 units from each output to its summing
* node, 3 x 5 = 15 units of sampling capacitors from each summing node to driven bottom plates,
* the next stage's sampling capacitor (5 units) and wire loads on each output.
* Bias (R3-1): gailad_bias at the run's corner sinks each IBIAS (IB_OTA1 for the probed copy, IB_OTA2
* for the transient copy: 10 uA at tt, about 6.2 uA at ss_cold and 15.5 uA at ff_hot) and gives
* VOCM (VDD/2 from its divider); the summing nodes' DC level VDD/4 (= VCMI) comes from the DC paths.
* The operating point must find the bias running: each IBIAS current is checked against the bias
* block's design range (10 uA -50 % .. +70 %, as the startup bench), else no figure.
* Phases: 0/VDDH, 0.5 ns edges, 100 ohm, P1 high 2.5-48 ns (and from t = 0), P2 52.5-98 ns (CMFB
* clock).
* DC paths for .op/.ac (DR-7): 1 MH across each integrating capacitor in series with a VDD/4
* level shift (summing nodes at VCMI when the outputs sit at VOCM); the CMFB node through 10 Mohm to
* VCTL: the clocked transient's VCTRL at the transient's output CM, with unity slope.
* The DC point must sit within 10 mV of the transient's output CM, and the outputs within 30 mV of VOCM.
* Prints: dc_gain_db, gbw_mhz (loaded open-loop |A| = 1), pm_deg (differential loop, Tian),
* cmfb_pm_deg, slew_vus (per side), settle_ns (to 0.03 % of a 0.3 V differential step),
* idd_ua, cm_err_mv (output CM - VOCM in the clocked transient), gain_swing_db (the lower DC
* gain with the outputs at VOCM +- 0.3 V per side).

.param vocm={vdd/2} vcmi={vdd/4} tstep=1003n dstep=0.16

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
* the bias block (its IB_OTA3, IB_COMP and IB_DAC outputs unloaded); ammeters in the IBIAS lines
XBIAS ibm ibtm ib3 ibc ibd vocm vcmi vdd 0 gailad_bias
VMIB  ibias  ibm  0
VMIBT ibiast ibtm 0
* start the operating-point search on the running state (VGN, VGP near their values at tt)
.nodeset v(xbias.vgn)=0.45 v(xbias.vgp)={vdd-0.6}
* 1 Tohm from every node to ground: the transient copy's floating summing nodes and the CMFB plates
* get a DC level in its operating point (without it, at ss_cold the search failed and its transient
* fallback lost their .ic levels: the summing nodes sat at 0.55 V, not VCMI)
.option rshunt=1e12

* phases through 100 ohm
* P1 starts high so that the CMFB's capacitor plates have a DC path at t = 0
VP1 p1s 0 pulse({vddh} 0 48n 0.5n 0.5n 54n 100n)
VP2 p2s 0 pulse(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
RP1 p1s p1 100
RP2 p2s p2 100

* the probed copy: the OTA core, its CMFB node split VCS/VCG by the CM probe (VZC, IZC), held at DC
* by RCT (10 Mohm, open against CC above ~100 kHz; its leakage drop is added back) to VCTL
* frozen in its transfer phase (P1 = VDDH, P2 = 0): no clock in the probed copy
XOTA sumn sump oap oan ibias vocm vddh 0 vdd vddh 0 vcs vcg gailad_ota_core
VZC vcg vcs dc 0 ac 0
IZC 0 vcs dc 0 ac 0
RCT vcg vctl 10meg
* DC anchor of the CMFB node: the transient's VCTRL (VANC) at the transient's output CM (VCMT),
* with the SC CMFB's unity DC slope (VCTRL follows the output CM 1:1 through CC)
VANC anc 0 0.4
VCMT cmt 0 {vocm}
EVCT vctl 0 vol='v(anc) + (v(outp) + v(outn))/2 - v(cmt)'

* differential probes at the outputs: a = OTA pin, b = network
VZP outp oap dc 0 ac 0
VZN outn oan dc 0 ac 0
IZP 0 oap dc 0 ac 0
IZN 0 oan dc 0 ac 0

VBPP bpp 0 pwl(0 {vocm} {tstep} {vocm} {tstep+1n} {vocm+dstep})
VBPN bpn 0 pwl(0 {vocm} {tstep} {vocm} {tstep+1n} {vocm-dstep})
* the transient copy: gailad_ota itself
XOTAT tsumn tsump toutp toutn ibiast vocm p1 p2 vddt vddh 0 gailad_ota
XNETT toutp toutn tsump tsumn bpp bpn fbnet
* the probed copy (.op/.ac)
XNET  outp outn sump sumn vocm vocm fbnet
* its DC paths (open above ~1 kHz): 1 MH across each C1, with the VDD/4 level shift
* 1 nH during the clocked transient, 1 MH from the first .op on: a 1 MH branch in the transient's
* matrix (companion coefficient 2L/h, 2e16 at a 0.1 ns step) stalls Newton on its current
* ('timestep too small, vzn#branch'); at DC an inductor is a short whatever its value
LFP outp lsp 1n
VLP  lsp sump {vdd/4}
LFN outn lsn 1n
VLN  lsn sumn {vdd/4}

.subckt fbnet outp outn sump sumn bpp bpn
* feedback: C1 = 16 units (4 x 4 units of 7.5 um, one plate: its edge is 1 % short of 16 units'),
* P: OUTP -> SUMP (= OTA INN), N: OUTN -> SUMN
XC1P outp sump cap_cmim w=30u l=30u mm_ok=1
XC1N outn sumn cap_cmim w=30u l=30u mm_ok=1
* sampling capacitors: 15 units per side, bottom plates driven (the transfer step)
XCSP sump bpp cap_cmim w=37.5u l=22.5u mm_ok=1
XCSN sumn bpn cap_cmim w=37.5u l=22.5u mm_ok=1
* next stage: INTEG2's V1 sampling capacitor (5 units) to its bottom-plate node (CM)
XCLP outp 0 cap_cmim w=37.5u l=7.5u mm_ok=1
XCLN outn 0 cap_cmim w=37.5u l=7.5u mm_ok=1
* wire loads: summing nodes (top-plate switches and wiring) and outputs
XWSP sump 0 cparasitic c=15f
XWSN sumn 0 cparasitic c=15f
XWOP outp 0 cparasitic c=20f
XWON outn 0 cparasitic c=20f

.ends fbnet

VDDT vddt 0 {vdd}
* start values for the transient copy (it has no DC paths): outputs at VOCM, summing nodes at VCMI
* (in the integrator the sampling phase takes them there; here C1 keeps that charge), CMFB node
* near VBN (the SC CMFB converges from there within a few cycles)
.ic v(xotat.vctrl)=0.36 v(toutp)={vocm} v(toutn)={vocm} v(tsump)={vcmi} v(tsumn)={vcmi}
.save i(vmib) i(vmibt) v(vcmi) v(vctl) v(tsump) v(tsumn) v(outp) v(outn) v(oap) v(oan) v(sump) v(sumn) v(vcs) v(vcg) i(vddt) v(p1) v(vocm) v(xota.vbn) v(toutp) v(toutn) v(xotat.vctrl) v(vddt) i(vzp) i(vzn) i(vzc)

.control
* ---- 1. clocked transient: CMFB converges, then a 0.3 V differential step at 1003 ns
tran 0.1n 1100n
let vocmv = v(vocm)[0]
set vocmv = "$&vocmv"
let ibp = i(vmib)[0]*1e6
let ibt = i(vmibt)[0]*1e6
echo "bias: IBIAS $&ibp uA (probed copy), $&ibt uA (transient copy), VOCM $vocmv V"
let ok_b = 1
if (ibp lt 5) or (ibp gt 17) or (ibt lt 5) or (ibt gt 17)
  let ok_b = 0
end
set ok_b = "$&ok_b"
let vddv = v(vddt)[0]
set vddv = "$&vddv"
let vd = v(toutp) - v(toutn)
let vc = (v(toutp) + v(toutn))/2 - v(vocm)
meas tran vctl_t find v(xotat.vctrl) at=947n
meas tran cm_t find vc at=947n
set cmtv = "$&cm_t"

meas tran idd_t avg i(vddt) from=900n to=1000n
meas tran vd0 find vd at=1000n
meas tran vdf find vd at=1047n
let dv = vdf - vd0
let tol = 3e-4*abs(dv)
let err = abs(vd - vdf)
meas tran tlast when err=tol cross=last from=1003n to=1047n
let dvd = deriv(vd)
meas tran srmax max dvd from=1005n to=1040n
meas tran srmin min dvd from=1005n to=1040n
let settle = (tlast - 1003n)*1e9
let slew = max(abs(srmax), abs(srmin))/2/1e6
let idd = -idd_t*1e6
let cmerr = cm_t*1e3
let ok_t = 1
if abs(dv) < 0.25
  let ok_t = 0
end
echo "transient: step $&dv V, vctl $&vctl_t"
set settle = "$&settle"
set slew = "$&slew"
set idd = "$&idd"
set cmerr = "$&cmerr"
set ok_t = "$&ok_t"
set vctlt = "$&vctl_t"
* ---- 2. DC point of the probed copy, anchored to the transient's
alter lfp = 1e6
alter lfn = 1e6
let cmt = $vocmv + $cmtv
set cmt = "$&cmt"
alter vanc dc = $vctlt
alter vcmt dc = $cmt
op
* the sinks' gate leakage drops a few mV across RCT: add it to the anchor and solve again
let drop = v(vctl) - v(vcg)
let anc2 = $vctlt + drop
set anc2 = "$&anc2"
alter vanc dc = $anc2
op
let e2p = v(outp) - $vocmv
let e2n = v(outn) - $vocmv
let dvct = (v(outp) + v(outn))/2 - $cmt
echo "dc point: outputs - VOCM $&e2p $&e2n V, output CM - transient's $&dvct V"
let ok_dc = 1
if abs(e2p) > 30m
  let ok_dc = 0
end
if abs(e2n) > 30m
  let ok_dc = 0
end
if abs(dvct) > 10m
  let ok_dc = 0
end
set ok_dc = "$&ok_dc"
* ---- 3. differential loop (Tian / Middlebrook double injection at the outputs)
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
alter @vzn[acphase] = 180
ac dec 20 1 10g
set acv = $curplot
let tv = -(v(oap) - v(oan))/(v(outp) - v(outn))
let bv = -(v(sumn) - v(sump))/(v(outp) - v(outn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @izn[acphase] = 180
ac dec 20 1 10g
let i1 = -i(vzp) + i(vzn)
let i2 = 2 - i1
let ti = i2/i1
let t = ({$acv}.tv*ti - 1)/({$acv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db(t/{$acv}.bv)
meas ac fc_dm when tdb=0 fall=1
let fref = fc_dm/10
meas ac tphref find tph at=fref
meas ac ph_dm find tph at=fc_dm
meas ac a0 find adb at=10
meas ac fu when adb=0 fall=1
let pm = 180 + ph_dm - 360*floor((tphref + 180)/360)
let gbw = fu/1e6
let dcg = a0
set pm = "$&pm"
set gbw = "$&gbw"
set dcg = "$&dcg"
set fdm = "$&fc_dm"
* ---- 4. CMFB loop: probe between VCS and VCG
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzc[acmag] = 1
ac dec 20 1 10g
set acc = $curplot
let tvc = -v(vcs)/v(vcg)
alter @vzc[acmag] = 0
alter @izc[acmag] = 1
ac dec 20 1 10g
let i1c = -i(vzc)
let tic = (1 - i1c)/i1c
let tc = ({$acc}.tvc*tic - 1)/({$acc}.tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
meas ac fc_cm when tcdb=0 fall=1
let fcref = fc_cm/10
meas ac tcphref find tcph at=fcref
meas ac ph_cm find tcph at=fc_cm
let cmpm = 180 + ph_cm - 360*floor((tcphref + 180)/360)
let fcm = fc_cm/1e6
set fcm = "$&fcm"
set cmpm = "$&cmpm"
* ---- 5. gain at the swing limits: outputs forced to VOCM +- 0.3 V per side through the level
* shifts (DC unity feedback), gain = d(out diff)/d(in diff) between +-0.29 and +-0.30 V
let vls = $vddv/4
set vls = "$&vls"
foreach sg 1 -1
  alter vlp dc = $vls + $sg*0.29
  alter vln dc = $vls - $sg*0.29
  op
  let o1 = v(outp) - v(outn)
  let i1 = v(sumn) - v(sump)
  set o1 = "$&o1"
  set i1 = "$&i1"
  alter vlp dc = $vls + $sg*0.30
  alter vln dc = $vls - $sg*0.30
  op
  let o2 = v(outp) - v(outn)
  let i2 = v(sumn) - v(sump)
  let asw = db((o2 - $o1)/(i2 - $i1))
  echo "swing $sg: outputs $&v(outp) $&v(outn), gain $&asw dB"
  set asw$sg = "$&asw"
end
echo "loop crossover: dm $fdm Hz, cm $fcm MHz"
let okall = $ok_t * $ok_dc * $ok_b
if okall = 1
  echo "dc_gain_db = $dcg"
  echo "gbw_mhz = $gbw"
  echo "pm_deg = $pm"
  echo "cmfb_pm_deg = $cmpm"
  echo "slew_vus = $slew"
  echo "settle_ns = $settle"
  echo "idd_ua = $idd"
  echo "cm_err_mv = $cmerr"
  let gsw = min($asw1, $asw-1)
  echo "gain_swing_db = $&gsw"
else
  echo "FAIL: transient step, DC point or bias out of range (ok_t $ok_t, ok_dc $ok_dc, bias $ok_b)"
end
.endc
.end
