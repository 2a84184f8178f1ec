* The cells of bench ac
* gailad_integ1, extracted by Magic
.subckt gailad_integ1 INP INN
.ends
