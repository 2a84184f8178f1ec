* The cells of bench ota_gain
* gailad_ota, extracted by Magic
.subckt gailad_ota INP INN
.ends
