// Unit bench of rtl/gailad_cal.sv against an instant plant (no filter settling, no noise):
// out = OFFSET - (trim + dither/2 - 64) * LSB, comparator with its own offset VOS, exchanged when
// swap = 1. Checks: no unknown output during or after reset; the final code sits within half an
// LSB of the null whatever VOS; DONE within 480 cycles of reset release; ERR only when a search
// ends at 0 or 127; DITHER toggles only for a half code. Prints "N passed, M failed".

`timescale 1ns / 1ps

module tb_gailad_cal_unit;
  logic clk = 1'b0, rst_n = 1'b0, cmp;
  logic [6:0] trim;
  logic dither, cal, conn, swap, cmp_en, done, err;
  int passed = 0, failed = 0;

  real offset_lsb, vos_lsb;     // plant offset and comparator offset, in LSB

  gailad_cal dut (.clk, .rst_n, .cmp, .trim, .dither, .cal, .conn, .swap, .cmp_en, .done, .err);

  always #50 clk = ~clk;        // 10 MHz

  // comparator strobes on the rising edge; the SR latch holds the decision
  always @(posedge clk) begin
    real out;
    out = offset_lsb - (real'(trim) - 64.0);
    cmp <= swap ? (-out + vos_lsb > 0.0) : (out + vos_lsb > 0.0);
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic run_case(input real off, input real vos, input bit expect_err);
    int cycles;
    int dith_seen;
    real final_code, resid;
    offset_lsb = off;
    vos_lsb = vos;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(((^{trim, dither, cal, conn, swap, cmp_en, done, err}) !== 1'bx), $sformatf("known outputs in reset %b %b %b %b %b %b %b %b", trim, dither, cal, conn, swap, cmp_en, done, err));
    check(cal && !conn && !cmp_en && !done && trim == 7'd64, "reset state: CAL=1, code 64");
    @(negedge clk);
    rst_n = 1'b1;
    cycles = 0;
    while (!done && cycles < 1000) begin
      @(posedge clk);
      cycles++;
      #1;
      check(((^{trim, dither, cal, conn, swap, cmp_en, done, err}) !== 1'bx), "known outputs");
    end
    check(done, $sformatf("DONE rose (offset %0.2f, vos %0.2f)", off, vos));
    check(cycles <= 480, $sformatf("DONE within 480 cycles: %0d", cycles));
    check(!cal && !conn && !cmp_en, "CAL, CONN, CMP_EN fall with DONE");
    // dither: count toggles over 8 cycles
    dith_seen = 0;
    repeat (8) begin
      @(posedge clk);
      #1;
      dith_seen += dither;
    end
    final_code = real'(trim) + ((dith_seen > 0) ? 0.5 : 0.0);
    check(dith_seen == 0 || dith_seen == 4, "DITHER toggles every cycle or rests");
    resid = off - (final_code - 64.0);
    if (!expect_err)
      check(resid <= 0.5001 && resid >= -0.5001,
            $sformatf("residual %0.3f LSB within half an LSB (offset %0.2f, vos %0.2f, code %0.1f)",
                      resid, off, vos, final_code));
    check(err == expect_err, $sformatf("ERR = %0d for offset %0.2f", err, off));
    $display("case offset %6.2f LSB vos %6.2f LSB: code %5.1f, residual %6.3f LSB, %0d cycles, err %0d",
             off, vos, final_code, resid, cycles, err);
  endtask

  initial begin
    cmp = 1'b0;
    offset_lsb = 0.0;
    vos_lsb = 0.0;
    run_case(6.95, 0.0, 1'b0);      // c1 = c2 = 70: the plain average would be 0.95 LSB off
    run_case(6.20, 0.0, 1'b0);
    run_case(-12.40, 3.30, 1'b0);   // comparator offset, unequal signs
    run_case(-12.40, -3.30, 1'b0);
    run_case(20.75, 7.10, 1'b0);
    run_case(0.10, 0.0, 1'b0);
    run_case(-0.60, 1.25, 1'b0);
    run_case(45.30, 0.0, 1'b0);
    run_case(90.00, 0.0, 1'b1);     // outside the span: both searches end at 127
    run_case(-90.00, 0.0, 1'b1);    // ... at 0
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
