// tb_tone: the model with a sine at its input, trim at a fixed code, CAL, CONN, CMP_EN low.
// Plusargs: +params=FILE +seed=N (the model's), +freq_hz=F +amp_v=A (peak, differential)
// +settle=N (periods before the record) +nsamp=N (periods recorded) +code=C (trim, 0..127)
// +out=FILE. The input changes half a period before each CLK rising edge to its value at that
// edge (the end of phi2, where the input branch samples it). Each recorded line is
// "k vin vout": the input sampled at edge k and OUT at the end of phi2 after edge k.
`timescale 1ns / 1ps

module tb_tone;
  localparam real T_NS = 100.0;
  logic clk = 1'b0;
  real vin = 0.0, vout;
  logic cmp;
  logic [6:0] trim;
  real f, a;
  int settle, nsamp, code, fd;
  string fname;

  gailad_model dut (.clk(clk), .vin_diff(vin), .trim(trim), .dither(1'b0), .cal(1'b0),
                    .conn(1'b0), .swap(1'b0), .cmp_en(1'b0), .cmp(cmp), .vout_diff(vout));

  initial begin
    if (!$value$plusargs("freq_hz=%f", f)) $fatal(1, "tb_tone: no +freq_hz");
    if (!$value$plusargs("amp_v=%f", a)) $fatal(1, "tb_tone: no +amp_v");
    if (!$value$plusargs("settle=%d", settle)) $fatal(1, "tb_tone: no +settle");
    if (!$value$plusargs("nsamp=%d", nsamp)) $fatal(1, "tb_tone: no +nsamp");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "tb_tone: no +code");
    if (!$value$plusargs("out=%s", fname)) $fatal(1, "tb_tone: no +out");
    if (code < 0 || code > 127 || settle < 0 || nsamp < 1) $fatal(1, "tb_tone: bad arguments");
    trim = code[6:0];
    fd = $fopen(fname, "w");
    if (fd == 0) $fatal(1, "tb_tone: cannot write %s", fname);
    $fdisplay(fd, "# k vin_v vout_v (gailad_model, freq_hz %.9g, amp_v %.9g, code %0d)", f, a, code);
    for (int k = 1; k <= settle + nsamp; k++) begin
      #(T_NS / 2) clk = 1'b0;
      vin = a * $sin(2.0 * 3.14159265358979323846 * f * k * T_NS * 1e-9);
      #(T_NS / 2) clk = 1'b1;
      #0.001;
      if (k > settle) $fdisplay(fd, "%0d %.12e %.12e", k, vin, vout);
    end
    $fclose(fd);
    $finish;
  end
endmodule
