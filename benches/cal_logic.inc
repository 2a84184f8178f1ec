* gailad calibration logic in ngspice: rtl/gailad_cal.sv through d_cosim (Icarus, "ivlng"),
* compiled by `make rtl` to build/rtl/gailad_cal_cosim.vvp. Bench include, not an analog block.
* Inputs come in through adc bridges at VDD/2; every output to the analog side leaves inverted (~)
* through a dac bridge with 0.1 ns edges into a transistor-level kit inverter (sg13g2_inv_1) on
* VDD, which restores its sense, so the analog side sees real edges and real drive (an inverter
* rather than a buffer: half the transistors in a run that is long already).
* Needs: .include of the kit's sg13g2_stdcell.spice in the deck.

.subckt gailad_cal_logic CLK RST_N CMP T0 T1 T2 T3 T4 T5 T6 DITHER CAL CONN SWAP CMP_EN DONE ERR
+ VDD VSS
abin [CMP RST_N CLK] [d_cmp d_rst_n d_clk] gailad_adcb
adut [d_cmp d_rst_n d_clk] [d_err d_done d_cmp_en d_swap d_conn d_cal d_dither d_t6 d_t5 d_t4 d_t3
+ d_t2 d_t1 d_t0] gailad_cal_dut
about [~d_cmp_en ~d_swap ~d_conn ~d_cal ~d_dither ~d_t6 ~d_t5 ~d_t4 ~d_t3 ~d_t2 ~d_t1 ~d_t0]
+ [a_cmp_en a_swap a_conn a_cal a_dither a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] gailad_dacb
* DONE and ERR leave the macro for the chip's logic and drive nothing on the analog side: bridged
* straight to the pins
aflag [d_err d_done] [ERR DONE] gailad_dacb
xb0 T0 a_t0 VDD VSS sg13g2_inv_1
xb1 T1 a_t1 VDD VSS sg13g2_inv_1
xb2 T2 a_t2 VDD VSS sg13g2_inv_1
xb3 T3 a_t3 VDD VSS sg13g2_inv_1
xb4 T4 a_t4 VDD VSS sg13g2_inv_1
xb5 T5 a_t5 VDD VSS sg13g2_inv_1
xb6 T6 a_t6 VDD VSS sg13g2_inv_1
xbd DITHER a_dither VDD VSS sg13g2_inv_1
xbc CAL a_cal VDD VSS sg13g2_inv_1
xbn CONN a_conn VDD VSS sg13g2_inv_1
xbs SWAP a_swap VDD VSS sg13g2_inv_1
xbe CMP_EN a_cmp_en VDD VSS sg13g2_inv_1
.ends gailad_cal_logic

* rise_delay, fall_delay 0.1 ns (the bridge default is 1 ns): the logic's input buffers. With the
* default, the whole bench slowed to 8 Newton iterations a timepoint in the calibration and stopped
* at a CLK edge ("timestep too small", cause unrecorded) in some runs (notes/run_time.md).
.model gailad_adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
.model gailad_dacb dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n
* delay 2 ns: the logic's outputs (the trim code above all) change 2 ns after CLK's edge, once the
* comparator's StrongARM has regenerated (about 1 ns). With the code switching in the DAC during
* that regeneration, mismatch sample 3 of the whole bench at reltol 1e-3 stopped 0.8 ns after a CLK
* edge ('timestep too small', cause unrecorded; the CI run of 007f437); with the outputs 2 ns after
* the edge it ran through (notes/failures.md). The chip's own clock-to-output path (flip-flop and
* buffer) is shorter; the filter samples OUT 98 ns after the edge, so the 2 ns change nothing there.
.model gailad_cal_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gailad_cal_cosim.vvp"] delay=2n
