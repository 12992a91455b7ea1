`timescale 1ps/1fs
// Divider: CKDIV toggles on every fourth rising edge of its ck0 branch.
module cestrel_model_div8 (
  input  logic ck_div,
  output logic ckdiv
);

  int edges = 0;

  initial ckdiv = 1'b0;

  always @(posedge ck_div) begin
    edges = (edges + 1) % 4;
    if (edges == 0) ckdiv = ~ckdiv;
  end

endmodule
