// Logic outputs of cestrel_track cycle by cycle for the line crossing decks.
`timescale 1ns/1ps
module crossing_track;

  logic       clk = 1'b0;
  logic       reset_n = 1'b0;
  logic       load = 1'b0;
  logic [2:0] load_coarse = '0;
  logic [7:0] load_fine = '0;
  logic       move_up = 1'b0;
  logic       move_down = 1'b0;
  logic [2:0] coarse_code;
  logic [7:0] fine_code;
  logic       busy;
  logic [7:0] coarse_sel;
  logic [7:0] bank;
  logic       fine_on;
  logic       fine_off;
  logic       fine_vfine;
  logic [3:0] dac_gray;

  cestrel_track dut (.*);

  int    coarse;
  int    fine;
  string moves;

  // Each character of +moves is one CKDIV cycle: u moves up, d moves down, anything else holds.
  initial begin
    if (!$value$plusargs("coarse=%d", coarse) || !$value$plusargs("fine=%d", fine)
        || !$value$plusargs("moves=%s", moves))
      $fatal(1, "crossing_track needs +coarse, +fine and +moves");

    #1 reset_n = 1'b1;
    load        = 1'b1;
    load_coarse = 3'(coarse);
    load_fine   = 8'(fine);
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    load = 1'b0;

    for (int cycle = 0; cycle <= moves.len(); cycle++) begin
      $display("cycle %0d sel %b bank %b on %b off %b vfine %b gray %b fine %0d busy %b",
               cycle, coarse_sel, bank, fine_on, fine_off, fine_vfine, dac_gray, fine_code, busy);
      if (cycle == moves.len()) break;
      move_up   = (moves[cycle] == "u");
      move_down = (moves[cycle] == "d");
      #1 clk = 1'b1;
      #1 clk = 1'b0;
    end
    $finish;
  end

endmodule
