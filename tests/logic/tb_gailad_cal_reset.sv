// Reset test of rtl/gailad_cal.sv in Icarus: every output must be known (no x or z) from the first
// clock edge in reset on, through reset release, a run with a random comparator, and a second
// reset asserted in the middle of a search. Prints "unknown_outputs = N" (output bits seen unknown,
// summed over the checked cycles) and the closing line "N passed, M failed".

`timescale 1ns / 1ps

module tb_gailad_cal_reset;
  logic clk = 1'b0, rst_n = 1'b0, cmp = 1'bx;
  logic [6:0] trim;
  logic dither, cal, conn, swap, cmp_en, done, err;
  int unknown = 0, checks = 0;
  int seed = 7;

  gailad_cal dut (.clk, .rst_n, .cmp, .trim, .dither, .cal, .conn, .swap, .cmp_en, .done, .err);

  always #50 clk = ~clk;

  task automatic look();
    logic [13:0] o;
    o = {err, done, cmp_en, swap, conn, cal, dither, trim};
    checks++;
    for (int k = 0; k < 14; k++)
      if (o[k] === 1'bx || o[k] === 1'bz) unknown++;
  endtask

  initial begin
    // in reset, comparator unknown (it is off): two edges, then every cycle
    repeat (2) @(posedge clk);
    repeat (20) begin @(posedge clk); #1 look(); end
    @(negedge clk) rst_n = 1'b1;
    repeat (300) begin
      @(negedge clk) cmp = $random(seed);
      @(posedge clk); #1 look();
    end
    // reset in the middle of the second search, released off the clock edge
    #13 rst_n = 1'b0;
    #1 look();
    repeat (5) begin @(posedge clk); #1 look(); end
    #27 rst_n = 1'b1;
    repeat (500) begin
      @(negedge clk) cmp = $random(seed);
      @(posedge clk); #1 look();
    end
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", unknown == 0 ? checks : 0, unknown == 0 ? 0 : 1);
    $finish;
  end
endmodule
