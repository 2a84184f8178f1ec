* gailad_ota: fully differential folded-cascode OTA, PMOS input pair, switched-capacitor CMFB.
* OUTP - OUTN = A*(INP - INN). Input common mode VCMI (VDD/4, set by the integrator's switches),
* output common mode VOCM (VDD/2, held by the SC CMFB).
* IBIAS: 10 uA sunk by gailad_bias; every internal bias is mirrored from the PMOS diode MB0.
* P1: the OTA's transfer phase (CMFB caps CS refreshed to VOCM/VBN, off the outputs).
* P2: the other phase (CS in parallel with CC). An integrator that transfers on phi2 wires P1<-P2.
* VDDH is not used inside (switch gates swing 0/VDDH from P1/P2); kept for the port contract.
*
* Currents (typical): tail 140 uA (~117 to the pair, ~18 to the boosters), each output branch 60 uA,
* each bottom sink 130 uA, three bias branches of 10 uA: about 290 uA from VDD (budget 450 uA).
* Revision 2 doubled every width and current of the first circuit's OTA (mirror ratios from the
* same 10 uA kept): the integrators' enlarged unit (C_u 0.43 pF) doubled the load, which left
* GBW at 72 MHz and slew at 19 V/us at ss_cold; twice the gm and area also halves every noise
* power (thermal ~ 1/gm, flicker ~ 1/(W L) with the gm ratios kept).
* 20 MOS, 8 HV switches, 8 cap_cmim units.
.subckt gailad_ota INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS
X0 INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS VCTRL VCTRL gailad_ota_core
.ends gailad_ota

* The core has the CMFB control node in two halves: VCS (the sensing caps' plate) and VCG (the
* folding sinks' gates). gailad_ota ties them; the loop bench opens them to measure the CM loop.
.subckt gailad_ota_core INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS VCS VCG

* ---- bias: PMOS diode at IBIAS (VBP), L=0.5u like every PMOS current source it feeds
XMB0  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u
* VBN: CMFB nominal sink gate voltage; 10 uA into a ~1/11 copy of MN1/MN2 (130 uA, 32u at L=0.5u),
* set wider than the 1/13 copy (2.5u) so that the outputs sit within ~1.5 mV of VOCM in the OTA
* bench's clocked transient at every corner (the sinks run at lower Vds than the diode; the CMFB's
* charge injection). The output CM moves ~0.75 mV per 1 % of this width (2.8u gave -6 mV at tt,
* 3.4u +9 mV); its mirrors MB5, ML1, ML2 keep its width (MB5 10 uA; ML1, ML2 at L=1u, below).
XMB1  VBN   IBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u
XMB2  VBN   VBN   VSS VSS sg13_lv_nmos w=3.0u l=0.5u
* VCP: PMOS cascode gate; 10 uA sunk by a VBN copy (MB2's size) from a narrow PMOS diode
XMB5  VCP   VBN   VSS VSS sg13_lv_nmos w=3.0u l=0.5u
XMB6  VCP   VCP   VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* ---- tail: 140 uA (14x MB0): 2 x 60 uA to the input pair (weak inversion, gm/Id ~ 19; 64 um2
* a device for flicker) and 2 x 10 uA to the cascode boosters
XM0   TAIL  IBIAS VDD VDD sg13_lv_pmos w=56u l=0.5u ng=8
XM1   FN    INP   TAIL VDD sg13_lv_pmos w=128u l=0.5u ng=16
XM2   FP    INN   TAIL VDD sg13_lv_pmos w=128u l=0.5u ng=16

* ---- folding sinks, gate from the CMFB (VCTRL ~ VBN); 130 uA each (>= the input pair's 120 uA, so
* a fully steered pair never starves a cascode); 4 uA/um at L=0.5u keeps Vdsat ~ 0.15 V below
* the fold nodes' ~0.2 V and their gate area (VCTRL's load) small against CC
XMN1  FN    VCG   VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4
XMN2  FP    VCG   VSS VSS sg13_lv_nmos w=32u l=0.5u ng=4
* ---- NMOS cascodes, 60 uA, weak inversion, gates driven by the boosters. L=0.5u at 80u: the halo
* lv NMOS's threshold falls with L, so Vgs ~ 0.28 V (0.33 V at 40u/0.3u), which leaves the boosters
* ~0.1 V above their Vdsat with the fold node raised (below), and gm/gds ~ 18 (15 at 0.3u)
XMN3  OUTN  GN    FN  VSS sg13_lv_nmos w=80u l=0.5u ng=8
XMN4  OUTP  GP    FP  VSS sg13_lv_nmos w=80u l=0.5u ng=8
* ---- boosters (regulated cascode): the halo-implanted lv NMOS has gm/gds ~ 25, too little for
* 60 dB in a plain cascode. A PMOS common-source stage, source at TAIL, gate at the fold node,
* ~9 uA into a VBN-mirror load, drives the cascode gate (gain ~ 20, unity gain ~ 300 MHz).
* Referred to TAIL (= VCMI + Vsg of the input pair), the fold node settles at
* TAIL - Vsg(booster) and the input pair keeps Vsd ~ Vsg. Hot at VDD 1.08 V (VCMI 0.27 V) the
* 10 uA loads at L=0.5u left it at 0.162 V under the sinks' Vdsat of 0.173 V (58 dB at ss, 85 C).
* The loads at L=1u (same W: ~8.5 uA hot, ~10 uA cold, and half the gds) lower Vsg(booster) and
* raise the fold node ~30 mV (0.190 V, ss, 85 C, 1.08 V). Wider boosters would raise it further,
* but at 14u (and at 22u) the ss_cold DC point of the OTA bench falls into a second state (booster
* in triode, fold node near the output, tail source in triode): kept at 11u.
XMG1  GN    FN    TAIL VDD sg13_lv_pmos w=11u l=1u ng=2
XMG2  GP    FP    TAIL VDD sg13_lv_pmos w=11u l=1u ng=2
XML1  GN    VBN   VSS VSS sg13_lv_nmos w=3.0u l=1u
XML2  GP    VBN   VSS VSS sg13_lv_nmos w=3.0u l=1u
* ---- PMOS cascodes (L=1u) and sources, 60 uA (6x MB0)
XMP3  OUTN  VCP   DN  VDD sg13_lv_pmos w=48u l=1u ng=8
XMP4  OUTP  VCP   DP  VDD sg13_lv_pmos w=48u l=1u ng=8
XMP1  DN    IBIAS VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4
XMP2  DP    IBIAS VDD VDD sg13_lv_pmos w=24u l=0.5u ng=4

