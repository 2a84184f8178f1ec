* gailad_ota: fully differential folded-cascode OTA, PMOS input pair, switched-capacitor CMFB.
* OUTP - OUTN = A*(INP - INN). Input common mode VCMI (VDD/4, set by the integrator's switches),
* output common mode VOCM (VDD/2, held by the SC CMFB).
* IBIAS: 10 uA sunk by gailad_bias; every internal bias is mirrored from the PMOS diode MB0.
* P1: the OTA's transfer phase (CMFB caps CS refreshed to VOCM/VBN, off the outputs).
* P2: the other phase (CS in parallel with CC). An integrator that transfers on phi2 wires P1<-P2.
* VDDH is not used inside (switch gates swing 0/VDDH from P1/P2); kept for the port contract.
*
* Currents (typical): tail 70 uA (60 to the pair, 10 to the boosters), each output branch 30 uA,
* each bottom sink 65 uA, three bias branches of 10 uA: about 155 uA from VDD (budget 250 uA).
* 20 MOS, 8 HV switches, 8 cap_cmim units.
.subckt gailad_ota INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS
X0 INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS VCTRL VCTRL gailad_ota_core
.ends gailad_ota

* The core has the CMFB control node in two halves: VCS (the sensing caps' plate) and VCG (the
* folding sinks' gates). gailad_ota ties them; the loop bench opens them to measure the CM loop.
.subckt gailad_ota_core INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS VCS VCG

* ---- bias: PMOS diode at IBIAS (VBP), L=0.5u like every PMOS current source it feeds
XMB0  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u
* VBN: CMFB nominal sink gate voltage; 10 uA into a ~1/6 copy of MN1/MN2 (65 uA, 16u at L=0.5u),
* set wider than the 1/6.5 copy (2.5u) so that the integrators' outputs sit within ~3 mV of VOCM in their
* transfer phase (the sinks run at lower Vds than the diode; the CMFB's charge injection)
XMB1  VBN   IBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u
XMB2  VBN   VBN   VSS VSS sg13_lv_nmos w=2.8u l=0.5u
* VCP: PMOS cascode gate; 10 uA sunk by a VBN copy from a narrow PMOS diode
XMB5  VCP   VBN   VSS VSS sg13_lv_nmos w=2.8u l=0.5u
XMB6  VCP   VCP   VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* ---- tail: 70 uA (7x MB0): 2 x 30 uA to the input pair (weak inversion, gm/Id ~ 19) and
* 2 x 5 uA to the cascode boosters
XM0   TAIL  IBIAS VDD VDD sg13_lv_pmos w=28u l=0.5u ng=4
XM1   FN    INP   TAIL VDD sg13_lv_pmos w=64u l=0.5u ng=8
XM2   FP    INN   TAIL VDD sg13_lv_pmos w=64u l=0.5u ng=8

* ---- folding sinks, gate from the CMFB (VCTRL ~ VBN); 65 uA each (>= the input pair's 60 uA, so
* a fully steered pair never starves a cascode); 4 uA/um at L=0.5u keeps Vdsat ~ 0.15 V below
* the fold nodes' ~0.2 V and their gate area (VCTRL's load) small against CC
XMN1  FN    VCG   VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2
XMN2  FP    VCG   VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2
* ---- NMOS cascodes, 30 uA, weak inversion (Vgs ~ 0.33 V) so that their gates GN/GP stay
* ~0.2 V below TAIL; gates driven by the boosters
XMN3  OUTN  GN    FN  VSS sg13_lv_nmos w=20u l=0.3u ng=2
XMN4  OUTP  GP    FP  VSS sg13_lv_nmos w=20u l=0.3u ng=2
* ---- boosters (regulated cascode): the halo-implanted lv NMOS has gm/gds ~ 25, too little for
* 60 dB in a plain cascode. A PMOS common-source stage, source at TAIL, gate at the fold node,
* 5 uA into a VBN-mirror load, drives the cascode gate (gain ~ 20, unity gain ~ 300 MHz).
* Referred to TAIL (= VCMI + Vsg of the input pair), the fold node settles at
* TAIL - Vsg(booster, ~0.9 uA/um) ~ 0.2 V at every corner, and the input pair keeps Vsd ~ Vsg.
XMG1  GN    FN    TAIL VDD sg13_lv_pmos w=5.5u l=1u
XMG2  GP    FP    TAIL VDD sg13_lv_pmos w=5.5u l=1u
XML1  GN    VBN   VSS VSS sg13_lv_nmos w=1.4u l=0.5u
XML2  GP    VBN   VSS VSS sg13_lv_nmos w=1.4u l=0.5u
* ---- PMOS cascodes (L=1u) and sources, 30 uA (3x MB0)
XMP3  OUTN  VCP   DN  VDD sg13_lv_pmos w=24u l=1u ng=4
XMP4  OUTP  VCP   DP  VDD sg13_lv_pmos w=24u l=1u ng=4
XMP1  DN    IBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2
XMP2  DP    IBIAS VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2

* ---- switched-capacitor CMFB: CC senses the output CM onto VCTRL; CS (refreshed to VOCM - VBN
* in P1) sets VCTRL's DC level in P2. CC and CS two cap_cmim units per side: an error halves each
* cycle. CC (2 x 83 fF) against the sinks' gates (~0.15 pF) passes ~1/2 of the output CM to
* VCTRL: the CM loop crosses over at 50-220 MHz with > 100 deg in the integrators; a larger
* share keeps the output CM step between the phases small (it is the VCTRL step that the
* phase-dependent input CM asks for, divided by that share).
XCC1  OUTP VCS   cap_cmim w=5.2u l=5.2u mm_ok=1
XCC2  OUTP VCS   cap_cmim w=5.2u l=5.2u mm_ok=1
XCC3  OUTN VCS   cap_cmim w=5.2u l=5.2u mm_ok=1
XCC4  OUTN VCS   cap_cmim w=5.2u l=5.2u mm_ok=1
XCS1  AP   BP    cap_cmim w=5.2u l=5.2u mm_ok=1
XCS2  AP   BP    cap_cmim w=5.2u l=5.2u mm_ok=1
XCS3  AN   BN    cap_cmim w=5.2u l=5.2u mm_ok=1
XCS4  AN   BN    cap_cmim w=5.2u l=5.2u mm_ok=1
* minimum HV switches: Ron ~ 10 kohm against 83 fF is 0.8 ns; their charge lands on CS/CC and is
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
