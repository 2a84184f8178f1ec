// tb_cal: the calibration logic (rtl/gailad_cal.sv) around the model, one calibration a run.
// Plusargs: +params=FILE +seed=N (the model's), +rst_again=C (optional: RST_N falls again C cycles
// after the first release, for 3 cycles: a reset in the middle of a calibration), +tone_v=A and
// +tone_hz=F (optional: a sine of A volts peak at the input all along; CAL = 1 disconnects it in
// the filter), +out_cycles=N (periods over which the offset after DONE is averaged, default 200),
// +skip=N (periods after DONE before that average starts, default 0: the input's own transient,
// when CAL falls with a tone present, decays first).
// CLK 10 MHz from t = 0 (the clocks run before reset release); RST_N falls at 10 ns and rises
// after the 10th CLK edge.
// Prints one line:
//   result done=D err=E code=C dither=X cycles=N before_mv=B after_mv=A
// cycles: CLK rising edges from the last RST_N release to DONE (0 if DONE never rose within 1,000);
// before_mv: OUT at the end of the first search's first wait (code 64, CAL = 1), mV;
// after_mv: mean OUT over out_cycles periods from skip periods after DONE, with the input as given, mV.
`timescale 1ns / 1ps

module tb_cal;
  localparam real T_NS = 100.0;
  logic clk = 1'b0, rst_n = 1'b1;
  real vin = 0.0, vout;
  logic cmp, dither, cal, conn, swap, cmp_en, done, err;
  logic [6:0] trim;
  int rst_again = -1, out_cycles = 200, skip = 0;
  real tone_v = 0.0, tone_hz = 0.0;
  int k = 0, nrel = 0, cycles = 0, n_after = 0;
  real v_before = 0.0, acc = 0.0;
  bit have_before = 0;

  gailad_cal ucal (.clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .dither(dither), .cal(cal),
                   .conn(conn), .swap(swap), .cmp_en(cmp_en), .done(done), .err(err));
  gailad_model um (.clk(clk), .vin_diff(vin), .trim(trim), .dither(dither), .cal(cal), .conn(conn),
                   .swap(swap), .cmp_en(cmp_en), .cmp(cmp), .vout_diff(vout));

  initial begin
    void'($value$plusargs("rst_again=%d", rst_again));
    void'($value$plusargs("out_cycles=%d", out_cycles));
    void'($value$plusargs("skip=%d", skip));
    void'($value$plusargs("tone_v=%f", tone_v));
    void'($value$plusargs("tone_hz=%f", tone_hz));
    if (out_cycles < 2 || out_cycles % 2) $fatal(1, "tb_cal: out_cycles must be even and >= 2");
    #10 rst_n = 1'b0;
    forever begin
      #(T_NS / 2) clk = 1'b0;
      vin = tone_v * $sin(2.0 * 3.14159265358979323846 * tone_hz * (k + 1) * T_NS * 1e-9);
      #(T_NS / 2) clk = 1'b1;
      k++;
      #1;
      if (k == 10) rst_n = 1'b1;
      if (rst_again > 0 && k == 10 + rst_again) rst_n = 1'b0;
      if (rst_again > 0 && k == 13 + rst_again) begin
        rst_n = 1'b1;
        nrel = 0;
        have_before = 0;
      end
      if (rst_n) nrel++;
      // first search's first wait: W0 + 3 edges (two of reset synchronisation, one to load 64)
      if (rst_n && !have_before && nrel == 43) begin
        v_before = vout;
        have_before = 1;
      end
      if (done && cycles == 0) cycles = nrel;
      if (done && cycles > 0 && nrel > cycles + skip) begin
        acc += vout;
        n_after++;
      end
      if (n_after == out_cycles || (k > 1200 && !done)) begin
        if (um.unknown_periods > 2) $fatal(1, "tb_cal: the model saw unknown controls in %0d periods", um.unknown_periods);
        $display("result done=%0d err=%0d code=%0d dither=%0d cycles=%0d before_mv=%.6f after_mv=%.6f",
                 done, err, trim, ucal.dith_en, done ? cycles : 0, v_before * 1e3,
                 n_after ? acc / n_after * 1e3 : 0.0);
        $finish;
      end
    end
  end
endmodule
