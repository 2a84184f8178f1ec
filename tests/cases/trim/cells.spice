* known-answer case for benches/trim.py: the DAC's C_ref line as gailad_dac_sc has it
.subckt gailad_dac_sc X P1 P2 VSS
XCr  S  VSS cap_cmim w=7.5u l=7.5u mm_ok=1
.ends gailad_dac_sc
