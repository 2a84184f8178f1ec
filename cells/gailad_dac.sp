* gailad_dac: 7-bit current-steering trim DAC with a DITHER cell, into INTEG1's summing nodes.
*
* Convention (code c = T6..T0, d = DITHER):  i_p - i_n = (2*(c + d) - 128) * I_u
*   128 unit currents in all (127 in the binary cells, 1 in the DITHER cell), each steered to IOUTP
*   when its bit is 1, to IOUTN when 0; NMOS sinks take 64 I_u from each side (common mode nulled).
*   Code 64 with d = 0 is exact mid-scale (zero); code 127 gives the largest i_p - i_n (+126 I_u),
*   code 0 the most negative (-128 I_u); d = 1 adds one LSB (2 I_u), so DITHER toggling every cycle
*   gives the half code (DR-2).
* Reference (DR-4, R2-1): I_ref = V_ref * C_ref * f_s. V_ref comes from gailad_bandgap on the VREF
*   pin (~0.39 V, a gate: no current), so the step no longer follows VDD. C_ref = 1 cap_cmim unit of
*   7.5 um x 7.5 um: the integrators' unit square once it is enlarged from 5.2 um (C_u = 5 units
*   stays), so that C_ref / C_u is a ratio of equal units. The SC resistor (HV switches on P1/P2) is
*   held at V_ref by a servo (PMOS-input OTA driving an NMOS follower M_c); I_ref flows through the
*   PMOS diode master of 96 units; each cell is 1 unit.  I_u = I_ref / 96.
* Output step (DR-13): INTEG1's transresistance for a constant current is (1 - C_u/(2 C1)) R_eq/2 =
*   0.844 / (2 f_s C_u) (design/ladder.py), so one LSB (2 I_u) at OUT is
*   LSB_out = 0.844 * V(X) * (C_ref_eff / C_u) / 96 ~ 0.844 * 0.388 V * 0.204 / 96 = 0.70 mV,
*   reach 63 LSB_out = 44 mV toward code 127 (64 toward code 0), independent of VDD and of the
*   capacitor corner (C_ref/C_u is a ratio; the ~2 % of switch junction and wire on the SC node is
*   counted in the 0.204). i_p - i_n = +-128 I_u = +-0.9 uA (C_ref ~ 86 fF, I_ref ~ 0.34 uA).
* Unit PMOS: W = 0.5 um finger, L = 12 um (6 um2: sigma ~2.5% per unit in weak inversion); every
*   current device is made of equal 0.5 um fingers (ng = units), so narrow-width effects cancel in the ratios.
* Current (VDD = 1.2 V): IBIAS 2 uA + servo tail 0.4 uA + I_ref 0.35 uA + cells 0.45 uA
*   + sink mirror 0.22 uA: ~3.4 uA.
*
* The block is two parts: gailad_dac_core (cells, sinks, master, servo; XS the follower's source, XA
* the servo's sense input) and gailad_dac_sc (the switched-capacitor resistor). gailad_dac joins XS,
* XA and the SC resistor on one net. The servo's loop bench breaks the loop between XS and XA and
* loads XS with 1/(C_ref f_s); it is the same netlist.

.subckt gailad_dac T0 T1 T2 T3 T4 T5 T6 DITHER IOUTP IOUTN IBIAS VREF P1 P2 VDD VDDH VSS
Xcore T0 T1 T2 T3 T4 T5 T6 DITHER IOUTP IOUTN IBIAS VREF X X VDD VSS gailad_dac_core
Xsc   X P1 P2 VSS gailad_dac_sc
.ends gailad_dac

* Switched-capacitor resistor: C_ref charged to V(X) on P1, emptied to VSS on P2: I = V(X) C_ref f_s.
* HV NMOS switches (gates 0/VDDH): Ron ~ 8 kohm x 85 fF = 0.7 ns, settled to far below 1e-4 in a phase.
.subckt gailad_dac_sc X P1 P2 VSS
* Minimum width: their junctions add to C_ref (a gain error, not an offset).
XS1  X  P1 S   VSS sg13_hv_nmos w=0.3u l=0.45u
XS2  S  P2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* C_ref: one project unit, 7.5 um square (the integrators' C_u is 5 of these), top plate on the
* switched node
XCr  S  VSS cap_cmim w=7.5u l=7.5u mm_ok=1
Xw_s S  VSS cparasitic c=1f
.ends gailad_dac_sc

.subckt gailad_dac_core T0 T1 T2 T3 T4 T5 T6 DITHER IOUTP IOUTN IBIAS VREF XS XA VDD VSS
* ---- V_ref: the VREF pin (gailad_bandgap), straight onto the servo's input gate ----

* ---- servo bias: IBIAS (2 uA sunk by the bias block) -> 0.4 uA PMOS tail ----
XMb1 IBIAS IBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XMb2 tls   IBIAS VDD VDD sg13_lv_pmos w=0.4u l=2u

* ---- servo OTA: PMOS pair (inputs at V_ref ~ 0.39 V), NMOS mirror load, output N ----
* XA on the output side: XA up -> less current in MA2 -> N down -> M_c current down (negative
* feedback). NMOS load: the output's balance point (VGS of MA3) and the level N must reach
* (V_ref + VGS of M_c) both sit on VSS, so a VDD step asks nothing of the gain; with a PMOS load
* (the first cut) the balance point followed VDD and the ~40x gain left V(X) 6 mV higher at 1.32 V
* than at 1.08 V (1.5 % of the trim step).
* 0.2 uA a side, weak inversion: gm ~ 5.5 uS; C_c = 1.45 pF at N sets the unity gain
* (~3.5 Mrad/s) well below the follower's pole at X (gm_c / C_X ~ 12 Mrad/s at I_ref ~ 0.35 uA).
* Pair W/L = 8: Vsg ~ 0.45 V leaves the tail ~0.2 V at VDD = 1.08 V.
XMa1 ma   VREF tls VDD sg13_lv_pmos w=16u l=2u ng=2
XMa2 N    XA   tls VDD sg13_lv_pmos w=16u l=2u ng=2
XMa3 ma   ma   VSS VSS sg13_lv_nmos w=1u l=8u
XMa4 N    ma   VSS VSS sg13_lv_nmos w=1u l=8u
XCc  N    VSS cap_cmim w=31u l=31u
* ---- follower M_c: holds XS at V_ref, passes I_ref up from the master diode ----
* N ~ V_ref + VGS ~ 0.65 V: inside the OTA's swing at every supply.
XMc  D    N    XS  VSS sg13_lv_nmos w=4u l=1u
* C_X: charge reservoir for C_ref's share at each P1 (ripple ~ V_ref * 85 fF / 850 fF)
XCx  XS   VSS cap_cmim w=22.6u l=22.6u
* ---- master: PMOS diode of 96 units (I_ref): sets LSB_out = 0.844 V_ref (C_ref/C_u) / 96 ----
XMm  D    D    VDD VDD sg13_lv_pmos w=48u l=12u ng=96

* ---- binary cells (1, 2, ..., 64 units) and the DITHER cell (1 unit), gates on D ----
XC0  c0 D VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1
XC1  c1 D VDD VDD sg13_lv_pmos w=1u   l=12u ng=2
XC2  c2 D VDD VDD sg13_lv_pmos w=2u   l=12u ng=4
XC3  c3 D VDD VDD sg13_lv_pmos w=4u   l=12u ng=8
XC4  c4 D VDD VDD sg13_lv_pmos w=8u   l=12u ng=16
XC5  c5 D VDD VDD sg13_lv_pmos w=16u  l=12u ng=32
XC6  c6 D VDD VDD sg13_lv_pmos w=32u  l=12u ng=64
XCd  cd D VDD VDD sg13_lv_pmos w=0.5u l=12u ng=1
* each steered by its bit: NMOS to IOUTP (gate T), NMOS to IOUTN (gate T_b from a local inverter).
* Both switches are NMOS so the cell node sits at VCMI + ~0.1 V in either state: no charge to move
* when a bit (or DITHER, every cycle) changes. At VCMI = VDD/4 the on switch gets ~0.8 V of drive,
* the off one -0.3 V (no subthreshold leak into the summing nodes).
XI0p tb0 T0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI0n tb0 T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP0  IOUTP T0 c0 VSS sg13_lv_nmos w=0.3u l=0.13u
XN0  IOUTN tb0 c0 VSS sg13_lv_nmos w=0.3u l=0.13u
XI1p tb1 T1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI1n tb1 T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP1  IOUTP T1 c1 VSS sg13_lv_nmos w=0.3u l=0.13u
XN1  IOUTN tb1 c1 VSS sg13_lv_nmos w=0.3u l=0.13u
XI2p tb2 T2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI2n tb2 T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP2  IOUTP T2 c2 VSS sg13_lv_nmos w=0.3u l=0.13u
XN2  IOUTN tb2 c2 VSS sg13_lv_nmos w=0.3u l=0.13u
XI3p tb3 T3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI3n tb3 T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP3  IOUTP T3 c3 VSS sg13_lv_nmos w=0.3u l=0.13u
XN3  IOUTN tb3 c3 VSS sg13_lv_nmos w=0.3u l=0.13u
XI4p tb4 T4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI4n tb4 T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP4  IOUTP T4 c4 VSS sg13_lv_nmos w=0.3u l=0.13u
XN4  IOUTN tb4 c4 VSS sg13_lv_nmos w=0.3u l=0.13u
XI5p tb5 T5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI5n tb5 T5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP5  IOUTP T5 c5 VSS sg13_lv_nmos w=0.3u l=0.13u
XN5  IOUTN tb5 c5 VSS sg13_lv_nmos w=0.3u l=0.13u
XI6p tb6 T6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XI6n tb6 T6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XP6  IOUTP T6 c6 VSS sg13_lv_nmos w=0.3u l=0.13u
XN6  IOUTN tb6 c6 VSS sg13_lv_nmos w=0.3u l=0.13u
XIdp tbd DITHER VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIdn tbd DITHER VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* DITHER toggles every cycle: both its switches are driven by matched inverters (tdd = buffered
* DITHER, tbd = its complement) so the charge one edge moves between the outputs is undone by the
* next edge; driven straight from DITHER the slow input edge moved ~0.4 fC net per cycle (-0.7 LSB).
XIdp2 tdd tbd VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIdn2 tdd tbd VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPd  IOUTP tdd cd VSS sg13_lv_nmos w=0.15u l=0.13u
XNd  IOUTN tbd cd VSS sg13_lv_nmos w=0.15u l=0.13u

* ---- common-mode null: 64 units mirrored into an NMOS diode, one NMOS sink per side ----
XMs1 ns   D  VDD VDD sg13_lv_pmos w=32u l=12u ng=64
XMs2 ns   ns VSS VSS sg13_lv_nmos w=2u l=8u
XMs3 IOUTP ns VSS VSS sg13_lv_nmos w=2u l=8u
XMs4 IOUTN ns VSS VSS sg13_lv_nmos w=2u l=8u

* ---- estimated wire loads ----
Xw_d  D  VSS cparasitic c=10f
Xw_x  XS VSS cparasitic c=3f
Xw_p  IOUTP VSS cparasitic c=5f
Xw_n  IOUTN VSS cparasitic c=5f
.ends gailad_dac_core
