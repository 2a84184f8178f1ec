* gailad_lvlshift: VDD -> VDDH level shifter, complementary outputs, no static current.
* Cross-coupled HV PMOS pair with HV NMOS pull-downs driven by IN and its LV complement, then an
* HV inverter on each side so OUT and OUTB see equal loads (a few HV switch gates, ~20 fF each).
* Sized at the worst crossing (ss, -40 C, VDD 1.08 V, VDDH 3.6 V, DR-9): the HV NMOS sees only
* 1.08 V of gate drive against a PMOS with 3.6 V of gate drive, so the pull-downs are wide and the
* cross-coupled PMOS long and narrow (current ratio ~10x in the NMOS's favour at that crossing).
.subckt gailad_lvlshift IN OUT OUTB VDD VDDH VSS
* LV inverter: the complementary input for the second pull-down.
XMi_p INB IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMi_n INB IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* Pull-downs: wide HV NMOS, minimum L; thin 1.08 V gate drive at ss/-40 C.
XMn_a XB IN  VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2
XMn_b X  INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=2
* Cross-coupled loads: narrow, long HV PMOS so the pull-downs win the contention.
XMp_a XB X  VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u
XMp_b X  XB VDDH VDDH sg13_hv_pmos w=0.3u l=1.0u
* Output inverters (HV): OUT = not XB = IN, OUTB = not X. Sized for ~20 fF in ~1 ns.
XMo_p  OUT  XB VDDH VDDH sg13_hv_pmos w=1.2u l=0.4u
XMo_n  OUT  XB VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
XMob_p OUTB X  VDDH VDDH sg13_hv_pmos w=1.2u l=0.4u
XMob_n OUTB X  VSS  VSS  sg13_hv_nmos w=0.6u l=0.45u
* Estimated wire loads.
Xw_x  X  VSS cparasitic c=2f
Xw_xb XB VSS cparasitic c=2f
.ends gailad_lvlshift
