gailad_bias block bench: output currents, VOCM, VCMI, supply current, spread over VDD 1.08..1.32 V
* Three copies of the block, at VDD = 1.08 V, at the corner's {vdd}, and at 1.32 V, each loaded as
* the consumers load it: a PMOS diode from VDD to each IB pin (an ammeter in series), so each pin
* sits at VDD - Vsg, inside the contract's 0.3 .. VDD - 0.2 V. Supplies ramp from 0 in 1 us (no
* reliance on the operating point); figures are read at the end, 40 us later.
* gm check (constant-gm): a copy of MN1 with its gate at v(VGN) +- 1 mV gives gm(MN1); a copy of RS fed 10 uA
* gives RS; gm*RS should stay put over corners and temperature (constant-gm).

.param vlo=1.08 vhi=1.32

.subckt load IB VDD
* consumer model: PMOS diode to VDD, ammeter from its drain into the pin
XP D D VDD VDD sg13_lv_pmos w=4u l=1u
VM D IB 0
.ends load
.subckt loadc IB VDD
XP D D VDD VDD sg13_lv_pmos w=2u l=1u
VM D IB 0
.ends loadc
.subckt loadd IB VDD
XP D D VDD VDD sg13_lv_pmos w=1u l=1u
VM D IB 0
.ends loadd

.subckt tb VDDS
* one copy: block supply through ammeter VB, loads on their own ammeters
VB VDDS VDDB 0
XDUT IB1 IB2 IB3 IBC IBD VOCM VCMI VDDB 0 gailad_bias
XL1 IB1 VDDS load
XL2 IB2 VDDS load
XL3 IB3 VDDS load
XLC IBC VDDS loadc
XLD IBD VDDS loadd
.ends tb

VSN sn 0 PWL(0 0 1u {vdd})
VSL sl 0 PWL(0 0 1u {vlo})
VSH sh 0 PWL(0 0 1u {vhi})
Xn sn tb
Xl sl tb
Xh sh tb

* gm of MN1 at the nominal copy: two replicas at v(VGN) +- 1 mV, drains at 0.6 V
EGP gp 0 VOL='v(xn.xdut.VGN)+1m'
EGM gm 0 VOL='v(xn.xdut.VGN)-1m'
VDP dp 0 0.6
VDM dm 0 0.6
XRP dp gp 0 0 sg13_lv_nmos w=2u l=4u ng=1
XRM dm gm 0 0 sg13_lv_nmos w=2u l=4u ng=1
* RS replica
IRS 0 rs 10u
XRS rs 0 0 rppd w=1u l=91u b=0

.save i(v.xn.xl1.vm) i(v.xn.xl2.vm) i(v.xn.xl3.vm) i(v.xn.xlc.vm) i(v.xn.xld.vm) i(v.xn.vb)
.save i(v.xl.xl1.vm) i(v.xl.xl2.vm) i(v.xl.xl3.vm) i(v.xl.xlc.vm) i(v.xl.xld.vm) i(v.xl.vb)
.save i(v.xh.xl1.vm) i(v.xh.xl2.vm) i(v.xh.xl3.vm) i(v.xh.xlc.vm) i(v.xh.xld.vm) i(v.xh.vb)
.save v(xn.vocm) v(xn.vcmi) v(xl.vocm) v(xl.vcmi) v(xh.vocm) v(xh.vcmi)
.save v(xn.ib1) v(xl.ib1) v(xn.xdut.vcas) v(xn.xdut.n1) v(xl.xdut.n2) v(xl.xdut.vgp) v(xn.xdut.xs) v(xn.xdut.vgn) v(xl.xdut.vgn) v(xh.xdut.vgn) v(xn.xdut.vgp) i(vdp) i(vdm) v(rs) v(sn) v(sl) v(sh)

.tran 20n 41u

