`timescale 1ps/1fs
// Output buffer into 20 fF.
module cestrel_model_outbuf (
  input  logic in,
  input  real  drift,
  output logic out
);

  import cestrel_model_params::*;

  real last_out_ps = -1.0;

  initial out = 1'b0;

  task automatic launch(input logic level, input real at_ps);
    if (at_ps <= last_out_ps) violation($sformatf("%m: edge at %0.3f ps out of order", at_ps));
    last_out_ps = at_ps;
    out <= #(at_ps - $realtime) level;
  endtask

  always @(in) launch(in, $realtime + outbuf_ps * (1.0 + drift));

endmodule
