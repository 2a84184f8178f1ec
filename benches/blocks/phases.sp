gailad_phases block bench: edges, P1D/P2D lag, non-overlap, VDDH current
* Two copies of the block, each output loaded with 0.5 pF (about 40 HV switch gates):
*  A: clock generator as specified: PHI1 high 2-48 ns, PHI2 high 52-98 ns, 0.5 ns edges, 100 ohm
*     (3.6 ns between the 10 % points: the parameter nov, 3.6 ns unless the corner sets it; the
*     crossing ss_hot_lv_overlap sets the specification's least non-overlap, 2 ns, DR-9: PHI1 stays,
*     PHI2 rises nov - 0.1 ns after PHI1's edge ends and ends its fall nov - 0.1 ns before PHI1's
*     next rise starts);
*  Z: input non-overlap cut to 0: each rising input edge crosses 10 % together with the other
*     input's falling edge (PHI1 0.4-48.5 ns, PHI2 48.4-100.5 ns); the block must keep its outputs
*     apart on its own.
* Read in the third period (edges near 200 and 250 ns). Times in ns at 10 % / 50 % / 90 % of VDDH.
* nov_X_Y = time Y rises through 10 % less time X fell through 10 % (must be > 0).

.param tr=0.5n
* input non-overlap at the 10 % points (default: the clock generator's 3.6 ns); a corner's params
* may set it (signoff's .param lines come after the deck's and win)
.param nov=3.6n
* gap between one edge's end and the other's start: the 10 % points sit 0.05 ns inside each edge
.param tgap={nov - 0.2*tr}
VHA vha 0 {vddh}
VHZ vhz 0 {vddh}
VA1 a1s 0 PULSE(0 {vddh} 2n {tr} {tr} 45.5n 100n)
VA2 a2s 0 PULSE(0 {vddh} {48.5n + tgap} {tr} {tr} {52.5n - 2*tgap} 100n)
VZ1 z1s 0 PULSE(0 {vddh} 0.4n {tr} {tr} 47.1n 100n)
VZ2 z2s 0 PULSE(0 {vddh} 48.4n {tr} {tr} 51.1n 100n)
RA1 a1s a_phi1 100
RA2 a2s a_phi2 100
RZ1 z1s z_phi1 100
RZ2 z2s z_phi2 100
XA a_phi1 a_phi2 a_p1 a_p1d a_p2 a_p2d vha 0 gailad_phases
XZ z_phi1 z_phi2 z_p1 z_p1d z_p2 z_p2d vhz 0 gailad_phases
CA1 a_p1 0 0.5p
CA2 a_p1d 0 0.5p
CA3 a_p2 0 0.5p
CA4 a_p2d 0 0.5p
CZ1 z_p1 0 0.5p
CZ2 z_p1d 0 0.5p
CZ3 z_p2 0 0.5p
CZ4 z_p2d 0 0.5p

.save v(a_p1) v(a_p1d) v(a_p2) v(a_p2d) v(z_p1) v(z_p1d) v(z_p2) v(z_p2d) v(a_phi1) v(a_phi2) v(z_phi2)
.save i(vha) i(vhz) v(vha)

.control
tran 5p 270n 0 20p
let vh = v(vha)[0]
let v10 = 0.1*vh
let v50 = 0.5*vh
let v90 = 0.9*vh
let nfail = 0
echo simulated: two copies at vddh, 0.5 pF a output, 100 ohm sources, 0.5 ns input edges, 270 ns
* copy A's input non-overlap at its pins (10 % points, PHI1 falling near 248 ns, PHI2 rising after)
let fin = -1
let rin = -1
meas tran fin when v(a_phi1)=$&v10 fall=1 td=220n
meas tran rin when v(a_phi2)=$&v10 rise=1 td=240n
if (fin < 0) | (rin < 0)
  echo FAIL: an input edge was not found
  quit 1
end
let nov_in_ns = 1e9*(rin - fin)
print nov_in_ns
print vh
* edge times of every output in the third period; a failed measure leaves the sentinel -1
foreach n a_p1 a_p1d z_p1 z_p1d
  let r10_$n = -1
  let r50_$n = -1
  let r90_$n = -1
  let f10_$n = -1
  let f50_$n = -1
  let f90_$n = -1
  meas tran r10_$n when v($n)=$&v10 rise=1 td=180n
  meas tran r50_$n when v($n)=$&v50 rise=1 td=180n
  meas tran r90_$n when v($n)=$&v90 rise=1 td=180n
  meas tran f90_$n when v($n)=$&v90 fall=1 td=220n
  meas tran f50_$n when v($n)=$&v50 fall=1 td=220n
  meas tran f10_$n when v($n)=$&v10 fall=1 td=220n
end
foreach n a_p2 a_p2d z_p2 z_p2d
  let r10_$n = -1
  let r50_$n = -1
  let r90_$n = -1
  let f10_$n = -1
  let f50_$n = -1
  let f90_$n = -1
  meas tran r10_$n when v($n)=$&v10 rise=1 td=230n
  meas tran r50_$n when v($n)=$&v50 rise=1 td=230n
  meas tran r90_$n when v($n)=$&v90 rise=1 td=230n
  meas tran f90_$n when v($n)=$&v90 fall=1 td=180n
  meas tran f50_$n when v($n)=$&v50 fall=1 td=180n
  meas tran f10_$n when v($n)=$&v10 fall=1 td=180n
end
foreach n a_p1 a_p1d a_p2 a_p2d z_p1 z_p1d z_p2 z_p2d
  if (r10_$n < 0) | (r50_$n < 0) | (r90_$n < 0) | (f10_$n < 0) | (f50_$n < 0) | (f90_$n < 0)
    echo FAIL: an edge of $n was not found
    let nfail = nfail + 1
  end
end
if nfail > 0
  quit 1
end
* rise and fall 10-90 %, ns
foreach n a_p1 a_p1d a_p2 a_p2d
  let rise_$n = 1e9*(r90_$n - r10_$n)
  let fall_$n = 1e9*(f10_$n - f90_$n)
end
print rise_a_p1 fall_a_p1 rise_a_p1d fall_a_p1d rise_a_p2 fall_a_p2 rise_a_p2d fall_a_p2d
let edge_max_ns = vecmax(rise_a_p1)
foreach n rise_a_p1 fall_a_p1 rise_a_p1d fall_a_p1d rise_a_p2 fall_a_p2 rise_a_p2d fall_a_p2d
  if $n > edge_max_ns
    let edge_max_ns = $n
  end
end
print edge_max_ns
* delay of outputs after the input (50 %): PHI1 rise at 202.25 ns, fall at 248.25 ns
let p1_rise_delay_ns = 1e9*r50_a_p1 - 202.25
let p1_fall_delay_ns = 1e9*f50_a_p1 - 248.25
print p1_rise_delay_ns p1_fall_delay_ns
* P1D/P2D lag behind P1/P2 at 50 %
let lag_fall_p1d_ns = 1e9*(f50_a_p1d - f50_a_p1)
let lag_fall_p2d_ns = 1e9*(f50_a_p2d - f50_a_p2)
let lag_rise_p1d_ns = 1e9*(r50_a_p1d - r50_a_p1)
let lag_rise_p2d_ns = 1e9*(r50_a_p2d - r50_a_p2)
print lag_fall_p1d_ns lag_fall_p2d_ns lag_rise_p1d_ns lag_rise_p2d_ns
* non-overlap at 10 %: every phase-1 output against every phase-2 output, both ways
let nov_p1_p2 = 1e9*(r10_a_p2 - f10_a_p1)
let nov_p1_p2d = 1e9*(r10_a_p2d - f10_a_p1)
let nov_p1d_p2 = 1e9*(r10_a_p2 - f10_a_p1d)
let nov_p1d_p2d = 1e9*(r10_a_p2d - f10_a_p1d)
let nov_p2_p1 = 1e9*(r10_a_p1 - f10_a_p2)
let nov_p2_p1d = 1e9*(r10_a_p1d - f10_a_p2)
let nov_p2d_p1 = 1e9*(r10_a_p1 - f10_a_p2d)
let nov_p2d_p1d = 1e9*(r10_a_p1d - f10_a_p2d)
print nov_p1_p2 nov_p1_p2d nov_p1d_p2 nov_p1d_p2d nov_p2_p1 nov_p2_p1d nov_p2d_p1 nov_p2d_p1d
let nov0_p1_p2 = 1e9*(r10_z_p2 - f10_z_p1)
let nov0_p1_p2d = 1e9*(r10_z_p2d - f10_z_p1)
let nov0_p1d_p2 = 1e9*(r10_z_p2 - f10_z_p1d)
let nov0_p1d_p2d = 1e9*(r10_z_p2d - f10_z_p1d)
let nov0_p2_p1 = 1e9*(r10_z_p1 - f10_z_p2)
let nov0_p2_p1d = 1e9*(r10_z_p1d - f10_z_p2)
let nov0_p2d_p1 = 1e9*(r10_z_p1 - f10_z_p2d)
let nov0_p2d_p1d = 1e9*(r10_z_p1d - f10_z_p2d)
print nov0_p1_p2 nov0_p1_p2d nov0_p1d_p2 nov0_p1d_p2d nov0_p2_p1 nov0_p2_p1d nov0_p2d_p1 nov0_p2d_p1d
* the binding pairs: P1D against P2 / P2D, P2D against P1 / P1D
let nov_min_ns = nov_p1d_p2
foreach n nov_p1d_p2d nov_p2d_p1 nov_p2d_p1d nov_p1_p2 nov_p1_p2d nov_p2_p1 nov_p2_p1d
  if $n < nov_min_ns
    let nov_min_ns = $n
  end
end
let nov0_min_ns = nov0_p1d_p2
foreach n nov0_p1d_p2d nov0_p2d_p1 nov0_p2d_p1d nov0_p1_p2 nov0_p1_p2d nov0_p2_p1 nov0_p2_p1d
  if $n < nov0_min_ns
    let nov0_min_ns = $n
  end
end
print nov_min_ns nov0_min_ns
* VDDH current, mean over one period (170-270 ns)
meas tran iha avg i(vha) from=170n to=270n
meas tran ihz avg i(vhz) from=170n to=270n
let ivddh_ua = -1e6*iha
let ivddh_zero_ua = -1e6*ihz
print ivddh_ua ivddh_zero_ua
.endc
.end
