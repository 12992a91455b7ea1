// Fine code f = 16 b + d with glitch-free bank crossings, driving the line outputs.
module cestrel_track (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       load,
  input  logic [2:0] load_coarse,
  input  logic [7:0] load_fine,    // 0 to 143
  input  logic       move_up,
  input  logic       move_down,
  output logic [2:0] coarse_code,
  output logic [7:0] fine_code,
  output logic       busy,         // a crossing step is applied at the next edge
  output logic [7:0] coarse_sel,
  output logic [7:0] bank,
  output logic       fine_on,
  output logic       fine_off,
  output logic       fine_vfine,
  output logic [3:0] dac_gray
);

  localparam logic [7:0] FINE_TOP = 8'd143;

  // CROSSING STEPS
  // The codebuf moves bank, fine_on and fine_off half a cycle after fine_vfine
  // and the DAC code. Each change of the fine-line source therefore gets its own
  // cycle, with the new source connected before the old one is released, so the
  // line is never left floating between the vfine switch and the rail driver.
  localparam logic [2:0] STEP_OPEN  = 3'd4;   // release vfine, line on a rail
  localparam logic [2:0] STEP_DAC   = 3'd3;   // DAC to the far end
  localparam logic [2:0] STEP_SWAP  = 3'd2;   // bank unit and rail exchange

  logic [2:0] step;
  logic       rising;
  logic [3:0] dac_code;

  function automatic logic [3:0] to_gray(input logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] value);
    logic [3:0] result;
    result[3] = value[3];
    for (int i = 2; i >= 0; i--) result[i] = result[i+1] ^ value[i];
    return result;
  endfunction

  assign dac_code = from_gray(dac_gray);
  assign busy     = (step != 3'd0);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      coarse_code <= '0;
      fine_code   <= '0;
      coarse_sel  <= 8'b0000_0001;
      bank        <= '0;
      dac_gray    <= '0;
      fine_on     <= 1'b0;
      fine_off    <= 1'b0;
      fine_vfine  <= 1'b1;
      step        <= '0;
      rising      <= 1'b0;
    end else if (load) begin
      coarse_code <= load_coarse;
      fine_code   <= load_fine;
      coarse_sel  <= 8'b0000_0001 << load_coarse;
      bank        <= 8'((9'd1 << load_fine[7:4]) - 9'd1);
      dac_gray    <= to_gray(load_fine[3:0]);
      fine_on     <= 1'b0;
      fine_off    <= 1'b0;
      fine_vfine  <= 1'b1;
      step        <= '0;
    end else if (busy) begin
      step <= step - 3'd1;
      case (step)
        STEP_OPEN:
          fine_vfine <= 1'b0;
        STEP_DAC:
          dac_gray <= rising ? to_gray(4'd0) : to_gray(4'd15);
        STEP_SWAP:
          if (rising) begin
            bank     <= {bank[6:0], 1'b1};
            fine_on  <= 1'b0;
            fine_off <= 1'b1;
          end else begin
            bank     <= {1'b0, bank[7:1]};
            fine_off <= 1'b0;
            fine_on  <= 1'b1;
          end
        default: begin  // back on vfine
          fine_on    <= 1'b0;
          fine_off   <= 1'b0;
          fine_vfine <= 1'b1;
        end
      endcase
    end else if (move_up && fine_code != FINE_TOP) begin
      fine_code <= fine_code + 8'd1;
      if (dac_code != 4'd15) begin
        dac_gray <= to_gray(dac_code + 4'd1);
      end else begin
        fine_on <= 1'b1;
        rising  <= 1'b1;
        step    <= STEP_OPEN;
      end
    end else if (move_down && fine_code != 8'd0) begin
      fine_code <= fine_code - 8'd1;
      if (dac_code != 4'd0) begin
        dac_gray <= to_gray(dac_code - 4'd1);
      end else begin
        fine_off <= 1'b1;
        rising   <= 1'b0;
        step     <= STEP_OPEN;
      end
    end

endmodule
