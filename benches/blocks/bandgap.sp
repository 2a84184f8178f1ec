gailad_bandgap block bench: V_ref, supply current and supply shift, from ramped supplies
* Three copies of the block, each from its own supply ramped from 0 in 1 us (the bandgap starts
* itself; no reliance on an operating point): VDD = 1.08 V, the corner's {vdd}, and 1.32 V. Each
* VREF pin carries only its wire (the DAC servo's gate is its only load). Figures at 30 us:
* vref_v (at {vdd}), vref_lo_v, vref_hi_v, supply_shift_mv = V_ref(1.32) - V_ref(1.08),
* idd_ua (at {vdd}), and the amplifier's input difference V(A) - V(B) (amp_offset_mv).
* The deck fails (prints no figure) unless each V_ref lies within 0.39 V +- 10 % (the zero state is
* 0 V) and has moved less than 0.1 % over its last 5 us.

VDN vdn 0 PWL(0 0 1u {vdd})
VDL vdl 0 PWL(0 0 1u 1.08)
VDH vdh 0 PWL(0 0 1u 1.32)
XBN vrn vdn 0 gailad_bandgap
XBL vrl vdl 0 gailad_bandgap
XBH vrh vdh 0 gailad_bandgap
XWN vrn 0 cparasitic c=20f
XWL vrl 0 cparasitic c=20f
XWH vrh 0 cparasitic c=20f

.save v(vrn) v(vrl) v(vrh) i(VDN) v(xbn.xcore.a) v(xbn.xcore.b)
.tran 10n 30u

.control
run
let n = length(time)
let k = n - 1
while time[k] gt 25u
  let k = k - 1
end
let bad = 0
foreach nd vrn vrl vrh
  let vf = v($nd)[n-1]
  let dr = abs(v($nd)[n-1] - v($nd)[k])/vf
  if (vf lt 0.351) or (vf gt 0.429)
    echo "FAIL: $nd ends at $&vf V, away from 0.39 V +- 10 % (off, or in a wrong state)"
    let bad = bad + 1
  end
  if dr gt 1e-3
    echo "FAIL: $nd still moving at the end of the run"
    let bad = bad + 1
  end
end
if bad gt 0
  quit 1
end
let vref_v = v(vrn)[n-1]
let vref_lo_v = v(vrl)[n-1]
let vref_hi_v = v(vrh)[n-1]
let supply_shift_mv = 1e3*(vref_hi_v - vref_lo_v)
let idd_ua = -1e6*i(VDN)[n-1]
let amp_offset_mv = 1e3*(v(xbn.xcore.a)[n-1] - v(xbn.xcore.b)[n-1])
echo "vref_v = $&vref_v"
echo "vref_lo_v = $&vref_lo_v"
echo "vref_hi_v = $&vref_hi_v"
echo "supply_shift_mv = $&supply_shift_mv"
echo "idd_ua = $&idd_ua"
echo "amp_offset_mv = $&amp_offset_mv"
.endc
.end
