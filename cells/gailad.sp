* gailad: analog top of the self-calibrating third-order SC low-pass filter (hand-written).
* Connects the blocks; the calibration logic (rtl/gailad_cal.sv) sits outside and drives T0..T6,
* DITHER, CAL, CONN, SWAP and CMP_EN (0/VDD) and reads CMP. Benches .include this file together
* with the integrators; the leaf blocks come from signoff's cell list.
*
* Signal path: INP/INN -> INTEG1 (C1, source damping delayed) -> INTEG2 (L2) -> INTEG3 (C3, load
* damping delay-free) -> OUTP/OUTN. INTEG2 feeds back into INTEG1, INTEG3 into INTEG2. The trim DAC
* steers its current into INTEG1's summing nodes; the comparator watches OUT.

.include cells/gailad_integ1.sp
.include cells/gailad_integ2.sp
.include cells/gailad_integ3.sp

.subckt gailad INP INN OUTP OUTN PHI1 PHI2 CLK T0 T1 T2 T3 T4 T5 T6 DITHER CAL CONN SWAP CMP_EN
+ CMP VDD VDDH VSS

* bias: constant-gm currents for the three OTAs, the comparator and the DAC servo; VOCM, VCMI
xbias ib1 ib2 ib3 ibc ibd vocm vcmi VDD VSS gailad_bias

* phases: buffered, delayed copies of PHI1/PHI2 with enforced non-overlap, all 0/VDDH
xph PHI1 PHI2 p1 p1d p2 p2d VDDH VSS gailad_phases

* level shifters for the logic's switch controls
xlscal CAL calh calbh VDD VDDH VSS gailad_lvlshift
xlscon CONN connh connbh VDD VDDH VSS gailad_lvlshift
xlsswp SWAP swaph swapbh VDD VDDH VSS gailad_lvlshift

* the ladder
xi1 INP INN v2p v2n v1p v1n sump sumn calh calbh vocm vcmi ib1 p1 p1d p2 p2d VDD VDDH VSS gailad_integ1
xi2 v1p v1n OUTP OUTN v2p v2n vocm vcmi ib2 p1 p1d p2 p2d VDD VDDH VSS gailad_integ2
xi3 v2p v2n OUTP OUTN vocm vcmi ib3 p1 p1d p2 p2d VDD VDDH VSS gailad_integ3

* bandgap: V_ref for the trim DAC's switched-capacitor reference (R2-1)
xbg vref VDD VSS gailad_bandgap

* trim DAC into INTEG1's summing nodes
xdac T0 T1 T2 T3 T4 T5 T6 DITHER sump sumn ibd vref p1 p2 VDD VDDH VSS gailad_dac

* comparator on OUT
xcmp OUTP OUTN connh swaph swapbh CLK CMP_EN CMP ibc VDD VDDH VSS gailad_comp

* estimated wire loads of the nets that run between blocks
xw1 v1p VSS cparasitic c=10f
xw2 v1n VSS cparasitic c=10f
xw3 v2p VSS cparasitic c=10f
xw4 v2n VSS cparasitic c=10f
xw5 OUTP VSS cparasitic c=10f
xw6 OUTN VSS cparasitic c=10f
xw7 sump VSS cparasitic c=5f
xw8 sumn VSS cparasitic c=5f
xw9 vocm VSS cparasitic c=20f
xw10 vcmi VSS cparasitic c=20f
xw11 vref VSS cparasitic c=10f
.ends gailad
