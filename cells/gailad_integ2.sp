* gailad_integ2: second integrator of the ladder (L2), fully differential, parasitic-insensitive
* bottom-plate SC integrator; transfers on phi2.
*   V2(n+1/2) = V2(n-1/2) + a2*[V1(n) - V3(n)],   a2 = Cu/L2 = 5/32
* Both branches delayed: sample on phi1 (bottom plate at the input, top plate at VCMI), transfer
* on phi2 (P and N bottom plates shorted, top plate to the summing node). V1 direct, V3 crossed.
* Bottom plates in the CM phase shorted P to N (see gailad_integ1 for why). Switch sizes as in
* gailad_integ1: sampling switches W=1u, top plates W=2u, P-N shorting
* switches W=0.3u (see gailad_integ1), L=0.45u, P and N identical.
* The OTA's CMFB refreshes in its transfer phase: its P1 pin takes P2 here.

.subckt gailad_integ2 V1P V1N V3P V3N OUTP OUTN VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS
XN   V1P V1N V3P V3N OUTP OUTN SUMP SUMN VCMI P1 P1D P2 P2D VSS gailad_integ2_net
XOTA SUMN SUMP OUTP OUTN IBIAS VOCM P2 P1 VDD VDDH VSS gailad_ota
.ends gailad_integ2

.subckt gailad_integ2_net V1P V1N V3P V3N OUTP OUTN SUMP SUMN VCMI P1 P1D P2 P2D VSS
* ---- top plates: VCMI in phi1, summing node in phi2
XTSP TPP  P1  VCMI VSS sg13_hv_nmos w=2u l=0.45u
XTSN TPN  P1  VCMI VSS sg13_hv_nmos w=2u l=0.45u
XTTP TPP  P2  SUMP VSS sg13_hv_nmos w=2u l=0.45u
XTTN TPN  P2  SUMN VSS sg13_hv_nmos w=2u l=0.45u
* ---- V1 branch (direct), sampled in phi1
XASP BAP  P1D V1P VSS sg13_hv_nmos w=1u l=0.45u
XASN BAN  P1D V1N VSS sg13_hv_nmos w=1u l=0.45u
XAHS BAP  P2D BAN VSS sg13_hv_nmos w=0.3u l=0.45u
* ---- V3 branch (crossed): P side samples V3N
XBSP BBP  P1D V3N VSS sg13_hv_nmos w=1u l=0.45u
XBSN BBN  P1D V3P VSS sg13_hv_nmos w=1u l=0.45u
XBHS BBP  P2D BBN VSS sg13_hv_nmos w=0.3u l=0.45u
* ---- estimated wire loads (L2 is a large array: more wire on its plates)
XWSP SUMP 0 cparasitic c=15f
XWSN SUMN 0 cparasitic c=15f
XWTP TPP  0 cparasitic c=10f
XWTN TPN  0 cparasitic c=10f
XWOP OUTP 0 cparasitic c=20f
XWON OUTN 0 cparasitic c=20f
XWAP BAP  0 cparasitic c=8f
XWAN BAN  0 cparasitic c=8f
XWBP BBP  0 cparasitic c=8f
XWBN BBN  0 cparasitic c=8f
* ---- capacitor arrays
* BEGIN GENERATED ARRAYS (cells/gen_arrays.py; edit the script, not these lines)
* L2, P side: 32 units
XC2P01 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P02 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P03 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P04 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P05 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P06 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P07 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P08 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P09 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P10 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P11 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P12 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P13 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P14 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P15 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P16 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P17 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P18 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P19 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P20 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P21 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P22 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P23 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P24 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P25 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P26 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P27 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P28 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P29 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P30 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P31 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC2P32 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
* L2, N side: 32 units
XC2N01 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N02 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N03 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N04 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N05 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N06 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N07 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N08 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N09 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N10 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N11 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N12 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N13 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N14 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N15 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N16 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N17 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N18 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N19 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N20 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N21 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N22 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N23 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N24 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N25 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N26 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N27 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N28 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N29 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N30 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N31 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC2N32 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
* V1 branch (direct), P side: 5 units
XCAP01 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP02 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP03 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP04 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP05 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
* V1 branch (direct), N side: 5 units
XCAN01 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN02 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN03 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN04 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN05 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
* V3 branch (crossed), P side: 5 units
XCBP01 TPP BBP cap_cmim w=7.5u l=7.5u mm_ok=1
XCBP02 TPP BBP cap_cmim w=7.5u l=7.5u mm_ok=1
XCBP03 TPP BBP cap_cmim w=7.5u l=7.5u mm_ok=1
XCBP04 TPP BBP cap_cmim w=7.5u l=7.5u mm_ok=1
XCBP05 TPP BBP cap_cmim w=7.5u l=7.5u mm_ok=1
* V3 branch (crossed), N side: 5 units
XCBN01 TPN BBN cap_cmim w=7.5u l=7.5u mm_ok=1
XCBN02 TPN BBN cap_cmim w=7.5u l=7.5u mm_ok=1
XCBN03 TPN BBN cap_cmim w=7.5u l=7.5u mm_ok=1
XCBN04 TPN BBN cap_cmim w=7.5u l=7.5u mm_ok=1
XCBN05 TPN BBN cap_cmim w=7.5u l=7.5u mm_ok=1
* END GENERATED ARRAYS
.ends gailad_integ2_net
