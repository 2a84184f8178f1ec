gailad_bias and gailad_bandgap start-up: supply ramps of 1 us and 1 ms from 0, settling to 2 %
* The bias block alone with its real consumer loads: a PMOS diode from VDD into each IB pin, as
* the OTAs, comparator and DAC hold their pins (an ammeter in series with IB_OTA1's diode).
* Two transients of the same deck: VDD rises from 0 to {vdd} over tramp = 1 us, then over 1 ms.
* settle = time from the end of the ramp to the last sample where I(IB_OTA1) lies outside +-2 % of
* its final value; the final value is taken 40 us after the ramp and must itself be steady (within
* 0.2 % over the last 5 us). settle_us is the worse of the two runs.
* A bias that stays off "settles" at once, so the deck counts it as settled only when the
* final current is near its design value: 10 uA within -50 % .. +70 %. The window is wider than
* +-30 % on purpose: a constant-gm current goes as 1/(mu*R^2), 6.2 uA at ss_cold and 15.5 uA at
* ff_hot; the off state is below 0.1 uA and a wrong state far outside either way.
* The bandgap (gailad_bandgap, its own start-up) rises from the same ramp into the DAC servo's gate
* (a gate: no load but its wire): its V_ref settles to 2 % of its final value, the final value
* must be steady (0.2 % over the last 5 us) and near its design value, 0.39 V within +-10 % (the
* untrimmed spread is about +-3 %; the zero state is 0 V, a state with the diodes off below
* 0.25 V). A block that misses its design value has not settled within the run: settle_us is then
* printed as the 40 us window after the ramp, a lower bound that fails the row. settle_us is the
* worst of bias and bandgap, both ramps.

.param tramp=1u
VS vs 0 PWL(0 0 {tramp} {vdd})
XDUT IB1 IB2 IB3 IBC IBD VOCM VCMI vs 0 gailad_bias
* consumer loads: PMOS diodes to VDD (pins settle near VDD - 0.6 V)
XP1 d1 d1 vs vs sg13_lv_pmos w=4u l=1u
VM1 d1 IB1 0
XP2 d2 d2 vs vs sg13_lv_pmos w=4u l=1u
VM2 d2 IB2 0
XP3 d3 d3 vs vs sg13_lv_pmos w=4u l=1u
VM3 d3 IB3 0
XPC dc dc vs vs sg13_lv_pmos w=2u l=1u
VMC dc IBC 0
XPD dd dd vs vs sg13_lv_pmos w=1u l=1u
VMD dd IBD 0
* the bandgap, from the same supply, into its wire (the servo's gate is the only load)
XBG vbg vs 0 gailad_bandgap
XWBG vbg 0 cparasitic c=20f

.save i(vm1) i(vm2) i(vm3) i(vmc) i(vmd) v(vs) v(vocm) v(vcmi) i(vs) v(vbg)

.control
let inom = 10u
let ilo = 0.5*inom
let ihi = 1.7*inom
let nrun = 0
let fails = 0
let settle_1us_us = -1
let settle_1ms_us = -1
let bg_1us_us = -1
let bg_1ms_us = -1
let vbg_nom = 0.39
let vbg_lo = 0.9*vbg_nom
let vbg_hi = 1.1*vbg_nom
foreach tr 1e-6 1e-3
  alterparam tramp = $tr
  reset
  let tend = $tr + 40u
  if $tr < 1e-5
    tran 2n $&tend 0 5n
  else
    tran 50n $&tend 0 50n
  end
  let nrun = nrun + 1
  let npt = length(time)
  let ia = i(vm1)
  let ifin = ia[npt-1]
  let ramp_us = $tr*1e6
  let ib_ota1_final_ua = ifin*1e6
  let vdd_final_v = v(vs)[npt-1]
  let vocm_v = v(vocm)[npt-1]
  let vcmi_v = v(vcmi)[npt-1]
  let ib_ota2_final_ua = 1e6*i(vm2)[npt-1]
  let ib_ota3_final_ua = 1e6*i(vm3)[npt-1]
  let ib_comp_final_ua = 1e6*i(vmc)[npt-1]
  let ib_dac_final_ua = 1e6*i(vmd)[npt-1]
  let idd_total_ua = -1e6*i(vs)[npt-1]
  echo simulated: VDD ramp 0 to vdd_final_v over ramp_us, final values 40 us after the ramp
  print ramp_us vdd_final_v ib_ota1_final_ua ib_ota2_final_ua ib_ota3_final_ua ib_comp_final_ua ib_dac_final_ua
  print vocm_v vcmi_v idd_total_ua
  * steady at the end: the value 5 us before the end within 0.2 % of the final one
  let k5 = npt - 1
  let tl = time[npt-1] - 5u
  repeat 1000000
    if time[k5] <= tl
      break
    end
    let k5 = k5 - 1
  end
  let drift_pct = 100*(ia[npt-1] - ia[k5])/ifin
  print drift_pct
  if (ifin < ilo) | (ifin > ihi)
    echo FAIL: IB_OTA1 ends away from its design value (bias off or in a wrong state)
    let fails = fails + 1
  else
    if abs(drift_pct) > 0.2
      echo FAIL: IB_OTA1 still moving at the end of the run
      let fails = fails + 1
    else
      let outside = abs(ia - ifin) gt 0.02*ifin
      let tlast = vecmax(time*outside)
      * last time outside the band, from the start of the ramp: shows the bias came up
      let t2pct_from_start_us = tlast*1e6
      print t2pct_from_start_us
      let st = (tlast - $tr)*1e6
      if st < 0
        let st = 0
      end
      if $tr < 1e-5
        let settle_1us_us = st
      else
        let settle_1ms_us = st
      end
    end
  end
  * ---- the bandgap: V_ref near its design value, steady, and its 2 % settling time
  let vb = v(vbg)
  let vbfin = vb[npt-1]
  let vref_bg_final_v = vbfin
  let vbg_drift_pct = 100*(vb[npt-1] - vb[k5])/vbfin
  print vref_bg_final_v vbg_drift_pct
  if (vbfin < vbg_lo) | (vbfin > vbg_hi)
    echo FAIL: the bandgap's V_ref ends away from its design value (off, or in a wrong state)
    let fails = fails + 1
  else
    if abs(vbg_drift_pct) > 0.2
      echo FAIL: the bandgap's V_ref still moving at the end of the run
      let fails = fails + 1
    else
      let boutside = abs(vb - vbfin) gt 0.02*vbfin
      let btlast = vecmax(time*boutside)
      let bst = (btlast - $tr)*1e6
      if bst < 0
        let bst = 0
      end
      if $tr < 1e-5
        let bg_1us_us = bst
      else
        let bg_1ms_us = bst
      end
    end
  end
end
print settle_1us_us settle_1ms_us bg_1us_us bg_1ms_us
if nrun < 2
  echo FAIL: a transient did not run
  quit 1
end
if (fails > 0) | (settle_1us_us < 0) | (settle_1ms_us < 0) | (bg_1us_us < 0) | (bg_1ms_us < 0)
  * a block that never reached its design value has not settled within the 40 us after the ramp:
  * settle_us is that window, a lower bound, and fails the row (<= 10 us) as a figure
  echo FAIL: not settled to the design value within the 40 us after the ramp (see above)
  let settle_us = 40
  print settle_us
  quit 0
end
let settle_bias_us = settle_1us_us
if settle_1ms_us > settle_bias_us
  let settle_bias_us = settle_1ms_us
end
let settle_bandgap_us = bg_1us_us
if bg_1ms_us > settle_bandgap_us
  let settle_bandgap_us = bg_1ms_us
end
let settle_us = settle_bias_us
if settle_bandgap_us > settle_us
  let settle_us = settle_bandgap_us
end
print settle_bias_us settle_bandgap_us
print settle_us
.endc
.end
