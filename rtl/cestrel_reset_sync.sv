// Active-low clear that asserts at once and releases on the second rising clock edge.
module cestrel_reset_sync (
  input  logic clk,
  input  logic clear_n,
  output logic sync_n
);

  logic stage;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) {sync_n, stage} <= 2'b00;
    else          {sync_n, stage} <= {stage, 1'b1};

endmodule