* ---- switched-capacitor CMFB: CC senses the output CM onto VCTRL; CS (refreshed to VOCM - VBN
* in P1) sets VCTRL's DC level in P2. CC and CS two cap_cmim units (7.5 um, the integrators' unit)
* per side: an error halves each cycle. CC (2 x 86 fF) against the sinks' gates (~0.3 pF) passes
* ~1/2 of the output CM to
* VCTRL: the CM loop crosses over at 50-220 MHz with > 100 deg in the integrators; a larger
* share keeps the output CM step between the phases small (it is the VCTRL step that the
* phase-dependent input CM asks for, divided by that share).
XCC1  OUTP VCS   cap_cmim w=7.5u l=7.5u mm_ok=1
XCC2  OUTP VCS   cap_cmim w=7.5u l=7.5u mm_ok=1
XCC3  OUTN VCS   cap_cmim w=7.5u l=7.5u mm_ok=1
XCC4  OUTN VCS   cap_cmim w=7.5u l=7.5u mm_ok=1
XCS1  AP   BP    cap_cmim w=7.5u l=7.5u mm_ok=1
XCS2  AP   BP    cap_cmim w=7.5u l=7.5u mm_ok=1
XCS3  AN   BN    cap_cmim w=7.5u l=7.5u mm_ok=1
XCS4  AN   BN    cap_cmim w=7.5u l=7.5u mm_ok=1
* minimum HV switches: Ron ~ 10 kohm against 171 fF is 1.7 ns; their charge lands on CS/CC and is
* part of the CM offset that the VBN sizing absorbs
XS1   AP  P1 VOCM  VSS sg13_hv_nmos w=0.3u l=0.45u
XS2   BP  P1 VBN   VSS sg13_hv_nmos w=0.3u l=0.45u
XS3   AN  P1 VOCM  VSS sg13_hv_nmos w=0.3u l=0.45u
XS4   BN  P1 VBN   VSS sg13_hv_nmos w=0.3u l=0.45u
XS5   AP  P2 OUTP  VSS sg13_hv_nmos w=0.3u l=0.45u
XS6   BP  P2 VCS   VSS sg13_hv_nmos w=0.3u l=0.45u
XS7   AN  P2 OUTN  VSS sg13_hv_nmos w=0.3u l=0.45u
XS8   BN  P2 VCS   VSS sg13_hv_nmos w=0.3u l=0.45u
.ends gailad_ota_core