.control
run
let tf = 41u
let ok = 1
* each copy: figures at the end
let v_n = v(sn)[length(v(sn))-1]
let v_l = v(sl)[length(v(sl))-1]
let v_h = v(sh)[length(v(sh))-1]
echo simulated: three copies, VDD ramps from 0 in 1 us to v_n, v_l, v_h, read at 41 us
print v_n v_l v_h
let i1_n = 1e6*i(v.xn.xl1.vm)[length(time)-1]
let i2_n = 1e6*i(v.xn.xl2.vm)[length(time)-1]
let i3_n = 1e6*i(v.xn.xl3.vm)[length(time)-1]
let ic_n = 1e6*i(v.xn.xlc.vm)[length(time)-1]
let id_n = 1e6*i(v.xn.xld.vm)[length(time)-1]
let ib_n = 1e6*i(v.xn.vb)[length(time)-1]
let it_n = ib_n + i1_n + i2_n + i3_n + ic_n + id_n
let vocm_n = v(xn.vocm)[length(time)-1]
let vcmi_n = v(xn.vcmi)[length(time)-1]
let i1_l = 1e6*i(v.xl.xl1.vm)[length(time)-1]
let i2_l = 1e6*i(v.xl.xl2.vm)[length(time)-1]
let i3_l = 1e6*i(v.xl.xl3.vm)[length(time)-1]
let ic_l = 1e6*i(v.xl.xlc.vm)[length(time)-1]
let id_l = 1e6*i(v.xl.xld.vm)[length(time)-1]
let ib_l = 1e6*i(v.xl.vb)[length(time)-1]
let it_l = ib_l + i1_l + i2_l + i3_l + ic_l + id_l
let vocm_l = v(xl.vocm)[length(time)-1]
let vcmi_l = v(xl.vcmi)[length(time)-1]
let i1_h = 1e6*i(v.xh.xl1.vm)[length(time)-1]
let i2_h = 1e6*i(v.xh.xl2.vm)[length(time)-1]
let i3_h = 1e6*i(v.xh.xl3.vm)[length(time)-1]
let ic_h = 1e6*i(v.xh.xlc.vm)[length(time)-1]
let id_h = 1e6*i(v.xh.xld.vm)[length(time)-1]
let ib_h = 1e6*i(v.xh.vb)[length(time)-1]
let it_h = ib_h + i1_h + i2_h + i3_h + ic_h + id_h
let vocm_h = v(xh.vocm)[length(time)-1]
let vcmi_h = v(xh.vcmi)[length(time)-1]
* the corner's own figures (vdd from the corner)
let ib_ota1_ua = i1_n
let ib_ota2_ua = i2_n
let ib_ota3_ua = i3_n
let ib_comp_ua = ic_n
let ib_dac_ua = id_n
let idd_block_ua = ib_n
let idd_total_ua = it_n
let vocm_v = vocm_n
let vcmi_v = vcmi_n
let vocm_err_mv = 1000*(vocm_n - v_n/2)
let vcmi_err_mv = 1000*(vcmi_n - v_n/4)
print ib_ota1_ua ib_ota2_ua ib_ota3_ua ib_comp_ua ib_dac_ua idd_block_ua idd_total_ua
print vocm_v vcmi_v vocm_err_mv vcmi_err_mv
* spread over VDD 1.08 .. 1.32 V, in % of the value at the corner's vdd
let spread_ota1_pct = 100*(i1_h - i1_l)/i1_n
let spread_ota2_pct = 100*(i2_h - i2_l)/i2_n
let spread_ota3_pct = 100*(i3_h - i3_l)/i3_n
let spread_comp_pct = 100*(ic_h - ic_l)/ic_n
let spread_dac_pct = 100*(id_h - id_l)/id_n
let idd_total_lo_ua = it_l
let idd_total_hi_ua = it_h
print spread_ota1_pct spread_ota2_pct spread_ota3_pct spread_comp_pct spread_dac_pct
print idd_total_lo_ua idd_total_hi_ua
print vocm_l vcmi_l vocm_h vcmi_h
* start-up node and gm*RS
let xs_mv = 1000*v(xn.xdut.xs)[length(time)-1]
let vgn_v = v(xn.xdut.vgn)[length(time)-1]
let gm_mn1_us = 1e6*(i(vdm)[length(time)-1] - i(vdp)[length(time)-1])/2m
let rs_kohm = v(rs)[length(time)-1]/10u/1000
let gm_rs = gm_mn1_us*rs_kohm/1000
let vgn_l = v(xl.xdut.vgn)[length(time)-1]
let vgn_h = v(xh.xdut.vgn)[length(time)-1]
let pin_ota1_v = v(xn.ib1)[length(time)-1]
let pin_ota1_lo_v = v(xl.ib1)[length(time)-1]
let vcas_v = v(xn.xdut.vcas)[length(time)-1]
let vds_mn1_v = v(xn.xdut.n1)[length(time)-1]
let vds_mn2c_lo_v = v(xl.xdut.vgp)[length(time)-1] - v(xl.xdut.n2)[length(time)-1]
print xs_mv vgn_v vgn_l vgn_h vcas_v vds_mn1_v vds_mn2c_lo_v pin_ota1_v pin_ota1_lo_v
print gm_mn1_us rs_kohm gm_rs
* sanity: every output within -50 % .. +70 % of its design value, else fail (a constant-gm
* current goes as 1/(mu*R^2): about -38 % at ss_cold and +55 % at ff_hot; the off state is ~0)
if (i1_n < 5) | (i1_n > 17) | (i2_n < 5) | (i2_n > 17) | (i3_n < 5) | (i3_n > 17) | (ic_n < 2.5) | (ic_n > 8.5) | (id_n < 1) | (id_n > 3.4)
  echo "FAIL: bias outputs far from design value"
  quit 1
end
.endc
.end
