* a small extracted-style netlist for tests/test_cmfb_coupling.py: every coupling within the limits
.subckt gailad_integ1 INP INN OUTP OUTN SUMP SUMN P1 P1D P2 P2D VDD VSS
X0 OUTP xota_vctrl cap_cmim l=7.5u w=7.5u
X1 OUTN xota_vctrl cap_cmim l=7.5u w=7.5u
Cw0 P2 xota_vctrl 1e-16
Cw1 xota_vctrl P2 5e-17
Cw2 P1 xota_x0_ap 1.2e-16
Cw3 P1D xota_x0_bn 2e-17
Cw4 OUTP xota_vctrl 2.0e-15
Cw5 OUTN xota_vctrl 2.08e-15
Cw6 OUTP xota_x0_ap 2.2e-15
Cw7 OUTN xota_x0_an 2.25e-15
Cw8 OUTN xota_x0_ap 6.5e-17
Cw9 OUTP xota_x0_an 6.1e-17
Cw10 OUTP xota_x0_bp 6.0e-16
Cw11 OUTN xota_x0_bn 6.2e-16
Cw12 VSS xota_vctrl 3e-14
Cw13 OUTP OUTP 1e-15
.ends gailad_integ1
