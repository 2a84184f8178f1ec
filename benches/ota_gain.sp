gailad_ota DC gain in INTEG1's transfer-phase feedback and load, biased by gailad_bias
* The OTA (gailad_ota; under signoff run, the drawn cell's extraction) with INTEG1's transfer-phase
* network on each side: C1 = 16 units from each output to its summing node, 3 x 5 = 15 units of
* sampling capacitors from each summing node to its driven bottom plates, the next stage's 5-unit
* branch and wire loads on each output (as benches/blocks/ota.sp; unit: cap_cmim 7.5 um).
* Bias (R3-1): gailad_bias at the run's corner, its schematic included here (it has no layout yet;
* signoff/gailad_ota.toml says why it is not a listed cell): IB_OTA1 into IBIAS, its VOCM on the
* OTA's VOCM pin, its VCMI the summing nodes' DC level; its other outputs into PMOS diodes, as their
* consumers hold them.
* Phases frozen in the OTA's transfer phase: P1 = VDDH, P2 = 0.
* DC paths (DR-7): 1 GH (1 nH while the operating point is found) from each output to its summing
* node, in series with VOCM - VCMI (the summing nodes sit at VCMI when the outputs sit at VOCM);
* the CMFB control node xota.vctrl (floating at DC with its switches frozen) through 10 Mohm to an
* ideal servo that holds the outputs' common mode on VDD/2, which is what the bias's VOCM divider
* gives (the clocked CMFB's job; a servo on the divider's own node left ss_cold with no operating
* point, the transient search failing too). Common and differential mode are apart in a symmetric
* circuit: the servo sets the operating point, not the differential gain.
* dc_gain_db = 20 log10 |v(outp) - v(outn)| / |v(inp) - v(inn)| at 10 Hz, both read at the OTA's own
* pins, from an .ac with a differential source on the sampling capacitors' bottom plates (at 10 Hz
* the 1 GH paths are 63 Gohm, far above the OTA's output resistance).
* Prints dc_gain_db, ibias_ua (the current that IB_OTA1 sinks), out_cm_err_mv (output common mode
* less VOCM), in_cm_mv (the summing nodes' common mode) and out_diff_mv at the operating point.
* Prints no figure (FAIL) when the gain at 10 Hz is not real and positive, or the operating point
* leaves the outputs' common mode more than 10 mV from VOCM or their difference above 10 mV, or
* IBIAS outside 3 to 30 uA (a bias that is off or in a wrong state).

.include cells/gailad_bias.sp

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}

* the bias block and its consumers' pins: the OTA's IBIAS through an ammeter, PMOS diodes elsewhere
XBIAS ib1 ib2 ib3 ibc ibd vocm vcmi vdd 0 gailad_bias
VMB ibias ib1 0
XP2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=0.5u
XP3 ib3 ib3 vdd vdd sg13_lv_pmos w=4u l=0.5u
XPC ibc ibc vdd vdd sg13_lv_pmos w=2u l=1u
XPD ibd ibd vdd vdd sg13_lv_pmos w=1u l=1u

* the OTA in its integrator's transfer phase: INP = SUMN, INN = SUMP (as XOTA in cells/gailad_integ1.sp)
XOTA sumn sump outp outn ibias vocm vddh 0 vdd vddh 0 gailad_ota

* feedback and load, each side
XC1P outp sump cap_cmim w=30u l=30u
XC1N outn sumn cap_cmim w=30u l=30u
XCSP sump bpp cap_cmim w=37.5u l=22.5u
XCSN sumn bpn cap_cmim w=37.5u l=22.5u
XCLP outp 0 cap_cmim w=37.5u l=7.5u
XCLN outn 0 cap_cmim w=37.5u l=7.5u
XWSP sump 0 cparasitic c=15f
XWSN sumn 0 cparasitic c=15f
XWOP outp 0 cparasitic c=20f
XWON outn 0 cparasitic c=20f
* the sampling capacitors' bottom plates, driven at VCMI with the differential test signal
EBP bpp vcmi dif 0 0.5
EBN bpn vcmi dif 0 -0.5
VDIF dif 0 dc 0 ac 1

* DC paths: 1 GH from each output to its summing node, with the VOCM - VCMI level shift
LFP outp lsp 1n
ELP lsp sump vocm vcmi 1
LFN outn lsn 1n
ELN lsn sumn vocm vcmi 1
* common-mode servo onto the CMFB control node: VCTRL rises with the outputs' common mode
ECM ctl 0 vol='0.4 + 100*((v(outp) + v(outn))/2 - {vdd/2})'
RCM ctl xota.vctrl 10meg

