gailad_lvlshift block bench: delays and static current
* IN from a 0/VDD source with 0.5 ns edges through 100 ohm; OUT and OUTB each loaded with 20 fF
* (a few HV switch gates) plus a wire. Delay: IN at VDD/2 to OUT/OUTB at VDDH/2, both edges.
* Static current: supply currents averaged over a quiet window in each state (transient, not .op).
* At the worst crossing run with --corner ss_cold --at vddh=3.6.

VDD  vdd  0 {vdd}
VDDH vddh 0 {vddh}
VIN  in_s 0 PULSE(0 {vdd} 20n 0.5n 0.5n 40n 100n)
RIN  in_s in 100
XDUT in out outb vdd vddh 0 gailad_lvlshift
CL1  out  0 20f
CL2  outb 0 20f
Xw1  out  0 cparasitic c=5f
Xw2  outb 0 cparasitic c=5f

.save v(vdd) v(vddh) v(in) v(out) v(outb) i(VDD) i(VDDH)
.tran 10p 100n

.control
run
let vl = v(vdd)[0]
let vh = v(vddh)[0]
let hl = vl/2
let hh = vh/2
* every measure starts at -1 and is checked: a failed meas keeps its old value
let t_out_r = -1
let t_outb_f = -1
let t_out_f = -1
let t_outb_r = -1
meas tran t_out_r  TRIG v(in) VAL=$&hl RISE=1 TARG v(out)  VAL=$&hh RISE=1
meas tran t_outb_f TRIG v(in) VAL=$&hl RISE=1 TARG v(outb) VAL=$&hh FALL=1
meas tran t_out_f  TRIG v(in) VAL=$&hl FALL=1 TARG v(out)  VAL=$&hh FALL=1
meas tran t_outb_r TRIG v(in) VAL=$&hl FALL=1 TARG v(outb) VAL=$&hh RISE=1
meas tran ih_lo AVG i(VDDH) FROM=5n TO=15n
meas tran ih_hi AVG i(VDDH) FROM=50n TO=58n
meas tran il_lo AVG i(VDD)  FROM=5n TO=15n
meas tran il_hi AVG i(VDD)  FROM=50n TO=58n
meas tran vout_hi  AVG v(out)  FROM=50n TO=58n
meas tran voutb_lo AVG v(outb) FROM=50n TO=58n
meas tran vout_lo  AVG v(out)  FROM=90n TO=98n
meas tran voutb_hi AVG v(outb) FROM=90n TO=98n
if (t_out_r lt 0) or (t_outb_f lt 0) or (t_out_f lt 0) or (t_outb_r lt 0)
  echo "ERROR: a delay measure failed"
  quit 1
end
let tr = t_out_r*1e9
let tf = t_out_f*1e9
let tbr = t_outb_r*1e9
let tbf = t_outb_f*1e9
let tmax = max(max(tr,tf),max(tbr,tbf))
* a stuck output (levels not at the rails) fails
let lvl_err = max(max(abs(vout_hi - vh), abs(voutb_hi - vh)), max(abs(vout_lo), abs(voutb_lo)))*1e3
let istat = max(max(abs(ih_lo), abs(ih_hi)), max(abs(il_lo), abs(il_hi)))*1e9
echo "delay_out_rise_ns = $&tr"
echo "delay_out_fall_ns = $&tf"
echo "delay_outb_rise_ns = $&tbr"
echo "delay_outb_fall_ns = $&tbf"
echo "delay_max_ns = $&tmax"
echo "level_err_mv = $&lvl_err"
echo "static_na = $&istat"
.endc
.end
