* The cells of bench noise
.subckt gailad_ota INP INN
.ends
