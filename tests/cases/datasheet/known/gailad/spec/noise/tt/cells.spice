* The cells of bench noise
* gailad_ota, extracted by the project
* gailad_ota
.subckt gailad_ota INP INN
.ends
.subckt gailad_ota_core INP INN
.ends
