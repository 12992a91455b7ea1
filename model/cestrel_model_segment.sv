`timescale 1ps/1fs
// Delay segment: D_seg(c, f) = tap_ps[c] + fine_ps[f], scaled by the drift.
module cestrel_model_segment (
  input  logic       in,
  input  real        drift,
  input  logic [7:0] sel,          // coarse select, one-hot
  input  logic [7:0] bank,         // bank lines as retimed by the codebuf
  input  real        fine_from,    // FINE line level in fine steps, settling
  input  real        fine_to,      // from fine_from to fine_to since fine_since_ps
  input  real        fine_since_ps,
  input  int         exchanges,    // bank exchanges made so far
  output logic       out
);

  import cestrel_model_params::*;

  real last_out_ps = -1.0;
  int  exchanges_seen = 0;

  initial out = 1'b0;

  function automatic int coarse_of(input logic [7:0] lines);
    for (int c = 0; c < COARSE_SETTINGS; c++) if (lines[c] === 1'b1) return c;
    return 0;
  endfunction

  function automatic int units_of(input logic [7:0] lines);
    int count = 0;
    for (int i = 0; i < 8; i++) count += (lines[i] === 1'b1);
    return count;
  endfunction

  // Fine level f = 16 b + FINE, with FINE settling at the DAC time constant.
  function automatic real fine_level(input real at_ps);
    return 16.0 * units_of(bank) + fine_to
           + (fine_from - fine_to) * $exp(-(at_ps - fine_since_ps) / dac_tau_ps);
  endfunction

  function automatic real delay_ps(input real at_ps);
    return segment_ps(coarse_of(sel), fine_level(at_ps), drift);
  endfunction

  task automatic launch(input logic level, input real at_ps);
    if (at_ps <= last_out_ps) violation($sformatf("%m: edge at %0.3f ps out of order", at_ps));
    last_out_ps = at_ps;
    out <= #(at_ps - $realtime) level;
  endtask

  // The first rising edge after a bank exchange takes the largest error that
  // the line bench saw on an edge during the exchange.
  always @(posedge in)
    if (exchanges != exchanges_seen) begin
      exchanges_seen = exchanges;
      launch(1'b1, $realtime + delay_ps($realtime) + jump_ps * (1.0 + drift));
    end else begin
      launch(1'b1, $realtime + delay_ps($realtime));
    end

  always @(negedge in) launch(1'b0, $realtime + delay_ps($realtime));

endmodule
