* gailad_integ3: third integrator of the ladder (C3 with the load termination), fully
* differential, parasitic-insensitive bottom-plate SC integrator; transfers on phi1; OUT = V3.
*   V3(n+1) = V3(n) + a3*[V2(n+1/2) - V3(n+1)],   a3 = Cu/C3 = 5/16
* V2 branch delayed (direct): sample on phi2, transfer on phi1 (P and N bottom plates shorted).
* Damping branch delay-free (it inverts by itself, so not crossed): bottom plate at CM in phi2
* (P and N shorted, i.e. at the output CM), at its own output (same side) in phi1; top plate at
* VCMI in phi2 and at the summing node in phi1. Both branches share the top-plate switches.
* Switch sizes as in gailad_integ1: sampling switches W=1u, top plates W=2u, P-N shorting
* switches W=0.3u (see gailad_integ1), L=0.45u.

.subckt gailad_integ3 V2P V2N OUTP OUTN VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS
XN   V2P V2N OUTP OUTN SUMP SUMN VCMI P1 P1D P2 P2D VSS gailad_integ3_net
XOTA SUMN SUMP OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS gailad_ota
.ends gailad_integ3

.subckt gailad_integ3_net V2P V2N OUTP OUTN SUMP SUMN VCMI P1 P1D P2 P2D VSS
* ---- top plates: VCMI in phi2, summing node in phi1
XTSP TPP  P2  VCMI VSS sg13_hv_nmos w=2u l=0.45u
XTSN TPN  P2  VCMI VSS sg13_hv_nmos w=2u l=0.45u
XTTP TPP  P1  SUMP VSS sg13_hv_nmos w=2u l=0.45u
XTTN TPN  P1  SUMN VSS sg13_hv_nmos w=2u l=0.45u
* ---- V2 branch (direct, delayed): sampled in phi2
XASP BAP  P2D V2P VSS sg13_hv_nmos w=1u l=0.45u
XASN BAN  P2D V2N VSS sg13_hv_nmos w=1u l=0.45u
XAHS BAP  P1D BAN VSS sg13_hv_nmos w=0.3u l=0.45u
* ---- damping branch (delay-free): CM in phi2, own output in phi1
XDHS BDP  P2D BDN  VSS sg13_hv_nmos w=0.3u l=0.45u
XDOP BDP  P1D OUTP VSS sg13_hv_nmos w=1u l=0.45u
XDON BDN  P1D OUTN VSS sg13_hv_nmos w=1u l=0.45u
* ---- estimated wire loads (the output also runs to the comparator and off the block)
XWSP SUMP 0 cparasitic c=10f
XWSN SUMN 0 cparasitic c=10f
XWTP TPP  0 cparasitic c=10f
XWTN TPN  0 cparasitic c=10f
XWOP OUTP 0 cparasitic c=25f
XWON OUTN 0 cparasitic c=25f
XWAP BAP  0 cparasitic c=8f
XWAN BAN  0 cparasitic c=8f
XWDP BDP  0 cparasitic c=8f
XWDN BDN  0 cparasitic c=8f
* ---- capacitor arrays
* BEGIN GENERATED ARRAYS (cells/gen_arrays.py; edit the script, not these lines)
* C3, P side: 16 units
XC3P01 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P02 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P03 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P04 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P05 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P06 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P07 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P08 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P09 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P10 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P11 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P12 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P13 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P14 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P15 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
XC3P16 SUMP OUTP cap_cmim w=7.5u l=7.5u mm_ok=1
* C3, N side: 16 units
XC3N01 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N02 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N03 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N04 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N05 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N06 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N07 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N08 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N09 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N10 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N11 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N12 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N13 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N14 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N15 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
XC3N16 SUMN OUTN cap_cmim w=7.5u l=7.5u mm_ok=1
* V2 branch (direct, delayed), P side: 5 units
XCAP01 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP02 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP03 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP04 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
XCAP05 TPP BAP cap_cmim w=7.5u l=7.5u mm_ok=1
* V2 branch (direct, delayed), N side: 5 units
XCAN01 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN02 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN03 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN04 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
XCAN05 TPN BAN cap_cmim w=7.5u l=7.5u mm_ok=1
* damping branch (delay-free), P side: 5 units
XCDP01 TPP BDP cap_cmim w=7.5u l=7.5u mm_ok=1
XCDP02 TPP BDP cap_cmim w=7.5u l=7.5u mm_ok=1
XCDP03 TPP BDP cap_cmim w=7.5u l=7.5u mm_ok=1
XCDP04 TPP BDP cap_cmim w=7.5u l=7.5u mm_ok=1
XCDP05 TPP BDP cap_cmim w=7.5u l=7.5u mm_ok=1
* damping branch (delay-free), N side: 5 units
XCDN01 TPN BDN cap_cmim w=7.5u l=7.5u mm_ok=1
XCDN02 TPN BDN cap_cmim w=7.5u l=7.5u mm_ok=1
XCDN03 TPN BDN cap_cmim w=7.5u l=7.5u mm_ok=1
XCDN04 TPN BDN cap_cmim w=7.5u l=7.5u mm_ok=1
XCDN05 TPN BDN cap_cmim w=7.5u l=7.5u mm_ok=1
* END GENERATED ARRAYS
.ends gailad_integ3_net
