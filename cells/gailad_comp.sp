* gailad_comp: calibration comparator.
*   HV NMOS input switches (CONNH connects, SWAPH/SWAPBH exchange/direct) -> resistively loaded
*   NMOS preamplifier (gain ~10) -> StrongARM latch strobed on CLK rising (reset while CLK low)
*   -> NOR SR latch that holds CMP through the StrongARM's reset (DR-1).
* CMP = 1 when INP > INN at the strobe with SWAP = 0 (SWAPH = 0, SWAPBH = VDDH).
* EN = 0: bias header opened (IBIAS pin released), preamp tail off, latch held in reset, CMP held.
* Current while enabled: 5 uA (IBIAS diode) + 5 uA (NMOS diode) + 20 uA (preamp tail) + the
* latch's switching charge (~2 uA at 10 MHz).
.subckt gailad_comp INP INN CONNH SWAPH SWAPBH CLK EN CMP IBIAS VDD VDDH VSS

* ---- input switches (sg13_hv_nmos, gates 0/VDDH) ----
* CONNH first: while CONN = 0 the filter outputs see no comparator at all.
* Ron ~3 kohm at VGS = 2.7 V (inputs near VDD/2) against ~60 fF of preamp gate: settles in < 1 ns.
XSc_p ip CONNH INP VSS sg13_hv_nmos w=1u l=0.45u
XSc_n in CONNH INN VSS sg13_hv_nmos w=1u l=0.45u
* direct (SWAP = 0): ip -> ga, in -> gb; exchanged (SWAP = 1): ip -> gb, in -> ga.
XSd_p ga SWAPBH ip VSS sg13_hv_nmos w=1u l=0.45u
XSd_n gb SWAPBH in VSS sg13_hv_nmos w=1u l=0.45u
XSx_p gb SWAPH ip VSS sg13_hv_nmos w=1u l=0.45u
XSx_n ga SWAPH in VSS sg13_hv_nmos w=1u l=0.45u

* ---- enable and bias ----
XMe_p  enb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMe_n  enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* header switch: the PMOS diode and its mirror share one switched source (ratio kept), full VDD
* of gate drive at any corner; EN = 0 opens it and the bias block's sink rests at 0 V, no current.
XMb_s  vsw enb VDD VDD sg13_lv_pmos w=2u l=0.13u
* PMOS diode taking IBIAS (5 uA sunk by the bias block); pin sits near VDD - 0.5 V.
XMb_d  IBIAS IBIAS vsw VDD sg13_lv_pmos w=2u l=1u
XMb_m  nb IBIAS vsw VDD sg13_lv_pmos w=2u l=1u
XMb_n  nb nb VSS VSS sg13_lv_nmos w=2u l=1u
XMb_o  nb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ---- preamplifier: NMOS pair, rppd loads, gain gm*R ~ 10 ----
* tail 4x the NMOS diode: 20 uA; W/L = 8 keeps VDS,sat ~ 0.1 V (tail node ~0.15 V at ss_cold, VDD 1.08 V).
XMt    ts nb VSS VSS sg13_lv_nmos w=8u l=1u ng=4
* input pair: 10 uA each, W/L = 48 toward weak inversion (gm/ID ~ 16 /V measured at tt);
* 12 um2 each for offset (A_VT ~ 3.9 mV um: sigma ~ 1.6 mV for the pair, 3 sigma ~ 4.8 mV).
XMa    pan ga ts VSS sg13_lv_nmos w=24u l=0.5u ng=4
XMb    pap gb ts VSS sg13_lv_nmos w=24u l=0.5u ng=4
* loads: 50 kohm rppd (192 squares): gain = (gm/ID)*I*R ~ 16 x 0.48 V ~ 7.7 (measured 7.7 at tt);
* a larger drop would push the latch's input CM below ~0.6 V at VDD = 1.08 V.
Xra    VDD pan VSS rppd w=0.5u l=96u b=0
Xrb    VDD pap VSS rppd w=0.5u l=96u b=0
* pap rises when ga > gb: pap is the + output.

