* The cells of bench startup
.subckt gailad_ota INP INN
.ends
