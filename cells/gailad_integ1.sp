* gailad_integ1: first integrator of the ladder (C1 with the source termination), fully
* differential, parasitic-insensitive bottom-plate SC integrator; transfers on phi1.
*   V1(n+1) = V1(n) + a1*[Vin(n+1/2) - V1(n) - V2(n+1/2)],   a1 = Cu/C1 = 5/16
* All three branches are of the delayed type: sample on phi2 (bottom plate at the input, top
* plate at VCMI), transfer on phi1 (P and N bottom plates shorted, top plate to the summing node).
* Vin direct; V1 (own output) and V2 crossed (P side samples the N input): negative.
* CALH = 1 (CALBH = 0): the Vin branch samples VOCM on both sides instead of INP/INN.
* SUMP/SUMN: the OTA's summing nodes (P: OUTP -> C1 -> SUMP = OTA INN), for the trim DAC.
* Bottom plates in the common-mode phase: P and N shorted rather than taken to VOCM: one switch
* instead of two per branch, no charge drawn from the VOCM divider, and the input CM (VDD/2 +- 0.1)
* moves no charge into the summing nodes; the differential charge is the same.
* Switch sizes: sg13_hv_nmos L=0.45u, every Ron*C under the plan's 2 ns with C_u = 0.43 pF (5 units
* of 7.5 um). Sampling switches W=1u (Ron ~ 3 kohm at 1.32 V with a 3.0 V gate: 1.3 ns against
* Cu); the CAL series pair W=2u each (same Ron in series); top plates W=2u (they carry 3 Cu near
* VCMI, Ron ~ 0.7 kohm, 0.9 ns). The P-N shorting switches are minimum (W=0.3u): they see only
* the bottom plates' CM (~VDD/2, Ron ~ 6 kohm against Cu/2, 1.3 ns), and
* their turn-on channel charge, drawn through the caps while the top plates sit on the summing
* nodes, pumps the summing nodes' CM up each cycle (by ~0.1 V with W=1u). P and N identical, so
* charge injection cancels differentially; top-plate switches open first (P1/P2), bottom-plate
* switches later (P1D/P2D), so the top plates' injection is signal-independent.
*
* The switches and arrays (gailad_integ1_net) are apart from the OTA so that the loop bench can
* open the OTA's outputs; gailad_integ1 is the two together.

.subckt gailad_integ1 INP INN V2P V2N OUTP OUTN SUMP SUMN CALH CALBH VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS
XN   INP INN V2P V2N OUTP OUTN SUMP SUMN CALH CALBH VOCM VCMI P1 P1D P2 P2D VSS gailad_integ1_net
* OTA: INP = SUMN, INN = SUMP; its CMFB refreshes in its transfer phase (P1)
XOTA SUMN SUMP OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS gailad_ota
.ends gailad_integ1

