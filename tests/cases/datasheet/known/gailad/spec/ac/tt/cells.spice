* The cells of bench ac
* gailad_ota, extracted by the project
* gailad_ota
.subckt gailad_ota INP INN
.ends
* gailad_integ1, extracted by the project
* gailad_integ1
.subckt gailad_integ1 INP INN
.ends
