* gailad_bandgap: current-mode bandgap reference (V_ref ~ 0.39 V for the trim DAC's servo).
*
* Core (sum of a PTAT and a CTAT current, as a current-mode bandgap does): the PMOS mirror M1, M2
* drives node A (Q1, one pnpMPA) and node B (R1 in series with Q2, eight pnpMPA in parallel, 1 : 8);
* R2A and R2B from A and B to VSS. The amplifier holds V(A) = V(B) = V_EB1, so each branch carries
*   I = V_EB1 / R2 (CTAT)  +  V_T ln(8) / R1 (PTAT),
* and M3 copies I into R3:  V_ref = R3 I.  R2B / R1 = 10 units sets the zero temperature coefficient
* (dV_EB/dT ~ -1.7 mV/K against (k/q) ln 8 = 0.18 mV/K); R3 / R2B = 3 / 10 units sets V_ref ~ 0.39 V.
* All resistors are one rppd unit (w = 0.5 um, l = 231 um, ~120 kohm), so V_ref is a ratio of
* units and V_EB: it does not follow the sheet resistance (only the current does, +-10 %).
*
* Amplifier: NMOS pair (inputs at V_EB, 0.63 V at 85 C to 0.83 V at -40 C), PMOS mirror load, output
* GA = gain * (V(B) - V(A)) onto the mirror gates G (B has the larger incremental resistance, so
* this is the negative-feedback sense). Its tail is mirrored from the core (M4 -> MND -> MT), so the
* reference needs nothing from outside; C_C from GA to VDD is the dominant pole.
*
* The low-current state: with the diodes nearly off, V(A) and V(B) are both I R2 and the pair sees
* no difference (a random offset would decide). R2A is one unit longer than R2B (11 : 10), so there
* V(A) - V(B) = I R2 / 10: 12 mV at 0.1 uA, several times the pair's offset, and the amplifier drives
* the current up until the diodes take over. At the operating point it only moves the PTAT/CTAT
* split a little (set with R2B's count).
* Start-up: the zero-current state (amplifier without tail current) is left by MSK, which pulls G
* low while the core is off: MSU (long, narrow, gate at VSS) pulls S up; once the core runs, MSD
* (a copy of the tail, ~0.5 uA) holds S near VSS against MSU (0.22 to 0.35 uA at ff_hot), and MSK
* is off. MSD no stronger than the tail: at twice the tail it already held S low at a few percent
* of the core current, and from a 1 ms ramp at ss_cold the core crept up from 10 % for 25 us.
* MSK is long (L = 8 um): at ff_hot, with S at 30-55 mV, a short one leaked 10-20 nA from G, an
* amplifier offset of 1-2 mV (1 % of V_ref).
*
* Current (tt, 1.2 V): M1, M2, M3 ~1.1 uA each, M4 0.55 uA (amplifier tail), MSU ~0.1 uA: ~4.8 uA
* (the bandgap alone after a 1 us ramp; 4.2 uA at ss_cold, 5.3 uA at ff_hot).
* Ports: VREF (output, into a gate), VDD, VSS. gailad_bandgap_core has the amplifier's output GA and
* the mirror gates G apart, for the loop bench (Middlebrook injection between them); gailad_bandgap
* joins them. It is the same netlist.

.subckt gailad_bandgap VREF VDD VSS
Xcore VREF G G VDD VSS gailad_bandgap_core
.ends gailad_bandgap

.subckt gailad_bandgap_core VREF GA G VDD VSS
* ---- PMOS mirror: W/L = 4 keeps the 1 uA in weak inversion, Vsg ~ 0.45 V, so that G and the
* amplifier's output leave the NMOS pair ~0.2 V of Vds at VDD = 1.08 V, -40 C. L = 12 um: M3's
* drain (V_ref) and M1's (V_EB) differ, so their output conductance turns a VDD step into a
* V_ref step: with V_ref at 0.52 V, 6 mV at L = 2 um and 2 mV at L = 12 um (1.08 -> 1.32 V, -40 C);
* now -1.8 mV at ss_cold (block bench). M1 = M2 = M3.
XM1  A    G VDD VDD sg13_lv_pmos w=48u l=12u ng=8
XM2  B    G VDD VDD sg13_lv_pmos w=48u l=12u ng=8
XM3  VREF G VDD VDD sg13_lv_pmos w=48u l=12u ng=8
* M4: half of M1, the amplifier's tail current
XM4  NB   G VDD VDD sg13_lv_pmos w=24u l=12u ng=4

* ---- diodes: pnpMPA (collector and base at VSS, emitter up), 1 : 8 as eight repeated instances
XQ1  VSS VSS A  pnpMPA
XQ21 VSS VSS E2 pnpMPA
XQ22 VSS VSS E2 pnpMPA
XQ23 VSS VSS E2 pnpMPA
XQ24 VSS VSS E2 pnpMPA
XQ25 VSS VSS E2 pnpMPA
XQ26 VSS VSS E2 pnpMPA
XQ27 VSS VSS E2 pnpMPA
XQ28 VSS VSS E2 pnpMPA

* ---- resistors: one rppd unit each (w = 0.5 um, l = 231 um, ~120 kohm)
* R1: PTAT, V_T ln 8 = 54 mV across one unit (~0.45 uA)
XR1  B   E2  VSS rppd w=0.5u l=231u b=0
* R2B: CTAT, ten units (1.2 Mohm, ~0.6 uA at V_EB ~ 0.72 V)
XR2B01 B   b1  VSS rppd w=0.5u l=231u b=0
XR2B02 b1  b2  VSS rppd w=0.5u l=231u b=0
XR2B03 b2  b3  VSS rppd w=0.5u l=231u b=0
XR2B04 b3  b4  VSS rppd w=0.5u l=231u b=0
XR2B05 b4  b5  VSS rppd w=0.5u l=231u b=0
XR2B06 b5  b6  VSS rppd w=0.5u l=231u b=0
XR2B07 b6  b7  VSS rppd w=0.5u l=231u b=0
XR2B08 b7  b8  VSS rppd w=0.5u l=231u b=0
XR2B09 b8  b9  VSS rppd w=0.5u l=231u b=0
XR2B10 b9  VSS VSS rppd w=0.5u l=231u b=0
* R2A: eleven units (one more than R2B: the low-current state's push, see the header)
XR2A01 A   a1  VSS rppd w=0.5u l=231u b=0
XR2A02 a1  a2  VSS rppd w=0.5u l=231u b=0
XR2A03 a2  a3  VSS rppd w=0.5u l=231u b=0
XR2A04 a3  a4  VSS rppd w=0.5u l=231u b=0
XR2A05 a4  a5  VSS rppd w=0.5u l=231u b=0
XR2A06 a5  a6  VSS rppd w=0.5u l=231u b=0
XR2A07 a6  a7  VSS rppd w=0.5u l=231u b=0
XR2A08 a7  a8  VSS rppd w=0.5u l=231u b=0
XR2A09 a8  a9  VSS rppd w=0.5u l=231u b=0
XR2A10 a9  a10 VSS rppd w=0.5u l=231u b=0
XR2A11 a10 VSS VSS rppd w=0.5u l=231u b=0
* R3: three units, V_ref = R3 I ~ 0.39 V (the DAC servo's follower needs V_ref <= 0.4 V for its
* Vds at VDD = 1.08 V, -40 C; four units gave 0.52 V and a 1.7 % supply shift of I_ref)
XR301 VREF r1  VSS rppd w=0.5u l=231u b=0
XR302 r1   r2  VSS rppd w=0.5u l=231u b=0
XR303 r2   VSS VSS rppd w=0.5u l=231u b=0
* C_F (~1.9 pF): with R3 (360 kohm) a 230 kHz filter on V_ref against the core's noise; tau 0.7 us
XCF  VREF VSS cap_cmim w=36u l=36u

* ---- amplifier: NMOS pair W/L = 4, L = 4 um (weak inversion, gm ~ 7 uS at 0.27 uA a side;
* 64 um2 against offset), PMOS mirror load at the same current density as M1 (so GA = G at
* balance); the load is small (4u/4u) because its gates make the mirror pole: at 12u/12u the
* loop's margin was 64 deg at ss_cold, at 4u/4u 79-83 deg
XMAB LD  B   TL  VSS sg13_lv_nmos w=16u l=4u ng=4
XMAA GA  A   TL  VSS sg13_lv_nmos w=16u l=4u ng=4
XMLD LD  LD  VDD VDD sg13_lv_pmos w=4u l=4u ng=1
XMLO GA  LD  VDD VDD sg13_lv_pmos w=4u l=4u ng=1
* tail: 0.5 uA mirrored from M4 through MND (L = 4 um: the tail's output conductance)
XMND NB  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMT  TL  NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* C_C: with the mirror gates on G (M1-M4, ~2000 um2 of gate) the dominant pole at GA/G: loop
* crossover 0.16-0.27 MHz, DC loop gain 31-36 dB (loop bench); to VDD, so that G follows the
* supply as the PMOS sources do
XCC  GA  VDD cap_cmim w=26u l=26u

* ---- start-up
XMSU S   VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMSD S   NB  VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMSK G   S   VSS VSS sg13_lv_nmos w=0.3u l=8u ng=1

* ---- estimated wire loads
XwA  A    VSS cparasitic c=5f
XwB  B    VSS cparasitic c=5f
XwE  E2   VSS cparasitic c=3f
XwG  G    VSS cparasitic c=5f
XwGA GA   VSS cparasitic c=3f
XwR  VREF VSS cparasitic c=5f
XwS  S    VSS cparasitic c=2f
XwNB NB   VSS cparasitic c=2f
.ends gailad_bandgap_core
