# gailad: blocks and their ports

One file a block in `cells/`. Leaf blocks (listed in `signoff/gailad.toml`): gailad_ota, gailad_bias,
gailad_phases, gailad_lvlshift, gailad_dac, gailad_comp, gailad_bandgap. The integrators (gailad_integ1/2/3) and the
top (gailad) are parents, `.include`d by the benches.

Rails: VDD 1.08–1.32 V (analog and logic, sg13_lv devices), VDDH 3.0–3.6 V (switch gates, phase
buffers, level shifters; sg13_hv devices), VSS 0 V. Temperature −40 to 85 C. Signals named ...H
swing 0/VDDH; all others 0/VDD.

## Conventions

- OTA: OUTP − OUTN = A·(INP − INN). In an integrator the P-side integrating capacitor runs from
  OUTP to the OTA's inverting input INN; that node is the integrator's summing node SUMP. Likewise
  OUTN to INP (SUMN).
- A current into SUMP flows into the P-side integrating capacitor and lowers OUTP. The trim DAC's
  i_p − i_n into (SUMP, SUMN) therefore moves the differential output negative: code 127 gives the
  most negative output shift, code 0 the most positive.
- Comparator: CMP = 1 when INP > INN at the strobe, with SWAP = 0 (direct). With SWAP = 1 the inputs
  are exchanged.
- Phases (0/VDDH): INTEG1 and INTEG3 transfer on φ1 (P1), INTEG2 on φ2 (P2). OTA-side (top-plate)
  switches open on P1/P2, signal-side (bottom-plate) switches on the delayed P1D/P2D.
- Bias currents: every IB pin of gailad_bias sinks its current from the consumer's pin (NMOS
  mirror output inside gailad_bias); the consumer holds the pin between 0.3 V and VDD − 0.2 V
  (a PMOS diode to VDD, for example).

## Ports (subcircuit port order)

| cell | ports |
|---|---|
| gailad_ota | INP INN OUTP OUTN IBIAS VOCM P1 P2 VDD VDDH VSS |
| gailad_integ1 | INP INN V2P V2N OUTP OUTN SUMP SUMN CALH CALBH VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS |
| gailad_integ2 | V1P V1N V3P V3N OUTP OUTN VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS |
| gailad_integ3 | V2P V2N OUTP OUTN VOCM VCMI IBIAS P1 P1D P2 P2D VDD VDDH VSS |
| gailad_bias | IB_OTA1 IB_OTA2 IB_OTA3 IB_COMP IB_DAC VOCM VCMI VDD VSS |
| gailad_phases | PHI1 PHI2 P1 P1D P2 P2D VDDH VSS |
| gailad_lvlshift | IN OUT OUTB VDD VDDH VSS |
| gailad_dac | T0 T1 T2 T3 T4 T5 T6 DITHER IOUTP IOUTN IBIAS VREF P1 P2 VDD VDDH VSS |
| gailad_bandgap | VREF VDD VSS |
| gailad_comp | INP INN CONNH SWAPH SWAPBH CLK EN CMP IBIAS VDD VDDH VSS |
| gailad (top) | INP INN OUTP OUTN PHI1 PHI2 CLK T0 T1 T2 T3 T4 T5 T6 DITHER CAL CONN SWAP CMP_EN CMP VDD VDDH VSS |

## Pin contracts

- gailad_ota IBIAS: 10 uA sunk by gailad_bias (IB_OTA*). VOCM: CMFB reference, VDD/2. P1, P2: the
  SC CMFB's phases, as the integrator wires them.
- gailad_bias: IB_OTA1..3 10 uA each, IB_COMP 5 uA, IB_DAC 2 uA (all sinks). VOCM = VDD/2 and
  VCMI = VDD/4 from one rppd string, each decoupled with cap_cmim. VCMI is the OTAs' input common
  mode (PMOS input pairs).
- gailad_phases: PHI1, PHI2 from the chip's clock generator (0/VDDH, non-overlapping ≥ 2 ns, 0.5 ns
  edges, 100 ohm source). P1D/P2D fall about 1 ns after P1/P2. P2 and P2D rise only after P1D has
  fallen, and P1, P1D only after P2D has fallen.
- gailad_dac: T6..T0 the trim code (T6 the MSB), DITHER toggles one extra LSB-weight cell. Its
  differential output i_p − i_n spans about ±0.45 µA (±128 I_u, I_u ≈ 3.5 nA) into INTEG1's
  summing nodes, common-mode current nulled. Reference: switched-capacitor resistor (one cap_cmim
  unit of the integrators' 7.5 µm square, P1/P2) held at V_ref (the VREF pin, a gate) by a servo
  amplifier: I_ref = V_ref·C_ref·f_s, 96 master units. At OUT, through INTEG1's transresistance
  (1 − C_u/(2·C1))·R_eq/2 (design/ladder.py), one LSB is about 0.70 mV and the reach from code 64
  about ±44 mV, whatever VDD (trim bench, notes/trim.md).
- gailad_bandgap: current-mode bandgap (PTAT + CTAT currents into rppd, pnpMPA 1 : 8), its own
  start-up; VREF ≈ 0.39 V into the DAC servo's gate (no DC load), about 4.8 µA at 1.2 V. The
  startup bench holds it to 0.39 V ± 10 % and ≤ 10 µs from 1 µs and 1 ms ramps; the loop bench
  gives its amplifier's margin (gailad_bandgap_core has the amplifier output GA and the mirror
  gates G apart for that).
- gailad_comp: strobes on CLK's rising edge; an SR latch holds CMP through the StrongARM's reset.
  EN = 0 turns the preamplifier and latch off. The inputs reach the comparator only while CONNH = 1;
  SWAPH/SWAPBH choose direct (SWAP = 0) or exchanged inputs.
- gailad_lvlshift: OUT follows IN, OUTB is its complement, both 0/VDDH; no static current.
