gailad loop bench: loop gain of each integrator's OTA in its transfer-phase feedback and load
* Differential and common-mode loops of the three OTAs, each in its own integrator's transfer
* phase, with the whole chain around it (next stages' sampling capacitors, 1 pF per side on OUT).
* Method: Tian / Middlebrook double injection. DM: balanced probes (series voltage, shunt current)
* between each OTA's outputs and its integrator's network. CM (the SC CMFB loop, inside the OTA):
* a probe between the CMFB sensing plate VCS and the sinks' gates VCG of gailad_ota_core
* (gailad_ota ties them; the network halves gailad_integ*_net are the integrators less the OTA).
* Phases frozen: state A = phi1 (P1 = P1D = VDDH): INTEG1 and INTEG3 transfer; state B = phi2:
* INTEG2 transfers.
* DC paths (DR-7): 1 H across each integrating capacitor (open well below the loops' crossovers,
* 6 Mohm at 1 MHz against C1's 0.12 Mohm), in series with a VDD/4 level shift so
* that the summing nodes sit at VCMI when the outputs sit at VOCM; each CMFB node through
* 10 Mohm (open against CC above ~100 kHz) to an
* anchor: its VCTRL from a short clocked transient of gailad_integ1/2/3 (1.5 us, beside the
* probed chain) at that transient's output CM, with the SC CMFB's unity slope; the sinks' gate leakage drop
* across the 10 Mohm is added back.
* The inductors are 1 nH while a transient runs and 1 H for the .op and .ac of the OTAs: a 1 H
* branch in the transient's matrix has the companion coefficient 2L/h (2e12 at a 1 ps step) against
* node conductances near 1e-3, and Newton then stalls on the branch currents ('timestep too small,
* vl3n#branch'). At DC an inductor is a short whatever its value, and in .ac it is 1 H.
* The deck prints no figure unless every output of the probed chain sits at VOCM +- 10 mV in both
* operating points.
* Bias (R3-1): every IBIAS, VOCM and VCMI from gailad_bias at the run's corner (10 uA at tt, about
* 6.2 uA at ss_cold and 15.5 uA at ff_hot for the OTAs; the servo's 2 uA as 1.24 and 3.1 uA): XB
* feeds the probed chain's three OTAs, the clocked servo and VOCM/VCMI of both chains (one divider,
* as in the chip); XBT feeds the clocked integrators' OTAs and the servo's core. Output CMs are
* compared with the VOCM node itself.
* Output CM (DR-17): each OTA's output CM less VOCM at the end of its transfer phase in the clocked
* transient (the state that the operating points are anchored to) is printed as cm_err_i1_mv ..
* cm_err_i3_mv, and the worst magnitude as cm_err_mv (the project's row: 3 mV).
* Prints: dm_pm_deg, cm_pm_deg (the lowest of the three loops), and dm_pm_i1..3, cm_pm_i1..3,
* with each loop's crossover frequency echoed.
* The OTAs' loops are swept from 1 MHz (20 points a decade, the same grid as from 1 kHz): their
* crossovers lie at 47 to 366 MHz over the corners (CI run of b16dae6) and the phase is
* referenced at a tenth of the crossover, so nothing below 4.7 MHz is read; 80 points a sweep
* instead of 140.
*
* The trim DAC's reference servo (gailad_dac) is the fourth feedback loop: its margin enters the
* minimum that dm_pm_deg prints. In .ac the clocks are frozen and its switched-capacitor load would
* pass no current, leaving the servo's follower nearly off; so (second review, R2-4) a clocked
* transient of gailad_dac gives I_ref and V(X), the servo's own core (gailad_dac_core) is then
* loaded with the equivalent resistance V(X)/I_ref = 1/(C_ref f_s) of that switched capacitor
* (parasitics included), and the deck prints no figure unless that core's operating-point I_ref is
* within 5 % of the clocked one. Loop broken between XS (follower source) and XA (servo input, a
* gate), Middlebrook voltage injection: T = -v(XS)/v(XA). Code 64, summing nodes at VCMI.
* The bandgap's amplifier loop is the fifth (its own block near the end of the deck).

.include cells/gailad_integ1.sp
.include cells/gailad_integ2.sp
.include cells/gailad_integ3.sp
.param vocm={vdd/2} vcmi={vdd/4}

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
* the bias blocks (see the header); an ammeter in each OTA's IBIAS line of the probed chain
XB  ib1m ib2m ib3m ibcx ibsam vocm vcmi vdd 0 gailad_bias
XBT ibt1 ibt2 ibt3 ibcy ibsbm vocmy vcmiy vdd 0 gailad_bias
VMB1 ib1 ib1m 0
VMB2 ib2 ib2m 0
VMB3 ib3 ib3m 0
VMSA ibsa ibsam 0
VMSB ibsb ibsbm 0
* operating-point search started on the bias blocks' running state
.nodeset v(xb.vgn)=0.46 v(xbt.vgn)=0.46 v(xb.vgp)={vdd-0.6} v(xbt.vgp)={vdd-0.6}

* ======== phases for the transient: 0/VDDH, 0.5 ns edges, 100 ohm, P1 high 2.5-48 ns,
* P2 52.5-98 ns, P1D/P2D falling 1 ns later
VP1  p1s  0 pulse(0 {vddh} 2n  0.5n 0.5n 45.5n 100n)
VP1D p1ds 0 pulse(0 {vddh} 2n  0.5n 0.5n 46.5n 100n)
VP2  p2s  0 pulse(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
VP2D p2ds 0 pulse(0 {vddh} 52n 0.5n 0.5n 46.5n 100n)
* the probed chain's phases: DC, altered per state
VQ1  q1  0 {vddh}
VQ1D q1d 0 {vddh}
VQ2  q2  0 0
VQ2D q2d 0 0

* ======== the integrators themselves (gailad_integ1/2/3), clocked: the short transient that gives
* each CMFB node's level; own supply and bias, switched off after the transient so that the
* .op/.ac see only the probed chain
VDDT vddt 0 {vdd}
RP1  p1s  p1  100
RP1D p1ds p1d 100
RP2  p2s  p2  100
RP2D p2ds p2d 100
* the filter's input at its CM, VDD/2, from the driver (as in the ac bench), not from the bias
* block's VOCM: the input branch's sampling is no load of the VOCM divider in the chip
VINCM vincm 0 {vdd/2}
RTIP vincm tip 1k
RTIN vincm tin 1k
XT1 tip tin t2p t2n t1p t1n ts1p ts1n 0 vddh vocm vcmi ibt1 p1 p1d p2 p2d vddt vddh 0 gailad_integ1
XT2 t1p t1n t3p t3n t2p t2n vocm vcmi ibt2 p1 p1d p2 p2d vddt vddh 0 gailad_integ2
XT3 t2p t2n t3p t3n vocm vcmi ibt3 p1 p1d p2 p2d vddt vddh 0 gailad_integ3
CTLP t3p 0 1p
CTLN t3n 0 1p
XWTP t3p 0 cparasitic c=10f
XWTN t3n 0 cparasitic c=10f
.ic v(t1p)={vocm} v(t1n)={vocm} v(t2p)={vocm} v(t2n)={vocm} v(t3p)={vocm} v(t3n)={vocm}
.ic v(ts1p)={vcmi} v(ts1n)={vcmi} v(xt2.sump)={vcmi} v(xt2.sumn)={vcmi} v(xt3.sump)={vcmi} v(xt3.sumn)={vcmi}
.ic v(xt1.xn.tpp)={vcmi} v(xt1.xn.tpn)={vcmi} v(xt2.xn.tpp)={vcmi} v(xt2.xn.tpn)={vcmi} v(xt3.xn.tpp)={vcmi} v(xt3.xn.tpn)={vcmi}
* the sampling capacitors' bottom plates at the outputs' CM: at 0 V (where the operating point leaves
* these floating plates) their first connection kicked the bias block's VCMI divider by 90 mV and
* VOCM by 50 mV, which took microseconds to settle (with ideal VOCM and VCMI sources it did not
* show)
.ic v(xt1.xn.bip)={vocm} v(xt1.xn.bin)={vocm} v(xt1.xn.bfp)={vocm} v(xt1.xn.bfn)={vocm} v(xt1.xn.bvp)={vocm} v(xt1.xn.bvn)={vocm}
.ic v(xt2.xn.bap)={vocm} v(xt2.xn.ban)={vocm} v(xt2.xn.bbp)={vocm} v(xt2.xn.bbn)={vocm}
.ic v(xt3.xn.bap)={vocm} v(xt3.xn.ban)={vocm} v(xt3.xn.bdp)={vocm} v(xt3.xn.bdn)={vocm}
* and the OTAs' CMFB plates (CS) at their refresh levels, VOCM and about the CMFB node's.
* INTEG2's and INTEG3's OTAs are the drawn cell's extraction (signoff/gailad.toml), a flat netlist
* whose inner nets are named x0_ap and so on; signoff renames a schematic path only below an
* instance that the deck itself places (xt1, the drawn INTEG1), so those two are written as the
* extraction names them (with --schematic they would not resolve)
.ic v(xt1.xota.x0.ap)={vocm} v(xt1.xota.x0.an)={vocm} v(xt1.xota.x0.bp)={vct0} v(xt1.xota.x0.bn)={vct0}
.ic v(xt2.xota.x0_ap)={vocm} v(xt2.xota.x0_an)={vocm} v(xt2.xota.x0_bp)={vct0} v(xt2.xota.x0_bn)={vct0}
.ic v(xt3.xota.x0_ap)={vocm} v(xt3.xota.x0_an)={vocm} v(xt3.xota.x0_bp)={vct0} v(xt3.xota.x0_bn)={vct0}
* CMFB nodes near their running level (about 0.38, 0.43 and 0.34 V at tt, ss_cold and ff_hot: a
* start value only, from which the SC CMFB converges; 0.32 V at every corner left the outputs' CM
* and the bias block's VOCM still moving 1.5 mV a cycle after 1.5 us)
.param vct0={0.376 - 0.39*(vdd - 1.2)}
.ic v(xt1.xota.vctrl)={vct0} v(xt2.xota.vctrl)={vct0} v(xt3.xota.vctrl)={vct0}

* ======== the probed chain: integrator networks and OTA cores (gailad_ota less its VCS-VCG tie)
RIP vincm inp 1k
RIN vincm inn 1k
XN1 inp inn o2p o2n o1p o1n s1p s1n 0 vddh vocm vcmi q1 q1d q2 q2d 0 gailad_integ1_net
XO1 s1n s1p a1p a1n ib1 vocm q1 q2 vdd vddh 0 vcs1 vcg1 gailad_ota_core
XN2 o1p o1n o3p o3n o2p o2n s2p s2n vcmi q1 q1d q2 q2d 0 gailad_integ2_net
XO2 s2n s2p a2p a2n ib2 vocm q2 q1 vdd vddh 0 vcs2 vcg2 gailad_ota_core
XN3 o2p o2n o3p o3n s3p s3n vcmi q1 q1d q2 q2d 0 gailad_integ3_net
XO3 s3n s3p a3p a3n ib3 vocm q1 q2 vdd vddh 0 vcs3 vcg3 gailad_ota_core
* OUT load: 1 pF per side and the comparator's input
CLP o3p 0 1p
CLN o3n 0 1p
XWCP o3p 0 cparasitic c=10f
XWCN o3n 0 cparasitic c=10f
* ---- INTEG1's summing nodes SUMP/SUMN: the trim DAC's outputs join here later
* ---- bottom plates only shorted P to N in a transfer phase (and every plate at t = 0) float at
* DC: 1 Tohm from every node to ground gives them a DC level (nothing at the loop's frequencies;
* those plates then sit near 0 V rather than at the input CM, which barely moves the switches' Ron)
.option rshunt=1e12
* every operating point here (24: the integrators', the servo's, the bandgap's and the one before
* each .ac) failed ngspice's direct Newton and both gmin steppings and was found by source stepping
* (at ss_cold, the bandgap block's three by the transient op after that): about 3,000 iterations
* each, three quarters of the bench. noopiter and gminsteps=0 go to source stepping at once; the
* same operating points come out (tt: margins within 0.015 deg, output CMs to 0.0001 mV), in
* 26,483 iterations at tt against 92,026 (notes/run_time.md)
.option gminsteps=0 noopiter
* ---- OTA1: DM probes (a = OTA pin, o = network), CM probe (VCS -> VCG), DC paths
VZ1P o1p a1p dc 0 ac 0
VZ1N o1n a1n dc 0 ac 0
IZ1P 0 a1p dc 0 ac 0
IZ1N 0 a1n dc 0 ac 0
VZC1 vcg1 vcs1 dc 0 ac 0
IZC1 0 vcs1 dc 0 ac 0
LF1P o1p l1p 1n
VL1P l1p s1p {vdd/4}
LF1N o1n l1n 1n
VL1N l1n s1n {vdd/4}
RCT1 vcg1 vct1 10meg
VANC1 anc1 0 0
VCMT1 cmt1 0 {vocm}
EVC1 vct1 0 vol='v(anc1) + (v(o1p) + v(o1n))/2 - v(cmt1)'
* ---- OTA2: DM probes (a = OTA pin, o = network), CM probe (VCS -> VCG), DC paths
VZ2P o2p a2p dc 0 ac 0
VZ2N o2n a2n dc 0 ac 0
IZ2P 0 a2p dc 0 ac 0
IZ2N 0 a2n dc 0 ac 0
VZC2 vcg2 vcs2 dc 0 ac 0
IZC2 0 vcs2 dc 0 ac 0
LF2P o2p l2p 1n
VL2P l2p s2p {vdd/4}
LF2N o2n l2n 1n
VL2N l2n s2n {vdd/4}
RCT2 vcg2 vct2 10meg
VANC2 anc2 0 0
VCMT2 cmt2 0 {vocm}
EVC2 vct2 0 vol='v(anc2) + (v(o2p) + v(o2n))/2 - v(cmt2)'
* ---- OTA3: DM probes (a = OTA pin, o = network), CM probe (VCS -> VCG), DC paths
VZ3P o3p a3p dc 0 ac 0
VZ3N o3n a3n dc 0 ac 0
IZ3P 0 a3p dc 0 ac 0
IZ3N 0 a3n dc 0 ac 0
VZC3 vcg3 vcs3 dc 0 ac 0
IZC3 0 vcs3 dc 0 ac 0
LF3P o3p l3p 1n
VL3P l3p s3p {vdd/4}
LF3N o3n l3n 1n
VL3N l3n s3n {vdd/4}
RCT3 vcg3 vct3 10meg
VANC3 anc3 0 0
VCMT3 cmt3 0 {vocm}
EVC3 vct3 0 vol='v(anc3) + (v(o3p) + v(o3n))/2 - v(cmt3)'
* ======== trim DAC reference servo (see the header): A clocked, B its core with the equivalent load
* servo bias: IB_DAC of XB (clocked copy) and of XBT (core), see the bias blocks above
* V_ref of the servo: the bandgap's design value from a bench source (the bandgap's own loop is
* measured below)
VRFD vrefd 0 0.39
XDA  0 0 0 0 0 0 vdd 0 vcmi vcmi ibsa vrefd p1 p2 vdd vddh 0 gailad_dac
XCB  0 0 0 0 0 0 vdd 0 vcmi vcmi ibsb vrefd xsb xab vdd 0 gailad_dac_core
VINJ xab xsb dc 0 ac 0
VRL  xsb xrl 0
RLB  xrl 0 2.4e6

.save v(vocm) v(vcmi) i(vmb1) i(vmb2) i(vmb3) i(vmsa) i(vmsb) v(vdd) v(xt1.xota.vctrl) v(xt2.xota.vctrl) v(xt3.xota.vctrl) v(t1p) v(t1n) v(t2p) v(t2n) v(t3p) v(t3n)
.save v(o1p) v(o1n) v(a1p) v(a1n) v(vcs1) v(vcg1) v(vct1) i(vz1p) i(vz1n) i(vzc1)
.save v(o2p) v(o2n) v(a2p) v(a2n) v(vcs2) v(vcg2) v(vct2) i(vz2p) i(vz2n) i(vzc2)
.save v(o3p) v(o3n) v(a3p) v(a3n) v(vcs3) v(vcg3) v(vct3) i(vz3p) i(vz3n) i(vzc3) v(vddh)
.save v(xda.x) @n.xda.xcore.xmc.nsg13_lv_nmos[ids] v(xsb) v(xab) i(vrl)

* ======== the bandgap's amplifier loop (gailad_bandgap): its own block, see the control part.
* gailad_bandgap_core is gailad_bandgap with its amplifier output GA and the mirror gates G apart;
* the probe sits between them (Middlebrook double injection, series voltage and shunt current,
* T = -v(GA)/v(G) combined with the current ratio as for the CMFB loops). Its own supply VDBG,
* held at 0 V through the integrators' transients and operating points (with it on, the loop
* deck's transients stopped at ss_cold, 'timestep too small' at s1p) and set to VDD only in the
* bandgap's block. C_C is on GA, the gates on G. The .op must find the running state (V_ref
* 0.39 V +- 10 %), else the deck prints no figure.
* Operating points (R3-7): at ss_cold ngspice finds the bandgap's operating point (and each .ac's
* of this block) only by its transient op, after gmin and source stepping fail at -40 C. That is
* the right state, not a fallback to be avoided: the transient op ramps the supply from 0 as the
* chip's power-up does, the bandgap's own start-up (startup bench) takes it to its running state
* from there, and the V_ref check above rejects any other. A nodeset near VDD - 0.4 V on G once
* started the search; as a nodeset acts on every operating point, it also held G there while this
* block's supply was 0 V, and the integrators' first operating point at ss_cold then fell back to
* a transient op as well. Without it every operating point before this block converges at the
* three corners (gmin or source stepping).
VDBG vddbg 0 0
XBGC vrefc gabg gbg vddbg 0 gailad_bandgap_core
VZBG gbg gabg dc 0 ac 0
IZBG 0 gabg dc 0 ac 0
XBGR vrefr vddbg 0 gailad_bandgap
.save v(vrefc) v(gbg) v(gabg) i(vzbg) v(vrefr)

.control
* ---- short clocked transient of gailad_integ1/2/3: CMFB nodes and output CMs at the end of each
* OTA's transfer phase (INTEG1, INTEG3: phi1 ends at 1448 ns; INTEG2: phi2 ends at 1398 ns)
* steps up to 10 ns between the clocks' edges (ngspice's breakpoints put a timepoint on each), as
* in the filter's other benches; with tran's default limit (tstep, 0.5 ns) the two transients took
* 2.3 times the timepoints for the same figures (cm_err within 0.04 mV, margins within 0.03 deg,
* I_ref within 0.03 %; notes/run_time.md)
tran 1n 1500n 0 10n
meas tran vocm_t find v(vocm) at=1447n
meas tran vocm_t2 find v(vocm) at=1397n
let vocmv = vocm_t
set vocmv = "$&vocmv"
let ibo = i(vmb1)[0]*1e6
let ibs = i(vmsa)[0]*1e6
echo "bias: OTA IBIAS $&ibo uA, servo IBIAS $&ibs uA (operating point before the transient), VOCM $&vocm_t V"
meas tran vct1_t find v(xt1.xota.vctrl) at=1447n
meas tran vct2_t find v(xt2.xota.vctrl) at=1397n
meas tran vct3_t find v(xt3.xota.vctrl) at=1447n
let c1 = (v(t1p) + v(t1n))/2
let c2 = (v(t2p) + v(t2n))/2
let c3 = (v(t3p) + v(t3n))/2
meas tran cm1_t find c1 at=1447n
meas tran cm2_t find c2 at=1397n
meas tran cm3_t find c3 at=1447n
meas tran cm1_p find c1 at=1347n
meas tran cm2_p find c2 at=1297n
meas tran cm3_p find c3 at=1347n
let ok = 1
let vddhv = v(vddh)[0]
set vddhv = "$&vddhv"
set anc1 = "$&vct1_t"
set cmt1 = "$&cm1_t"
let cmerr1 = (cm1_t - vocm_t)*1000
echo "transient: OTA1 vctrl $&vct1_t V, output CM - VOCM $&cmerr1 mV (one cycle earlier $&cm1_p)"
set cme1 = "$&cmerr1"
if abs(cm1_t - cm1_p) > 1m
  let ok = 0
  echo "OTA1: output CM not settled in the transient"
end
alter vanc1 dc = $anc1
alter vcmt1 dc = $cmt1
set anc2 = "$&vct2_t"
set cmt2 = "$&cm2_t"
let cmerr2 = (cm2_t - vocm_t2)*1000
echo "transient: OTA2 vctrl $&vct2_t V, output CM - VOCM $&cmerr2 mV (one cycle earlier $&cm2_p)"
set cme2 = "$&cmerr2"
if abs(cm2_t - cm2_p) > 1m
  let ok = 0
  echo "OTA2: output CM not settled in the transient"
end
alter vanc2 dc = $anc2
alter vcmt2 dc = $cmt2
set anc3 = "$&vct3_t"
set cmt3 = "$&cm3_t"
let cmerr3 = (cm3_t - vocm_t)*1000
echo "transient: OTA3 vctrl $&vct3_t V, output CM - VOCM $&cmerr3 mV (one cycle earlier $&cm3_p)"
set cme3 = "$&cmerr3"
if abs(cm3_t - cm3_p) > 1m
  let ok = 0
  echo "OTA3: output CM not settled in the transient"
end
alter vanc3 dc = $anc3
alter vcmt3 dc = $cmt3
if (ibo lt 5) or (ibo gt 17) or (ibs lt 1) or (ibs gt 3.4)
  let ok = 0
  echo "bias: a current outside the bias block's design range (OTA 10 uA, servo 2 uA, -50 % .. +70 %)"
end
set ok = "$&ok"
alter vddt dc = 0
* the DC paths' inductors to their .ac value (see the header)
alter lf1p = 1
alter lf1n = 1
alter lf2p = 1
alter lf2n = 1
alter lf3p = 1
alter lf3n = 1
* ---- operating point, state a: anchors, then the leakage drop across RCT added back
op
let d1 = v(vct1) - v(vcg1)
let a1 = $anc1 + d1
set a1a = "$&a1"
let d2 = v(vct2) - v(vcg2)
let a2 = $anc2 + d2
set a2a = "$&a2"
let d3 = v(vct3) - v(vcg3)
let a3 = $anc3 + d3
set a3a = "$&a3"
alter vanc1 dc = $a1a
alter vanc2 dc = $a2a
alter vanc3 dc = $a3a
op
let okop = 1
let vocmo = v(vocm)
let ep = (v(o1p) - vocmo)*1000
let en = (v(o1n) - vocmo)*1000
echo "state a: OTA1 outputs - VOCM $&ep $&en mV"
if abs(ep) > 10
  let okop = 0
end
if abs(en) > 10
  let okop = 0
end
let ep = (v(o2p) - vocmo)*1000
let en = (v(o2n) - vocmo)*1000
echo "state a: OTA2 outputs - VOCM $&ep $&en mV"
if abs(ep) > 10
  let okop = 0
end
if abs(en) > 10
  let okop = 0
end
let ep = (v(o3p) - vocmo)*1000
let en = (v(o3n) - vocmo)*1000
echo "state a: OTA3 outputs - VOCM $&ep $&en mV"
if abs(ep) > 10
  let okop = 0
end
if abs(en) > 10
  let okop = 0
end
set okopa = "$&okop"
* ---- OTA1, differential loop
alter @vz1p[acmag] = 1
alter @vz1n[acmag] = 1
alter @vz1n[acphase] = 180
ac dec 20 1meg 10g
set pv = $curplot
let tv = -(v(a1p) - v(a1n))/(v(o1p) - v(o1n))
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
alter @iz1n[acphase] = 180
ac dec 20 1meg 10g
let i1 = -i(vz1p) + i(vz1n)
let ti = (2 - i1)/i1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
let fref = fc/10
meas ac tref find tdb at=fref
meas ac phref find tph at=fref
meas ac ph find tph at=fc
let pm = 180 + ph - 360*floor((phref + 180)/360)
let fcm = fc/1e6
echo "OTA1 differential loop: crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
set dm1 = "$&pm"
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
* ---- OTA1, common-mode (CMFB) loop
alter @vzc1[acmag] = 1
ac dec 20 1meg 10g
set pv = $curplot
let tv = -v(vcs1)/v(vcg1)
alter @vzc1[acmag] = 0
alter @izc1[acmag] = 1
ac dec 20 1meg 10g
let i1 = -i(vzc1)
let ti = (1 - i1)/i1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
let fref = fc/10
meas ac tref find tdb at=fref
meas ac phref find tph at=fref
meas ac ph find tph at=fc
let pm = 180 + ph - 360*floor((phref + 180)/360)
let fcm = fc/1e6
echo "OTA1 common-mode loop: crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
set cm1 = "$&pm"
alter @izc1[acmag] = 0
* ---- OTA3, differential loop
alter @vz3p[acmag] = 1
alter @vz3n[acmag] = 1
alter @vz3n[acphase] = 180
ac dec 20 1meg 10g
set pv = $curplot
let tv = -(v(a3p) - v(a3n))/(v(o3p) - v(o3n))
alter @vz3p[acmag] = 0
alter @vz3n[acmag] = 0
alter @iz3p[acmag] = 1
alter @iz3n[acmag] = 1
alter @iz3n[acphase] = 180
ac dec 20 1meg 10g
let i1 = -i(vz3p) + i(vz3n)
let ti = (2 - i1)/i1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
let fref = fc/10
meas ac tref find tdb at=fref
meas ac phref find tph at=fref
meas ac ph find tph at=fc
let pm = 180 + ph - 360*floor((phref + 180)/360)
let fcm = fc/1e6
echo "OTA3 differential loop: crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
set dm3 = "$&pm"
alter @iz3p[acmag] = 0
alter @iz3n[acmag] = 0
* ---- OTA3, common-mode (CMFB) loop
alter @vzc3[acmag] = 1
ac dec 20 1meg 10g
set pv = $curplot
let tv = -v(vcs3)/v(vcg3)
alter @vzc3[acmag] = 0
alter @izc3[acmag] = 1
ac dec 20 1meg 10g
let i1 = -i(vzc3)
let ti = (1 - i1)/i1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
let fref = fc/10
meas ac tref find tdb at=fref
meas ac phref find tph at=fref
meas ac ph find tph at=fc
let pm = 180 + ph - 360*floor((phref + 180)/360)
let fcm = fc/1e6
echo "OTA3 common-mode loop: crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
set cm3 = "$&pm"
alter @izc3[acmag] = 0
* ---- state B: phi2 (INTEG2 transfers)
alter vq1 dc = 0
alter vq1d dc = 0
alter vq2 dc = $vddhv
alter vq2d dc = $vddhv
* ---- operating point, state b: anchors, then the leakage drop across RCT added back
op
let d1 = v(vct1) - v(vcg1)
let a1 = $anc1 + d1
set a1b = "$&a1"
let d2 = v(vct2) - v(vcg2)
let a2 = $anc2 + d2
set a2b = "$&a2"
let d3 = v(vct3) - v(vcg3)
let a3 = $anc3 + d3
set a3b = "$&a3"
alter vanc1 dc = $a1b
alter vanc2 dc = $a2b
alter vanc3 dc = $a3b
op
let okop = 1
let vocmo = v(vocm)
let ep = (v(o1p) - vocmo)*1000
let en = (v(o1n) - vocmo)*1000
echo "state b: OTA1 outputs - VOCM $&ep $&en mV"
if abs(ep) > 10
  let okop = 0
end
if abs(en) > 10
  let okop = 0
end
let ep = (v(o2p) - vocmo)*1000
let en = (v(o2n) - vocmo)*1000
echo "state b: OTA2 outputs - VOCM $&ep $&en mV"
if abs(ep) > 10
  let okop = 0
end
if abs(en) > 10
  let okop = 0
end
let ep = (v(o3p) - vocmo)*1000
let en = (v(o3n) - vocmo)*1000
echo "state b: OTA3 outputs - VOCM $&ep $&en mV"
if abs(ep) > 10
  let okop = 0
end
if abs(en) > 10
  let okop = 0
end
set okopb = "$&okop"
* ---- OTA2, differential loop
alter @vz2p[acmag] = 1
alter @vz2n[acmag] = 1
alter @vz2n[acphase] = 180
ac dec 20 1meg 10g
set pv = $curplot
let tv = -(v(a2p) - v(a2n))/(v(o2p) - v(o2n))
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
alter @iz2n[acphase] = 180
ac dec 20 1meg 10g
let i1 = -i(vz2p) + i(vz2n)
let ti = (2 - i1)/i1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
let fref = fc/10
meas ac tref find tdb at=fref
meas ac phref find tph at=fref
meas ac ph find tph at=fc
let pm = 180 + ph - 360*floor((phref + 180)/360)
let fcm = fc/1e6
echo "OTA2 differential loop: crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
set dm2 = "$&pm"
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
* ---- OTA2, common-mode (CMFB) loop
alter @vzc2[acmag] = 1
ac dec 20 1meg 10g
set pv = $curplot
let tv = -v(vcs2)/v(vcg2)
alter @vzc2[acmag] = 0
alter @izc2[acmag] = 1
ac dec 20 1meg 10g
let i1 = -i(vzc2)
let ti = (1 - i1)/i1
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
let fref = fc/10
meas ac tref find tdb at=fref
meas ac phref find tph at=fref
meas ac ph find tph at=fc
let pm = 180 + ph - 360*floor((phref + 180)/360)
let fcm = fc/1e6
echo "OTA2 common-mode loop: crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
set cm2 = "$&pm"
alter @izc2[acmag] = 0
* ---- the trim DAC's reference servo: clocked I_ref, equivalent load, operating point, loop
set oks = 0
set dms = 0
* the servo's clocked transient runs the whole deck again: the DC paths' inductors back to 1 nH
alter lf1p = 1n
alter lf1n = 1n
alter lf2p = 1n
alter lf2n = 1n
alter lf3p = 1n
alter lf3n = 1n
tran 1n 4u 0 10n
let irefa = @n.xda.xcore.xmc.nsg13_lv_nmos[ids]
let ira = -1
let vxa = -1
meas tran ira avg irefa from=3u to=4u
meas tran vxa avg v(xda.x) from=3u to=4u
if (ira gt 0) and (vxa gt 0)
  let req = vxa/ira
  let iran = ira*1e9
  let reqm = req*1e-6
  echo "servo: clocked I_ref $&iran nA at V(X) $&vxa V: equivalent load $&reqm Mohm"
  set req_s = $&req
  set ira_s = $&ira
  alter rlb = $req_s
  op
  let irb = i(vrl)
  let dpct = 100*(irb/$ira_s - 1)
  echo "servo: I_ref at the .ac operating point $&dpct % off the clocked value"
  if abs(dpct) lt 5
    alter @vinj[acmag] = 1
    ac dec 40 100 1g
    let tl = -v(xsb)/v(xab)
    let tmag = db(tl)
    let tph = 180*cph(tl)/pi
    let fu = -1
    meas ac fu when tmag=0 fall=1
    if fu gt 0
      let phu = -1e3
      meas ac phu find tph at=fu
      if phu gt -1e3
        let spm = 180 + phu
        let fum = fu*1e-6
        echo "servo loop: crossover $&fum MHz, PM $&spm deg"
        set dms = "$&spm"
        set oks = 1
      end
    end
    alter @vinj[acmag] = 0
  end
else
  echo "servo: the clocked reference measures failed"
end
* ======== the bandgap's amplifier loop (gailad_bandgap_core, probe between GA and G)
set okbg = 0
set dmbg = 0
op
let vddbgv = v(vdd)
set vddbgs = "$&vddbgv"
echo "bandgap: supply switched on at $vddbgs V"
alter vdbg dc = $vddbgs
op
let vrc = v(vrefc)
let vrr = v(vrefr)
echo "bandgap: V_ref $&vrc V with the probe in place, $&vrr V closed"
if (vrc gt 0.351) and (vrc lt 0.429)
  alter @vzbg[acmag] = 1
  ac dec 20 100 10g
  set pv = $curplot
  let tv = -v(gabg)/v(gbg)
  alter @vzbg[acmag] = 0
  alter @izbg[acmag] = 1
  ac dec 20 100 10g
  let i1 = -i(vzbg)
  let ti = (1 - i1)/i1
  let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc = -1
  meas ac fc when tdb=0 fall=last
  if fc gt 0
    let fref = fc/10
    meas ac tref find tdb at=fref
    meas ac phref find tph at=fref
    meas ac ph find tph at=fc
    let pm = 180 + ph - 360*floor((phref + 180)/360)
    let fcm = fc/1e6
    let tdc = tdb[0]
    echo "bandgap amplifier loop: DC $&tdc dB, crossover $&fcm MHz, |T| $&tref dB at a tenth of it, PM $&pm deg"
    set dmbg = "$&pm"
    set okbg = 1
  end
  alter @izbg[acmag] = 0
else
  echo "bandgap: V_ref off its design value at the operating point (0.39 V +- 10 %): no loop figure"
end
* ---- the lowest of the five differential loops, the lowest of the three CMFB loops
let min_dm = min(min(min($dm1, min($dm2, $dm3)), $dms), $dmbg)
let min_cm = min($cm1, min($cm2, $cm3))
let okall = $ok * $okopa * $okopb * $oks * $okbg
if okall = 1
  echo "dm_pm_i1 = $dm1"
  echo "dm_pm_i2 = $dm2"
  echo "dm_pm_i3 = $dm3"
  echo "cm_pm_i1 = $cm1"
  echo "cm_pm_i2 = $cm2"
  echo "cm_pm_i3 = $cm3"
  echo "dm_pm_servo = $dms"
  echo "dm_pm_bandgap = $dmbg"
  echo "dm_pm_deg = $&min_dm"
  echo "cm_pm_deg = $&min_cm"
  echo "cm_err_i1_mv = $cme1"
  echo "cm_err_i2_mv = $cme2"
  echo "cm_err_i3_mv = $cme3"
  let cmw = max(abs($cme1), max(abs($cme2), abs($cme3)))
  echo "cm_err_mv = $&cmw"
else
  echo "FAIL: transient not settled, an output off VOCM +- 10 mV, or the servo or bandgap unmeasured (ok $ok, state A $okopa, state B $okopb, servo $oks, bandgap $okbg)"
end
.endc
.end
