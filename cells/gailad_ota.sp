* gailad_ota: fully differential folded-cascode OTA, PMOS input pair, switched-capacitor CMFB.
* OUTP - OUTN = A*(INP - INN). Input common mode VCMI (VDD/4, set by the integrator's switches),
* output common mode VOCM (VDD/2, held by the SC CMFB).
* IBIAS: 10 uA sunk by gailad_bias; every internal bias is mirrored from the PMOS diode MB0.
* P1: the OTA's transfer phase (CMFB caps CS refreshed to VOCM/VBR, off the outputs).
* P2: the other phase (CS in parallel with CC). An integrator that transfers on phi2 wires P1<-P2.
* VDDH is not used inside (switch gates swing 0/VDDH from P1/P2); kept for the port contract.
*
* Currents by KCL at the operating point (OTA bench at tt, IBIAS = 10 uA; every current scales with
* IBIAS, 6.2 uA at ss_cold and 15.5 uA at ff_hot from gailad_bias): tail MM0 134.3 uA (14x MB0 at
* its lower Vsd) = pair 2 x 58.8 + boosters 2 x 5.6 + the replica's pair halves 2 x 1.9 and booster
* 1.7; each output branch (PMOS source, 9x MB0) 83.9 uA (its Vsd is only ~0.24 V); so each folding
* sink carries its pair half plus its output branch, 58.8 + 83.9 = 142.7 uA: 1.21 x the whole pair's
* 117.7 uA (1.23 at ss_cold, 1.21 at ff_hot). R3-2: a fully steered pair puts the whole pair current
* into one fold node, and that side's NMOS cascode still keeps ~25 uA (before R3-2 the sinks carried
* ~121 uA against a ~122 uA pair). Bias branches MB0 10, MB1 10.3, MB5 10.6 and the replica's MB3
* 5.5 uA: 338 uA from VDD (budget 450 uA).
* Revision 2 doubled every width and current of the first circuit's OTA (mirror ratios from the
* same 10 uA kept): the integrators' enlarged unit (C_u 0.43 pF) doubled the load, which left
* GBW at 72 MHz and slew at 19 V/us at ss_cold; twice the gm and area also halves every noise
* power (thermal ~ 1/gm, flicker ~ 1/(W L) with the gm ratios kept).
* 28 MOS, 9 HV switches (one a dummy), 8 cap_cmim units.
.subckt gailad_ota INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS
X0 INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS VCTRL VCTRL gailad_ota_core
.ends gailad_ota