* The operating point, found in two steps. The bias block and the OTA together failed ngspice's
* own search at ss_cold (gmin and source stepping, then its transient fallback; either block alone
* converges), and an .ac taken straight after that transient fallback reads 0.8 to 1.1 dB below the
* same operating point found by Newton (tt 65.75 against 66.52 dB, the latter also the loop-gain
* figure of benches/blocks/ota.sp). So: a transient operating point first (optran, no Newton,
* gmin or source stepping; 1 nH for the 1 GH paths, a short at DC either way), its node voltages
* as the nodesets of the OTA's nets, then Newton from there (no transient fallback), and the .ac
* on that. signoff's note on the transient fallback refers to the first step.
.param ns_vocm=0 ns_vcmi=0 ns_ibias=0 ns_outp=0 ns_outn=0 ns_sump=0 ns_sumn=0 ns_vctrl=0
.param ns_tail=0 ns_fn=0 ns_fp=0 ns_gn=0 ns_gp=0 ns_dn=0 ns_dp=0 ns_vbn=0 ns_vcp=0 ns_ap=0 ns_bp=0 ns_an=0 ns_bn=0
.nodeset v(vocm)={ns_vocm} v(vcmi)={ns_vcmi} v(ibias)={ns_ibias} v(outp)={ns_outp} v(outn)={ns_outn}
.nodeset v(sump)={ns_sump} v(sumn)={ns_sumn} v(xota.vctrl)={ns_vctrl}
.nodeset v(xota.x0.tail)={ns_tail} v(xota.x0.fn)={ns_fn} v(xota.x0.fp)={ns_fp} v(xota.x0.gn)={ns_gn}
.nodeset v(xota.x0.gp)={ns_gp} v(xota.x0.dn)={ns_dn} v(xota.x0.dp)={ns_dp} v(xota.x0.vbn)={ns_vbn}
.nodeset v(xota.x0.vcp)={ns_vcp} v(xota.x0.ap)={ns_ap} v(xota.x0.bp)={ns_bp} v(xota.x0.an)={ns_an} v(xota.x0.bn)={ns_bn}

.control
optran 0 0 0 10n 20u 0
op
foreach n vocm vcmi ibias outp outn sump sumn
  let t = v($n)
  alterparam ns_$n = $&t
end
let t = v(xota.vctrl)
alterparam ns_vctrl = $&t
foreach n tail fn fp gn gp dn dp vbn vcp ap bp an bn
  let t = v(xota.x0.$n)
  alterparam ns_$n = $&t
end
* Newton (gmin and source stepping allowed) with the transient search off: a failure stops the run
optran 1 1 1 0 0 0
reset
op
let cm_err = ((v(outp) + v(outn))/2 - v(vocm))*1e3
let out_diff = (v(outp) - v(outn))*1e3
let in_cm = (v(sump) + v(sumn))/2*1e3
let ib = i(vmb)*1e6
echo "operating point: outp $&v(outp) outn $&v(outn) vocm $&v(vocm) sump $&v(sump) sumn $&v(sumn) vcmi $&v(vcmi) vctrl $&v(xota.vctrl)"
let ok = 1
if abs(cm_err) > 10
  let ok = 0
end
if abs(out_diff) > 10
  let ok = 0
end
if abs(ib) < 3
  let ok = 0
end
if abs(ib) > 30
  let ok = 0
end
set ok = "$&ok"
set cm_err = "$&cm_err"
set out_diff = "$&out_diff"
set in_cm = "$&in_cm"
let ibabs = abs(ib)
set ib = "$&ibabs"
alter lfp = 1e9
alter lfn = 1e9
ac lin 1 10 10
* the OTA's gain from its inputs (INP - INN = SUMN - SUMP) to its outputs: real and positive at 10 Hz
let av = (v(outp) - v(outn))/(v(sumn) - v(sump))
let are = real(av)
let gain = 20*log10(mag(av))
set gain = "$&gain"
if are <= 0
  let ok = 0
  set ok = 0
  echo "FAIL: the gain at 10 Hz is not positive: $&are"
end
if $ok = 1
  echo "dc_gain_db = $gain"
  echo "ibias_ua = $ib"
  echo "out_cm_err_mv = $cm_err"
  echo "in_cm_mv = $in_cm"
  echo "out_diff_mv = $out_diff"
else
  echo "FAIL: operating point out of range (output CM error $cm_err mV, output difference $out_diff mV, IBIAS $ib uA)"
end
.endc
.end
