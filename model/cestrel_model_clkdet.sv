`timescale 1ps/1fs
// Clock detector: CLKOK falls when CKDIV has not moved for the time-out, and rises on its next edge.
module cestrel_model_clkdet (
  input  logic ckdiv,
  output logic clk_ok
);

  import cestrel_model_params::*;

  localparam real GAP_FLAGGED_PS = 40000.0;

  real last_edge_ps = -1.0;
  real expiry_ps = 0.0;
  bit  flagged = 1'b0;

  initial clk_ok = 1'b0;

  always @(ckdiv) begin
    if (last_edge_ps >= 0.0 && $realtime - last_edge_ps > GAP_FLAGGED_PS && !flagged)
      violation($sformatf("clkdet: CKDIV gap of %0.1f ns not flagged", ($realtime - last_edge_ps) / 1000.0));
    last_edge_ps = $realtime;
    flagged = 1'b0;
    clk_ok = 1'b1;
    expiry_ps <= #(1000.0 * clkdet_timeout_ns) $realtime;
  end

  // Only the expiry of the latest edge counts.
  always @(expiry_ps)
    if (expiry_ps == last_edge_ps) begin
      clk_ok = 1'b0;
      flagged = 1'b1;
    end

endmodule