.subckt gailad_integ1_net INP INN V2P V2N OUTP OUTN SUMP SUMN CALH CALBH VOCM VCMI P1 P1D P2 P2D VSS
* ---- top plates (shared by the three branches of a side): VCMI in phi2, summing node in phi1
XTSP TPP  P2  VCMI VSS sg13_hv_nmos w=2u l=0.45u
XTSN TPN  P2  VCMI VSS sg13_hv_nmos w=2u l=0.45u
XTTP TPP  P1  SUMP VSS sg13_hv_nmos w=2u l=0.45u
XTTN TPN  P1  SUMN VSS sg13_hv_nmos w=2u l=0.45u
* ---- Vin branch (direct): INP/INN, or VOCM while CALH = 1, sampled in phi2
XICP XIP  CALBH INP  VSS sg13_hv_nmos w=2u l=0.45u
XICN XIN  CALBH INN  VSS sg13_hv_nmos w=2u l=0.45u
XIVP XIP  CALH  VOCM VSS sg13_hv_nmos w=2u l=0.45u
XIVN XIN  CALH  VOCM VSS sg13_hv_nmos w=2u l=0.45u
XISP BIP  P2D XIP VSS sg13_hv_nmos w=2u l=0.45u
XISN BIN  P2D XIN VSS sg13_hv_nmos w=2u l=0.45u
XIHS BIP  P1D BIN VSS sg13_hv_nmos w=0.3u l=0.45u
* ---- V1 feedback branch (crossed): P side samples OUTN
XFSP BFP  P2D OUTN VSS sg13_hv_nmos w=1u l=0.45u
XFSN BFN  P2D OUTP VSS sg13_hv_nmos w=1u l=0.45u
XFHS BFP  P1D BFN  VSS sg13_hv_nmos w=0.3u l=0.45u
* ---- V2 branch (crossed): P side samples V2N
XVSP BVP  P2D V2N VSS sg13_hv_nmos w=1u l=0.45u
XVSN BVN  P2D V2P VSS sg13_hv_nmos w=1u l=0.45u
XVHS BVP  P1D BVN VSS sg13_hv_nmos w=0.3u l=0.45u
* ---- no estimated wire loads: the block is drawn (layout/gailad_integ1.py), and its extracted
* netlist carries its wiring's capacitance
* ---- capacitor arrays
* BEGIN GENERATED ARRAYS (cells/gen_arrays.py; edit the script, not these lines)
* C1, P side: OUTP to the summing node SUMP: 16 units
XC1P01 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P02 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P03 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P04 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P05 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P06 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P07 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P08 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P09 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P10 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P11 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P12 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P13 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P14 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P15 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC1P16 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
* C1, N side: 16 units
XC1N01 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N02 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N03 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N04 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N05 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N06 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N07 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N08 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N09 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N10 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N11 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N12 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N13 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N14 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N15 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC1N16 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
* Vin branch, P side: 5 units
XCIP01 TPP BIP cap_cmim w=7.5u l=7.5u mm_ok=1
XCIP02 TPP BIP cap_cmim w=7.5u l=7.5u mm_ok=1
XCIP03 TPP BIP cap_cmim w=7.5u l=7.5u mm_ok=1
XCIP04 TPP BIP cap_cmim w=7.5u l=7.5u mm_ok=1
XCIP05 TPP BIP cap_cmim w=7.5u l=7.5u mm_ok=1
* Vin branch, N side: 5 units
XCIN01 TPN BIN cap_cmim w=7.5u l=7.5u mm_ok=1
XCIN02 TPN BIN cap_cmim w=7.5u l=7.5u mm_ok=1
XCIN03 TPN BIN cap_cmim w=7.5u l=7.5u mm_ok=1
XCIN04 TPN BIN cap_cmim w=7.5u l=7.5u mm_ok=1
XCIN05 TPN BIN cap_cmim w=7.5u l=7.5u mm_ok=1
* V1 feedback branch (crossed), P side: 5 units
XCFP01 TPP BFP cap_cmim w=7.5u l=7.5u mm_ok=1
XCFP02 TPP BFP cap_cmim w=7.5u l=7.5u mm_ok=1
XCFP03 TPP BFP cap_cmim w=7.5u l=7.5u mm_ok=1
XCFP04 TPP BFP cap_cmim w=7.5u l=7.5u mm_ok=1
XCFP05 TPP BFP cap_cmim w=7.5u l=7.5u mm_ok=1
* V1 feedback branch (crossed), N side: 5 units
XCFN01 TPN BFN cap_cmim w=7.5u l=7.5u mm_ok=1
XCFN02 TPN BFN cap_cmim w=7.5u l=7.5u mm_ok=1
XCFN03 TPN BFN cap_cmim w=7.5u l=7.5u mm_ok=1
XCFN04 TPN BFN cap_cmim w=7.5u l=7.5u mm_ok=1
XCFN05 TPN BFN cap_cmim w=7.5u l=7.5u mm_ok=1
* V2 branch (crossed), P side: 5 units
XCVP01 TPP BVP cap_cmim w=7.5u l=7.5u mm_ok=1
XCVP02 TPP BVP cap_cmim w=7.5u l=7.5u mm_ok=1
XCVP03 TPP BVP cap_cmim w=7.5u l=7.5u mm_ok=1
XCVP04 TPP BVP cap_cmim w=7.5u l=7.5u mm_ok=1
XCVP05 TPP BVP cap_cmim w=7.5u l=7.5u mm_ok=1
* V2 branch (crossed), N side: 5 units
XCVN01 TPN BVN cap_cmim w=7.5u l=7.5u mm_ok=1
XCVN02 TPN BVN cap_cmim w=7.5u l=7.5u mm_ok=1
XCVN03 TPN BVN cap_cmim w=7.5u l=7.5u mm_ok=1
XCVN04 TPN BVN cap_cmim w=7.5u l=7.5u mm_ok=1
XCVN05 TPN BVN cap_cmim w=7.5u l=7.5u mm_ok=1
* END GENERATED ARRAYS
.ends gailad_integ1_net
