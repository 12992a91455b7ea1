// Loop state and start requests: idle on the held code, tracking, or manual codes.
module cestrel_sequencer (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       trusted_start,
  input  logic       code_write,
  output logic [2:0] state,
  output logic       load,       // one-cycle pulse, codes taken at the next edge
  output logic       run,        // filter and lock detector active
  output logic       start       // lock detector restarts its history
);

  // STATE CODES
  // Codes 3 to 7 are left free for the search.
  localparam logic [2:0] STATE_IDLE   = 3'd0;
  localparam logic [2:0] STATE_TRACK  = 3'd1;
  localparam logic [2:0] STATE_MANUAL = 3'd2;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= STATE_IDLE;
      load  <= 1'b0;
    end else begin
      load <= 1'b0;

      if (!enable) begin
        state <= STATE_IDLE;
      end else if (manual) begin
        if (state != STATE_MANUAL || code_write) load <= 1'b1;
        state <= STATE_MANUAL;
      end else if (trusted_start) begin
        load  <= 1'b1;
        state <= STATE_TRACK;
      end else if (state == STATE_MANUAL) begin
        state <= STATE_IDLE;
      end
    end

  assign run   = (state == STATE_TRACK);
  assign start = run && load;

endmodule