* The core has the CMFB control node in two halves: VCS (the sensing caps' plate) and VCG (the
* folding sinks' gates). gailad_ota ties them; the loop bench opens them to measure the CM loop.
.subckt gailad_ota_core INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS VCS VCG

* ---- bias: PMOS diode at IBIAS (VBP), L=0.5u like every PMOS current source it feeds
XMB0  IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u
* VBN: NMOS bias for the VCP branch (MB5) and the boosters' loads (ML1, ML2, MR4): 10 uA into a
* diode
XMB1  VBN   IBIAS VDD VDD sg13_lv_pmos w=4u l=0.5u
XMB2  VBN   VBN   VSS VSS sg13_lv_nmos w=3.0u l=0.5u
* VBR: the CMFB's reference for the sinks' gate (CS is refreshed to VOCM - VBR), from a 1/16 replica
* of one half of the folded cascode (DR-17), so that VBR is the gate voltage that a sink needs for
* its current at the fold node's Vds, at every corner, supply and input CM:
*   MB3, MB4   PMOS source and cascode, 1/16 of MP1 and MP3 (gate VCP, so MB3 sits at MP1's Vds):
*              1/16 of the output branch (5.5 uA at tt), into VBR
*   MR5, MR6   1/32 of the input pair each, gates on INP and INN (the differential parts cancel),
*              sources on TAIL: 1/16 of a pair half (3.8 uA), into XR
*   MR1        one finger of a folding sink (1/16), gate on VBR, drain XR: it carries what a sink
*              carries, /16 (9.25 uA; the sink/replica ratio is 15.43, 15.51, 15.34 at tt, ss_cold,
*              ff_hot)
*   MR2        the NMOS cascode from VBR to XR (wider than 1/16: it sits at only 0.06..0.2 V of Vds)
*   MR3, MR4   a replica of the booster (source TAIL, gate XR, ~1.7 uA, MR4 1/3 of ML1) that
*              holds XR at TAIL - Vsg(booster), the fold nodes' level
* VBR sits 2.2, 0.9 and 4.0 mV above the sinks' gate voltage at tt, ss_cold and ff_hot (OTA bench).
* The first cut's plain diode (VBN, Vds = Vgs ~ 0.33..0.42 V against the fold nodes' ~0.19..0.25 V)
* left the output CM 3 to 10.5 mV low, by corner; a replica of the sink alone at the fold node's
* Vds, fed from an uncascoded 10 uA, 3 to 17 mV (the PMOS sources' current falls with their Vds,
* 0.17 V at ss_cold, and the pair's share with the tail's and the boosters').
XMB3  DR    IBIAS VDD VDD sg13_lv_pmos w=2.25u l=0.5u
XMB4  VBR   VCP   DR  VDD sg13_lv_pmos w=5.25u l=1.25u
XMR5  XR    INP   TAIL VDD sg13_lv_pmos w=4u l=0.5u
XMR6  XR    INN   TAIL VDD sg13_lv_pmos w=4u l=0.5u
XMR1  XR    VBR   VSS VSS sg13_lv_nmos w=2.5u l=0.5u
XMR2  VBR   GR    XR  VSS sg13_lv_nmos w=13.3u l=0.5u ng=2
XMR3  GR    XR    TAIL VDD sg13_lv_pmos w=3.6u l=1u
XMR4  GR    VBN   VSS VSS sg13_lv_nmos w=0.8u l=1.5u
* VCP: PMOS cascode gate; 10 uA sunk by a VBN copy (MB2's size) from a narrow PMOS diode
XMB5  VCP   VBN   VSS VSS sg13_lv_nmos w=3.0u l=0.5u
XMB6  VCP   VCP   VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* ---- tail: 134.3 uA (14x MB0): 2 x 59 uA to the input pair (weak inversion, gm/Id ~ 19; 64 um2
* a device for flicker), 2 x 5.6 uA to the cascode boosters, 3.8 uA to the pair's replica MR5, MR6
* and 1.7 uA to the replica booster MR3
XM0   TAIL  IBIAS VDD VDD sg13_lv_pmos w=56u l=0.5u ng=8
XM1   FN    INP   TAIL VDD sg13_lv_pmos w=128u l=0.5u ng=16
XM2   FP    INN   TAIL VDD sg13_lv_pmos w=128u l=0.5u ng=16

* ---- folding sinks, gate from the CMFB (VCTRL ~ VBR); by KCL each carries its pair half (59 uA)
* and its output branch (84 uA): 143 uA, >= 1.2 x the whole pair's 118 uA (R3-2), so a fully
* steered pair never starves a cascode; ~3.5 uA/um at L=0.5u keeps Vdsat ~ 0.15 V below the fold
* nodes' ~0.2 V and their gate area (VCTRL's load) small against CC. 16 fingers of 2.5u, so that
* the CMFB reference's replica MR1 is one such finger (a single 2.2u device, at the same current
* density, sat 33 mV above the sinks' gate voltage: the narrow-width threshold)
XMN1  FN    VCG   VSS VSS sg13_lv_nmos w=40u l=0.5u ng=16
XMN2  FP    VCG   VSS VSS sg13_lv_nmos w=40u l=0.5u ng=16
* ---- NMOS cascodes, 83 uA, weak inversion, gates driven by the boosters. L=0.5u at 120u: the halo
* lv NMOS's threshold falls with L, so Vgs ~ 0.28 V (0.33 V at 40u/0.3u), which leaves the boosters
* ~0.1 V above their Vdsat with the fold node raised (below), and gm/gds ~ 18 (15 at 0.3u)
XMN3  OUTN  GN    FN  VSS sg13_lv_nmos w=120u l=0.5u ng=12
XMN4  OUTP  GP    FP  VSS sg13_lv_nmos w=120u l=0.5u ng=12
* ---- boosters (regulated cascode): the halo-implanted lv NMOS has gm/gds ~ 25, too little for
* 60 dB in a plain cascode. A PMOS common-source stage, source at TAIL, gate at the fold node,
* ~5.6 uA into a VBN-mirror load, drives the cascode gate (gain ~ 24, unity gain ~ 220 MHz).
* Referred to TAIL (= VCMI + Vsg of the input pair), the fold node settles at
* TAIL - Vsg(booster) and the input pair keeps Vsd ~ Vsg. Hot at VDD 1.08 V (VCMI 0.27 V) the
* 10 uA loads at L=0.5u left it at 0.162 V under the sinks' Vdsat of 0.173 V (58 dB at ss, 85 C).
* The loads at L=1u (same W: ~8.5 uA hot, ~10 uA cold, and half the gds) lower Vsg(booster) and
* raise the fold node ~30 mV (0.190 V, ss, 85 C, 1.08 V). Wider boosters would raise it further,
* but at 14u (and at 22u) the ss_cold DC point of the OTA bench falls into a second state (booster
* in triode, fold node near the output, tail source in triode): kept at 11u.
* The loads at 2.4u/1.5u (3u/1u before): ~2 uA less a booster, which the tail gives to the input
* pair (+7 %: slew and GBW), half the loads' gds (booster gain), the fold node ~20 mV higher (the
* sinks' Vds); the pair's gain at +-0.3 V swing falls by ~2.5 dB (the cascodes' Vds at the low
* output). 2u/1u gave the same slew with the sinks at 1.21 times the pair; 1.5u/1u left 1.20.
XMG1  GN    FN    TAIL VDD sg13_lv_pmos w=11u l=1u ng=2
XMG2  GP    FP    TAIL VDD sg13_lv_pmos w=11u l=1u ng=2
XML1  GN    VBN   VSS VSS sg13_lv_nmos w=2.4u l=1.5u
XML2  GP    VBN   VSS VSS sg13_lv_nmos w=2.4u l=1.5u
* ---- PMOS cascodes and sources, 83 uA (9x MB0 at ~0.25 V of Vsd; 6x before R3-2, when the
* sinks carried only ~121 uA against the pair's ~122 uA). The PMOS side sets the output
* resistance: the cascodes at 84u/1.25u (72u/1u before: 0.4 dB more DC gain, the same Vdsat;
* 7 um fingers, as many as the drawn rows hold). At 85 C and VDD 1.08 V on fast devices the
* stack has 0.54 V for two Vdsat of ~0.23 V and its cascode sits 18 mV from triode: the DC gain
* there (~54 dB) would need ~4x the cascodes' area (216u/1.5u with MB6 0.9u: 60.1 dB)
XMP3  OUTN  VCP   DN  VDD sg13_lv_pmos w=84u l=1.25u ng=12
XMP4  OUTP  VCP   DP  VDD sg13_lv_pmos w=84u l=1.25u ng=12
XMP1  DN    IBIAS VDD VDD sg13_lv_pmos w=36u l=0.5u ng=8
XMP2  DP    IBIAS VDD VDD sg13_lv_pmos w=36u l=0.5u ng=8

* ---- switched-capacitor CMFB: CC senses the output CM onto VCTRL; CS (refreshed to VOCM - VBR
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
* part of the CM offset that the VBR replica's sizing absorbs
XS1   AP  P1 VOCM  VSS sg13_hv_nmos w=0.3u l=0.45u
XS2   BP  P1 VBR   VSS sg13_hv_nmos w=0.3u l=0.45u
XS3   AN  P1 VOCM  VSS sg13_hv_nmos w=0.3u l=0.45u
XS4   BN  P1 VBR   VSS sg13_hv_nmos w=0.3u l=0.45u
XS5   AP  P2 OUTP  VSS sg13_hv_nmos w=0.3u l=0.45u
XS6   BP  P2 VCS   VSS sg13_hv_nmos w=0.3u l=0.45u
XS7   AN  P2 OUTN  VSS sg13_hv_nmos w=0.3u l=0.45u
XS8   BN  P2 VCS   VSS sg13_hv_nmos w=0.3u l=0.45u
* dummy on VCS (drain and source on it, gate P1): XS6 and XS8 each put part of their channel charge
* and one overlap's coupling into VCS when P2 falls, and this device takes a whole channel's charge
* and two overlaps' from it when P1 rises (and the reverse at the other edges). Without it the
* output CM stepped up by 4.5 to 8 mV from the hold phase to the transfer phase (the step is that
* charge over CC). The split of XS6's charge depends on the CS side's capacitance, so the width is
* set by simulation: 0.3u left a 3.6 mV step (OTA bench, tt), 0.5u 0.3 to 1.0 mV at the three
* corners, 0.6u -1.4 mV. The plates' wiring moves the split: set on the drawn cell's extraction
* (the loop bench, each integrator's OTA drawn): 0.5u left the output CM 0.1 to 3.4 mV low (worst
* OTA1 -3.37 mV at ff_hot), 0.4u -1.56 to +0.92 mV at tt, ss_cold and ff_hot.
XS9   VCS P1 VCS   VSS sg13_hv_nmos w=0.4u l=0.45u
.ends gailad_ota_core
