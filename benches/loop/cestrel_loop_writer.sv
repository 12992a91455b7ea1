// Register script of the loop bench's model run: the trusted warm start and the lock count, one write a cycle from reset.
`timescale 1ps/1ps
module cestrel_loop_writer (
  input  logic       ckdiv,
  input  logic       rst_n,
  input  logic [2:0] coarse_start,
  input  logic [7:0] fine_start,
  output logic [3:0] reg_addr,
  output logic [7:0] reg_wdata,
  output logic       reg_we
);

  localparam int WRITES = 4;

  // K keeps its reset value of 4. The trusted start goes in before the fine
  // code, because the codes are loaded two cycles after the start is written
  // and the fine code lands one cycle before that. The lock count follows,
  // because the first move comes several cycles later.
  logic [3:0] write_address [WRITES];
  logic [7:0] write_data    [WRITES];

  assign write_address = '{4'h5, 4'h1, 4'h6, 4'h4};
  assign write_data    = '{8'(coarse_start), 8'h09, fine_start, 8'd2};

  // One register is written a cycle. The first write is launched on the edge
  // that releases the internal reset. The trusted start needs no wait for
  // CLKOK, because the sequencer holds it until the synchronised clock flag is
  // high, two edges after the lock detector's clear has released.
  int edges_after_reset;
  int write_index;

  always @(posedge ckdiv or negedge rst_n)
    if (!rst_n) begin
      reg_addr          <= '0;
      reg_wdata         <= '0;
      reg_we            <= 1'b0;
      edges_after_reset <= 0;
      write_index       <= 0;
    end else begin
      reg_we <= 1'b0;
      if (edges_after_reset < 2) edges_after_reset <= edges_after_reset + 1;
      if (edges_after_reset >= 1 && write_index < WRITES) begin
        reg_addr    <= write_address[write_index];
        reg_wdata   <= write_data[write_index];
        reg_we      <= 1'b1;
        write_index <= write_index + 1;
        $display("writer: %0.3f ns write address %0d = %0d", $realtime / 1000.0,
                 write_address[write_index], write_data[write_index]);
      end
    end

endmodule
