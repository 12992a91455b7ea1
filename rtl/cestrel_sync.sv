// Two-flop synchroniser of a level that changes away from the clock.
module cestrel_sync (
  input  logic clk,
  input  logic reset_n,
  input  logic in,
  output logic out
);

  logic stage;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {out, stage} <= 2'b00;
    else          {out, stage} <= {stage, in};

endmodule
