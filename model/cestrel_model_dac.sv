`timescale 1ps/1fs
// DAC and FINE line: vfine settles to the Gray-decoded code at first order, and the line sits on vfine or a rail.
module cestrel_model_dac (
  input  logic [3:0] dac_gray,
  input  logic       fine_vfine,   // vfine switch, straight from the logic
  input  logic       on_line,      // rail drivers, retimed by the codebuf
  input  logic       off_line,
  output real        fine_from,
  output real        fine_to,
  output real        fine_since_ps
);

  import cestrel_model_params::*;

  localparam real UNIT = 16.0;   // FINE on the on rail, in fine steps

  real vfine_from = 0.0;
  real vfine_to = 0.0;
  real vfine_since_ps = 0.0;
  bit  on_rail = 1'b0;

  function automatic int from_gray(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return int'(result);
  endfunction

  function automatic real vfine_at(input real at_ps);
    return vfine_to + (vfine_from - vfine_to) * $exp(-(at_ps - vfine_since_ps) / dac_tau_ps);
  endfunction

  initial begin
    fine_from     = 0.0;
    fine_to       = 0.0;
    fine_since_ps = 0.0;
  end

  // VFINE
  always @(dac_gray) begin
    vfine_from     = vfine_at($realtime);
    vfine_to       = real'(from_gray(dac_gray));
    vfine_since_ps = $realtime;
    update_line();
  end

  // FINE LINE
  // A rail driver is far stronger than the string, so a rail wins while both
  // are connected, which the crossing does for half a cycle on purpose.
  // When a rail hands the line to vfine, the settling restarts from vfine's
  // level at that moment. The curve is the same, but the detector's settling
  // check then counts from the hand-over, because a code loaded while the line
  // is on a rail only reaches the line when the rail lets go.
  task automatic update_line;
    if (on_line === 1'b1 || off_line === 1'b1) begin
      fine_from     = (on_line === 1'b1) ? UNIT : 0.0;
      fine_to       = fine_from;
      fine_since_ps = $realtime;
      on_rail       = 1'b1;
    end else begin
      if (on_rail) begin
        vfine_from     = vfine_at($realtime);
        vfine_since_ps = $realtime;
      end
      fine_from     = vfine_from;
      fine_to       = vfine_to;
      fine_since_ps = vfine_since_ps;
      on_rail       = 1'b0;
    end
  endtask

  always @(on_line or off_line or fine_vfine) update_line();

  // Checked a femtosecond after a change, once every output of the logic has
  // settled. Unknown lines before reset are left to the check on the logic.
  always @(on_line or off_line or fine_vfine)
    #0.001 if (on_line === 1'b0 && off_line === 1'b0 && fine_vfine === 1'b0) violation("dac: fine line not driven");

endmodule
