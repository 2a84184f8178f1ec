// Self-checking bench of rtl/gailad_cal.sv around the real-number model model/gailad_model.sv:
// one calibration from reset release to DONE, with the filter's input at zero. The model reads
// its parameters from +params=FILE and its comparator's noise seed from +seed=N. This bench
// prints what it observed, one "name = value" a line; benches/logic.py holds each case to its
// limits. Lines:
//   done = 0|1            DONE rose within 1000 cycles of reset release
//   err = 0|1             ERR when DONE rose (or at the time-out)
//   cal_cycles = N        CLK rising edges from reset release to the one that raised DONE
//   c1 = N                the first search's code (the logic's register, read at DONE)
//   code_x2 = N           final code in half LSB: 2 trim + 1 when DITHER toggles after DONE
//   vout_before_v = X     OUT at mid code (64) with CAL = 1, the mean of the 4 periods before the
//                         MSB's decision: the offset before calibration
//   vout_final_v = X      OUT with the final code and CAL = 1, the mean of the last 8 periods
//                         before DONE (an even number, so DITHER's two states weigh alike)
//   vout_after_v = X      OUT after DONE (CAL = 0, input at zero), the mean of 32 periods
//   unknown_periods = N   model periods begun with TRIM, DITHER or CAL unknown (the model's count)
// followed by "end". A time-out prints done = 0 and the lines it has.

`timescale 1ns / 1ps

module tb_gailad_cal_model;
  logic clk = 1'b0, rst_n = 1'b1;
  logic cmp;
  logic [6:0] trim;
  logic dither, cal, conn, swap, cmp_en, done, err;
  real vout;

  gailad_cal dut (.clk, .rst_n, .cmp, .trim, .dither, .cal, .conn, .swap, .cmp_en, .done, .err);
  gailad_model plant (.clk, .vin_diff(0.0), .trim, .dither, .cal, .conn, .swap, .cmp_en, .cmp,
                      .vout_diff(vout));

  always #50 clk = ~clk;        // 10 MHz

  real hist[8];                 // the last 8 values of OUT, read at CLK's falling edge
  int nh = 0;
  real v_mid = 0.0;
  bit mid_seen = 1'b0;

  initial begin
    int cycles, toggles, dith_seen;
    real s, fin;
    logic last_dither;
    // reset asserted off the clock edge, held while the model's state settles at mid code
    #1 rst_n = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    cycles = 0;
    fin = 0.0;
    while (done !== 1'b1 && cycles < 1000) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      hist[nh % 8] = vout;
      nh++;
      // the MSB is decided at the first search's first count-out (state 0 = S_SEARCH1, bit 6 =
      // MSB): before it, code 64 settled
      if (!mid_seen && dut.state == 2'd0 && dut.bitn == 3'd6 && dut.cnt == 6'(dut.W0)) begin
        s = 0.0;
        for (int k = 0; k < 4; k++) s += hist[(nh - 1 - k) % 8];
        v_mid = s / 4.0;
        mid_seen = 1'b1;
      end
      if (done !== 1'b1) begin
        s = 0.0;
        for (int k = 0; k < 8; k++) s += hist[k];
        fin = s / 8.0;
      end
    end
    $display("done = %0d", done === 1'b1);
    $display("err = %0d", err === 1'b1);
    if (done === 1'b1) begin
      $display("cal_cycles = %0d", cycles);
      $display("c1 = %0d", dut.c1);
      // DITHER after DONE: toggling every cycle (half code) or at rest
      toggles = 0;
      dith_seen = 0;
      last_dither = dither;
      s = 0.0;
      for (int k = 0; k < 32; k++) begin
        @(negedge clk);
        if (dither !== last_dither) toggles++;
        dith_seen += (dither === 1'b1);
        last_dither = dither;
        s += vout;
      end
      if (toggles == 32 && dith_seen == 16)
        $display("code_x2 = %0d", 2 * trim + 1);
      else if (toggles == 0 && dith_seen == 0)
        $display("code_x2 = %0d", 2 * trim);
      else
        $display("dither_irregular = %0d", toggles);
      if (mid_seen) $display("vout_before_v = %.9e", v_mid);
      $display("vout_final_v = %.9e", fin);
      $display("vout_after_v = %.9e", s / 32.0);
    end
    $display("unknown_periods = %0d", plant.unknown_periods);
    $display("end");
    $finish(0);
  end
endmodule
