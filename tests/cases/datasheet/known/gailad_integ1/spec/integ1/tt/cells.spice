* The cells of bench integ1
* gailad_integ1, extracted by Magic
.subckt gailad_integ1 INP INN
.ends
