gailad_ota DC gain in INTEG1's transfer-phase feedback and load (the deck that benches/ota_gain.py runs)
* The OTA (gailad_ota; under signoff run, the drawn cell's extraction) with INTEG1's transfer-phase
* network on each side: C1 = 16 units from each output to its summing node, 3 x 5 = 15 units of
* sampling capacitors from each summing node to its driven bottom plates, the next stage's 5-unit
* branch and wire loads on each output (as benches/blocks/ota.sp; unit: cap_cmim 7.5 um).
* Bias (R3-1): ib_ota, vocm_bias and vcmi_bias are gailad_bias's IB_OTA1 current, VOCM and VCMI at
* the run's corner, from benches/ota_gain.py's first run (the bias block alone), which prepends
* their .param line to this deck: IBIAS sunk by an ideal source of that current (the OTA's MB0
* holds its pin as the bias run's diode load did), VOCM on the OTA's pin, VCMI the summing nodes'
* DC level.
* Phases frozen in the OTA's transfer phase: P1 = VDDH, P2 = 0.
* DC paths (DR-7): 1 GH (1 nH in the operating point, a short at DC either way) from each output
* to its summing node, in series with VOCM - VCMI (the summing nodes sit at VCMI when the outputs
* sit at VOCM); the CMFB control node xota.vctrl (floating at DC with its switches frozen) through
* 10 Mohm to an ideal servo that holds the outputs' common mode on VOCM (the clocked CMFB's job).
* Common and differential mode are apart in a symmetric circuit: the servo sets the operating
* point, not the differential gain.
* dc_gain_db = 20 log10 |v(outp) - v(outn)| / |v(inp) - v(inn)| at 10 Hz, both read at the OTA's own
* pins, from an .ac with a differential source on the sampling capacitors' bottom plates (at 10 Hz
* the 1 GH paths are 63 Gohm, far above the OTA's output resistance).
* Prints dc_gain_db, out_cm_err_mv (output common mode less VOCM), in_cm_mv (the summing nodes'
* common mode) and out_diff_mv at the operating point; FAIL and no figure when the gain at 10 Hz is
* not real and positive, or the operating point leaves the outputs' common mode more than 10 mV
* from VOCM or their difference above 10 mV.

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
* gailad_bias's outputs at this corner (benches/ota_gain.py's bias run)
IB   ibias 0 {ib_ota}
VOC  vocm  0 {vocm_bias}
VCI  vcmi  0 {vcmi_bias}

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
ECM ctl 0 vol='0.4 + 100*((v(outp) + v(outn))/2 - {vocm_bias})'
RCM ctl xota.vctrl 10meg

* The operating point: ngspice's own search (Newton, gmin and source stepping) with its transient
* fallback switched off (optran below): an .ac computes its own operating point, and one found by
* that fallback read 0.8 to 1.1 dB below the same operating point found by Newton (tt, the first
* netlist: 65.75 against 66.52 dB, the latter also the loop-gain figure of benches/blocks/ota.sp).
* A failed search stops the run. 1 Tohm from every node to ground lets it through at ss_cold.
.option rshunt=1e12

.control
optran 1 1 1 0 0 0
op
let cm_err = ((v(outp) + v(outn))/2 - v(vocm))*1e3
let out_diff = (v(outp) - v(outn))*1e3
let in_cm = (v(sump) + v(sumn))/2*1e3
echo "operating point: outp $&v(outp) outn $&v(outn) vocm $&v(vocm) sump $&v(sump) sumn $&v(sumn) vcmi $&v(vcmi) vctrl $&v(xota.vctrl)"
let ok = 1
if abs(cm_err) > 10
  let ok = 0
end
if abs(out_diff) > 10
  let ok = 0
end
set ok = "$&ok"
set cm_err = "$&cm_err"
set out_diff = "$&out_diff"
set in_cm = "$&in_cm"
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
  echo "out_cm_err_mv = $cm_err"
  echo "in_cm_mv = $in_cm"
  echo "out_diff_mv = $out_diff"
else
  echo "FAIL: operating point out of range (output CM error $cm_err mV, output difference $out_diff mV)"
end
.endc
.end