* ---- strobe: CLKI = CLK and EN (latch held in reset while EN = 0) ----
XMk_p1 clkb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMk_p2 clkb EN  VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMk_n1 clkb CLK kx  VSS sg13_lv_nmos w=0.6u l=0.13u
XMk_n2 kx   EN  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMk_ip clki clkb VDD VDD sg13_lv_pmos w=2u l=0.13u
XMk_in clki clkb VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- StrongARM latch ----
XMl_t  lt  clki VSS VSS sg13_lv_nmos w=1u l=0.13u
* inputs: small (0.2 um2) to keep the strobe's kick on the preamp outputs, and through the preamp's
* Cgd on the filter outputs, low; their offset (~9 mV sigma) is divided by the preamp's gain.
XMl_ip lxp pap lt VSS sg13_lv_nmos w=1u l=0.2u
XMl_in lxn pan lt VSS sg13_lv_nmos w=1u l=0.2u
* cross-coupled pair: lop falls when pap > pan
XMl_np lop lon lxp VSS sg13_lv_nmos w=1u l=0.13u
XMl_nn lon lop lxn VSS sg13_lv_nmos w=1u l=0.13u
XMl_pp lop lon VDD VDD sg13_lv_pmos w=1u l=0.13u
XMl_pn lon lop VDD VDD sg13_lv_pmos w=1u l=0.13u
* reset: outputs and the input pair's drains to VDD while CLKI is low
XMl_r1 lop clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMl_r2 lon clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMl_r3 lxp clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMl_r4 lxn clki VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- StrongARM output inverters: a load that does not depend on the SR latch's state ----
* Low threshold (strong NMOS 1u/0.13u, weak PMOS 0.3u/0.5u): in the first part of a strobe both
* latch outputs fall together before they split; with mid-supply inverters both set and reset of
* the SR latch then rose at once on a slow (small-input) decision, leaving the SR latch to resolve
* a race of its own (and the whole bench stopped there, 'timestep too small'). Only the output that
* has clearly lost now sets or resets it.
XMi_p1 sp lop VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMi_n1 sp lop VSS VSS sg13_lv_nmos w=1u l=0.13u
XMi_p2 sn lon VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XMi_n2 sn lon VSS VSS sg13_lv_nmos w=1u l=0.13u

* ---- SR latch (NOR, active-high set/reset): holds through the StrongARM's reset ----
* sp rises when lop falls (INP > INN, direct): qb = nor(sp, q) falls, q = nor(sn, qb) rises.
XMs_p1 sx1 sn  VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs_p2 q   qb  sx1 VDD sg13_lv_pmos w=1u l=0.13u
XMs_n1 q   sn  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMs_n2 q   qb  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMs_p3 sx2 sp  VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs_p4 qb  q   sx2 VDD sg13_lv_pmos w=1u l=0.13u
XMs_n3 qb  sp  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMs_n4 qb  q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* output buffer: CMP = not qb = q
XMo_p  CMP qb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMo_n  CMP qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ---- estimated wire loads ----
Xw_ga  ga  VSS cparasitic c=3f
Xw_gb  gb  VSS cparasitic c=3f
Xw_pan pan VSS cparasitic c=3f
Xw_pap pap VSS cparasitic c=3f
* StrongARM: its nodes carry the wiring of a compact latch plus a small load of their own, which
* sets the regeneration speed (the latch's outputs also drive its cross-coupled pair's and the
* output inverters' gates). With 2 fF or less (device capacitance alone on lt, lxp, lxn) the whole
* bench needed 8 Newton iterations a timepoint while the comparator ran and stopped at a CLK edge
* in 5 of 12 runs ('timestep too small'); with 5 fF and 7 fF it took 4, but a run still stopped
* 0.1 ns after a CLK edge once the drawn INTEG1's fingers were merged (tt at 13.7 us); with 15 fF
* and 20 fF that run went through (notes/run_time.md). Regeneration stays well inside the 50 ns
* between the strobe and the logic's sampling edge (comp block bench).
Xw_lt  lt  VSS cparasitic c=15f
Xw_lxp lxp VSS cparasitic c=15f
Xw_lxn lxn VSS cparasitic c=15f
Xw_lop lop VSS cparasitic c=20f
Xw_lon lon VSS cparasitic c=20f
* the other inner nets: strobe buffer, SR latch, tail, the switch nodes between CONN and SWAP, CMP
* (with only 1 fF here the whole bench still stopped at a CLK edge in 2 of 12 runs)
Xw_sp  sp  VSS cparasitic c=5f
Xw_sn  sn  VSS cparasitic c=5f
Xw_q   q   VSS cparasitic c=5f
Xw_qb  qb  VSS cparasitic c=5f
Xw_ckb clkb VSS cparasitic c=5f
Xw_cki clki VSS cparasitic c=5f
Xw_kx  kx  VSS cparasitic c=2f
Xw_ts  ts  VSS cparasitic c=5f
Xw_cmp CMP VSS cparasitic c=5f
Xw_ip  ip  VSS cparasitic c=3f
Xw_in  in  VSS cparasitic c=3f
.ends gailad_comp
