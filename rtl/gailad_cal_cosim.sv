// gailad_cal_cosim: gailad_cal with one input and one output vector, as ngspice's d_cosim wants
// (its Verilator path reorders separate ports; Icarus keeps the order).
// in  = {cmp, rst_n, clk}
// out = {err, done, cmp_en, swap, conn, cal, dither, trim[6:0]}

`timescale 1ns / 1ps

module gailad_cal_cosim (
    input  logic [2:0]  in,
    output logic [13:0] out
);
  gailad_cal u_cal (
      .clk   (in[0]),
      .rst_n (in[1]),
      .cmp   (in[2]),
      .trim  (out[6:0]),
      .dither(out[7]),
      .cal   (out[8]),
      .conn  (out[9]),
      .swap  (out[10]),
      .cmp_en(out[11]),
      .done  (out[12]),
      .err   (out[13])
  );
endmodule
