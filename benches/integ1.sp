gailad integ1 bench: INTEG1 alone, a step and its settling staircase (transfer coefficient a1)
* INTEG1 with V2 at zero is a damped integrator: V1(n+1) = V1(n) + a1*(Vin - V1(n)), so after a
* step of Vin the differences d(n) = V1(n+1) - V1(n) fall by 1 - a1 each period, whatever the
* OTA's offset. benches/integ1_measure.py takes a1 from them and prints a1_err_pct against the
* drawn ratio Cu/C1 = 5/16.
* Neighbours: the input through the 1 kohm per side of the filter's bench source; V2 from INTEG2's
* output, which is an OTA output in feedback (about 1/(beta*gm) ~ 2 kohm), held at VOCM; V1
* loaded by INTEG2's V1 branch (gailad_integ2_net: 5 units per side sampled on phi1, top plates
* to a summing node that its OTA holds at VCMI) and by INTEG2's other plates, held at their levels.
* Phases: 0/VDDH, 0.5 ns edges, 100 ohm; P1 high 2.5-48 ns, P2 52.5-98 ns of each 100 ns period;
* P1D/P2D fall 1 ns after P1/P2. Bias (R3-1): IBIAS, VOCM and VCMI from gailad_bias at the run's
* corner (.included: it is no part of the drawn block, and this configuration lists INTEG1 alone;
* the deck prints no figure unless IBIAS sits in the bias block's range, 10 uA -50 % .. +70 %).
* The neighbours' OTA-held nodes (V2, INTEG2's summing nodes and its other plates) are ideal
* sources at VDD/2 and VDD/4, as the neighbouring OTAs hold them. CAL off (CALH = 0, CALBH = VDDH).
* Timeline: 0-1 us input at 0 while the CMFB settles; at 1.01 us (in phi1) the input steps by
* vin differential; it is sampled in the next phi2 and transferred from the phi1 after it.
* V1 and the input are written at the end of every phi2 (k*100 ns + 97 ns), from t0 = 997 ns.

.include cells/gailad_integ2.sp
.include cells/gailad_bias.sp
.param vocm={vdd/2} vcmi={vdd/4} vin=0.2 tstep=1010n
* sample instants for benches/integ1_measure.py: t0 + k*tper, k = 0 .. nsamp-1
.param t0=997n tper=100n nsamp=12

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
* the bias block; its other outputs unloaded; an ammeter in INTEG1's IBIAS line
XB   ib1m ib2 ib3 ibc ibd vocm vcmi vdd 0 gailad_bias
VMB1 ib1 ib1m 0
.nodeset v(xb.vgn)=0.46 v(xb.vgp)={vdd-0.6}
* the neighbours' OTA-held levels
VHO  vho 0 {vocm}
VHS  vhs 0 {vcmi}

* phases through 100 ohm
VP1  p1s  0 pulse(0 {vddh} 2n  0.5n 0.5n 45.5n 100n)
VP1D p1ds 0 pulse(0 {vddh} 2n  0.5n 0.5n 46.5n 100n)
VP2  p2s  0 pulse(0 {vddh} 52n 0.5n 0.5n 45.5n 100n)
VP2D p2ds 0 pulse(0 {vddh} 52n 0.5n 0.5n 46.5n 100n)
RP1  p1s  p1  100
RP1D p1ds p1d 100
RP2  p2s  p2  100
RP2D p2ds p2d 100
* CAL off
VCAL  calhs  0 0
VCALB calbhs 0 {vddh}
RCAL  calhs  calh  100
RCALB calbhs calbh 100

* input: step of vin at tstep, 1 kohm per side, CM VDD/2
VINP inps 0 pwl(0 {vocm} {tstep} {vocm} {tstep+0.5n} {vocm+vin/2})
VINN inns 0 pwl(0 {vocm} {tstep} {vocm} {tstep+0.5n} {vocm-vin/2})
RINP inps inp 1k
RINN inns inn 1k
* V2 at VOCM through INTEG2's closed-loop output resistance
RV2P vho v2p 2k
RV2N vho v2n 2k

XDUT inp inn v2p v2n v1p v1n sump sumn calh calbh vocm vcmi ib1 p1 p1d p2 p2d vdd vddh 0 gailad_integ1
* the next stage's input branch: INTEG2's switches and arrays; its OTA's summing nodes at VCMI,
* its outputs and V3 at VOCM
XL2 v1p v1n vho vho vho vho vhs vhs vhs p1 p1d p2 p2d 0 gailad_integ2_net

* start values (every switch is open at t = 0): outputs at VOCM, summing nodes at VCMI;
* 1 Tohm from every node to ground gives floating plates a DC level
.option rshunt=1e12
.ic v(v1p)={vocm} v(v1n)={vocm} v(sump)={vcmi} v(sumn)={vcmi}
* the bottom plates at the input's CM: left at 0 V they kick the bias block's VCMI divider
.ic v(xdut.xn.bip)={vocm} v(xdut.xn.bin)={vocm} v(xdut.xn.bfp)={vocm} v(xdut.xn.bfn)={vocm} v(xdut.xn.bvp)={vocm} v(xdut.xn.bvn)={vocm}

.save v(v1p) v(v1n) v(inp) v(inn) v(sump) v(sumn) i(vmb1)

.control
set num_threads=1
tran 0.25n 2200n
let d1 = v(v1p) - v(v1n)
let di = v(inp) - v(inn)
let cm1 = (v(v1p) + v(v1n))/2
set wr_singlescale
set wr_vecnames
let ibo = i(vmb1)[0]*1e6
echo "bias: INTEG1's IBIAS $&ibo uA at the operating point"
if (ibo gt 5) and (ibo lt 17)
  wrdata integ1.data d1 di cm1
  echo "integ1: gailad_integ1 alone on gailad_bias, step of the input, V1 sampled at the end of each phi2"
else
  echo "FAIL: IBIAS outside the bias block's range: no data written"
end
.endc
.end
