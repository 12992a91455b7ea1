`timescale 1ps/1fs
// Code buffer: select lines buffered, bank and fine-line rail lines retimed on the falling CKDIV edge.
module cestrel_model_codebuf (
  input  logic       ckdiv,
  input  logic [7:0] coarse_sel,
  input  logic [7:0] bank,
  input  logic       fine_on,
  input  logic       fine_off,
  output logic [7:0] sel,
  output logic [7:0] bank_line,
  output logic       on_line,
  output logic       off_line,
  output int         exchanges
);

  import cestrel_model_params::*;

  assign sel = coarse_sel;

  initial begin
    bank_line = '0;
    on_line   = 1'b0;
    off_line  = 1'b0;
    exchanges = 0;
  end

  // Unknown lines before reset are left to the check on the logic.
  function automatic bit one_hot(input logic [7:0] lines);
    int count = 0;
    for (int i = 0; i < 8; i++) begin
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) return 1'b1;
      count += (lines[i] === 1'b1);
    end
    return count == 1;
  endfunction

  function automatic bit thermometer(input logic [7:0] lines);
    for (int i = 0; i < 8; i++) begin
      if (lines[i] !== 1'b0 && lines[i] !== 1'b1) return 1'b1;
      if (i > 0 && lines[i] === 1'b1 && lines[i-1] !== 1'b1) return 1'b0;
    end
    return 1'b1;
  endfunction

  // RETIMING
  // A bank line that moves on the same edge as a rail line is an exchange.
  always @(negedge ckdiv) begin
    if (bank !== bank_line && (fine_on !== on_line || fine_off !== off_line)) exchanges++;
    bank_line = bank;
    on_line   = fine_on;
    off_line  = fine_off;
    if (!thermometer(bank_line)) violation($sformatf("codebuf: bank lines %b not a thermometer code", bank_line));
    if (on_line === 1'b1 && off_line === 1'b1) violation("codebuf: fine line driven to both rails");
  end

  // Checked a femtosecond after a change, once every output of the logic has settled.
  always @(coarse_sel) #0.001 if (!one_hot(coarse_sel)) violation($sformatf("codebuf: select %b not one-hot", coarse_sel));

endmodule
