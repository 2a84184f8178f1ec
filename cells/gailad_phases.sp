* gailad_phases: phase buffers with delayed copies and enforced non-overlap, all on VDDH.
*
* For each phase k (other phase j), from PHIk:
*   Yk  = NAND(PHIk, Sj)      Sj high only while PjD is low: Pk and PkD rise only after PjD fell
*   Pk  = INV(Yk)             output driver (0.5 pF, ~40 switch gates)
*   Vk  = INV(Yk)             skewed: strong PMOS, weak long NMOS, so Vk falls ~0.7 ns late
*   Wk  = INV(Vk)
*   PkD = INV(Wk)             output driver: rises ~0.3 ns after Pk, falls ~1 ns after Pk
*   Sk  = INV(PkD)            sense of the real output node: low threshold (weak PMOS, strong NMOS),
*                             slow rise, so the other phase is released only once PkD is well down
* The cross-coupled pair (Y1..S1, Y2..S2) is the classic non-overlapping generator; the input
* non-overlap (>= 2 ns) normally sets the gap, and the loop holds it when the input gap shrinks.
* sg13_hv devices: NMOS L = 0.45u, PMOS L = 0.40u (minimum: speed), longer only where a delay is
* wanted. 28 transistors.
*
.subckt gailad_phases PHI1 PHI2 P1 P1D P2 P2D VDDH VSS
* ---------------- phase 1
* NAND(PHI1, S2): PHI1 sees ~6 fF through its 100 ohm source
XN1A Y1 PHI1 N1S VSS sg13_hv_nmos w=3u l=0.45u ng=1
XN1B N1S S2 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XP1A Y1 PHI1 VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1
XP1B Y1 S2 VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1
* P1 driver: 0.5 pF in <= 1 ns at ss/-40 C/3.0 V (NMOS ~0.78 mA/um, PMOS ~0.25 mA/um at tt 3.3 V)
XN1O P1 Y1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XP1O P1 Y1 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4
* delay of the falling edge for P1D: weak long NMOS in V1
XN1V V1 Y1 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
XP1V V1 Y1 VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
XN1W W1 V1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XP1W W1 V1 VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1
* P1D driver (as P1)
XN1D P1D W1 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XP1D P1D W1 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4
* sense of P1D: threshold ~1 V, slow rise
XN1S S1 P1D VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP1S S1 P1D VDDH VDDH sg13_hv_pmos w=0.4u l=1u ng=1
* ---------------- phase 2 (mirror image)
XN2A Y2 PHI2 N2S VSS sg13_hv_nmos w=3u l=0.45u ng=1
XN2B N2S S1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1
XP2A Y2 PHI2 VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1
XP2B Y2 S1 VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=1
XN2O P2 Y2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XP2O P2 Y2 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4
XN2V V2 Y2 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
XP2V V2 Y2 VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1
XN2W W2 V2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XP2W W2 V2 VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1
XN2D P2D W2 VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XP2D P2D W2 VDDH VDDH sg13_hv_pmos w=16u l=0.4u ng=4
XN2S S2 P2D VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XP2S S2 P2D VDDH VDDH sg13_hv_pmos w=0.4u l=1u ng=1
* ---------------- estimated wire loads
XWY1 Y1 VSS cparasitic c=5f
XWV1 V1 VSS cparasitic c=3f
XWW1 W1 VSS cparasitic c=5f
XWS1 S1 VSS cparasitic c=5f
XWY2 Y2 VSS cparasitic c=5f
XWV2 V2 VSS cparasitic c=3f
XWW2 W2 VSS cparasitic c=5f
XWS2 S2 VSS cparasitic c=5f
.ends gailad_phases
