* The cells of bench trim
.subckt gailad_ota INP INN
.ends
