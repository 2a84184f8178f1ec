// gailad_cal: start-up offset calibration of the gailad filter.
//
// On each reset release the filter's input branches sample VOCM (CAL = 1) and the comparator is
// connected to OUT (CONN = 1). Two 7-bit successive-approximation searches run on the trim code,
// the second with the comparator's inputs exchanged (SWAP = 1) and its decision inverted, so the
// comparator's own offset cancels in the average. Each bit is decided by the majority of the last
// five strobes of its wait, so a single noisy decision near the threshold does not set a bit.
//
// Final code (c1 + c2 + 1) / 2 in half-LSB steps: both searches end on the code just below the
// null, so the plain average would sit up to one LSB low; adding one half LSB centres the error.
// When c1 + c2 + 1 is odd the half code is made exactly by DITHER, which toggles one extra
// LSB-weight DAC cell every CLK cycle (5 MHz ripple, far in the stopband).
//
// The final code is applied with CAL still 1 and held for WF cycles before CAL and CONN fall and
// DONE rises, so the output has settled when DONE is seen; CMP_EN falls as the final code is
// applied (no decision is used after it, and no strobe then kicks OUT). ERR rises with DONE if either
// search ended at code 0 or 127 (offset outside the trim span).
//
// Clocking: the comparator strobes on CLK's rising edge and its SR latch holds the decision; CMP
// is sampled here on CLK's falling edge, the state machine runs on the rising edge. RST_N is
// asynchronous, active low; its release is synchronised (two flip-flops).
//
// Sign: a larger code drives the filter output more negative. With SWAP = 0, CMP = 1 means the
// output is still positive, so the trial bit is kept.

`timescale 1ns / 1ps

module gailad_cal #(
    parameter int W0 = 40,       // wait after code 64 is applied, before the MSB decision
    parameter int WB2 = 36,      // waits for bits 2..7 (MSB = bit 1): settling of a 32, 16, 8,
    parameter int WB3 = 27,      //   4, 2, 1 LSB step to 0.25 LSB, plus five strobes
    parameter int WB4 = 26,
    parameter int WB5 = 24,
    parameter int WB6 = 16,
    parameter int WB7 = 14,
    parameter int WF = 40        // wait with the final code applied and CAL = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,      // latched comparator decision
    output logic [6:0] trim,
    output logic       dither,
    output logic       cal,
    output logic       conn,
    output logic       swap,
    output logic       cmp_en,
    output logic       done,
    output logic       err
);

  typedef enum logic [1:0] {S_SEARCH1, S_SEARCH2, S_FINAL, S_DONE} state_t;

  localparam int CW = 6;         // wait counter width (waits up to 63 cycles)

  logic [1:0]    rst_sync;
  logic          rst_n_i;
  logic [4:0]    hist;           // last five CMP samples, newest in bit 0
  state_t        state;
  logic [2:0]    bitn;           // bit under trial, 6 = MSB
  logic [CW-1:0] cnt;
  logic [6:0]    c1;
  logic          dith_en;
  logic          maj;
  logic          keep;
  logic [6:0]    decided;
  logic [7:0]    sum;
  logic          err_q;          // a search ended at 0 or 127; shown on err with done

  // reset: asserted at once, released two CLK edges later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_n_i = rst_sync[1];

  // CMP sampled on the falling edge, 50 ns after the strobe
  always_ff @(negedge clk or negedge rst_n_i) begin
    if (!rst_n_i) hist <= 5'b00000;
    else          hist <= {hist[3:0], cmp};
  end

  function automatic logic [CW-1:0] wait_of(input logic [2:0] b);
    case (b)
      3'd6:    wait_of = CW'(W0);
      3'd5:    wait_of = CW'(WB2);
      3'd4:    wait_of = CW'(WB3);
      3'd3:    wait_of = CW'(WB4);
      3'd2:    wait_of = CW'(WB5);
      3'd1:    wait_of = CW'(WB6);
      default: wait_of = CW'(WB7);
    endcase
  endfunction

  // majority of five
  assign maj = (32'(hist[0]) + 32'(hist[1]) + 32'(hist[2]) + 32'(hist[3]) + 32'(hist[4])) >= 3;
  // search 2 sees the exchanged inputs: its decision is inverted
  assign keep = swap ? ~maj : maj;

  always_comb begin
    decided = trim;
    decided[bitn] = keep;
  end

  assign sum = {1'b0, c1} + {1'b0, decided} + 8'd1;

  always_ff @(posedge clk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      state   <= S_SEARCH1;
      trim    <= 7'd64;
      dither  <= 1'b0;
      dith_en <= 1'b0;
      cal     <= 1'b1;
      conn    <= 1'b0;
      swap    <= 1'b0;
      cmp_en  <= 1'b0;
      done    <= 1'b0;
      err     <= 1'b0;
      err_q   <= 1'b0;
      bitn    <= 3'd6;
      cnt     <= '0;
      c1      <= 7'd0;
    end else begin
      dither <= dith_en ? ~dither : 1'b0;
      case (state)
        S_SEARCH1, S_SEARCH2: begin
          conn   <= 1'b1;
          cmp_en <= 1'b1;
          if (cnt == wait_of(bitn)) begin
            cnt <= '0;
            if (bitn != 3'd0) begin
              trim           <= decided;
              trim[bitn - 1] <= 1'b1;
              bitn           <= bitn - 3'd1;
            end else if (state == S_SEARCH1) begin
              c1    <= decided;
              err_q <= (decided == 7'd0) || (decided == 7'd127);
              swap  <= 1'b1;
              trim  <= 7'd64;
              bitn  <= 3'd6;
              state <= S_SEARCH2;
            end else begin
              err_q   <= err_q || (decided == 7'd0) || (decided == 7'd127);
              trim    <= sum[7:1];
              dith_en <= sum[0];
              // the comparator's decisions end here: off for the WF wait, so that no strobe
              // kicks OUT while the final code settles and no decision sits on the null
              cmp_en  <= 1'b0;
              state   <= S_FINAL;
            end
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        S_FINAL: begin
          if (cnt == CW'(WF)) begin
            cal    <= 1'b0;
            conn   <= 1'b0;
            cmp_en <= 1'b0;
            swap   <= 1'b0;
            done   <= 1'b1;
            err    <= err_q;
            state  <= S_DONE;
          end else begin
            cnt <= cnt + 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule
