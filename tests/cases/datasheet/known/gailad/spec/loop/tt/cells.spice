* The cells of bench loop
* gailad_integ1, extracted by Magic
.subckt gailad_integ1 INP INN
.ends
