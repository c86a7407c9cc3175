// sources: tb/overlap.sv
// figures: overlap_cycles
// expect: overlap_cycles = 0
`timescale 1ns / 1ps
module bench;
  logic clk = 1'b0;
  logic [0:0] lane = 1'b1, pad = 1'b0, sense = 1'b0, excluded = 1'b0;
  always #50 clk = ~clk;
  gate_overlap #(.OUTPUTS(1)) overlap (.*);
  initial begin
    repeat (3) @(posedge clk);
    pad <= 1'b1;
    lane <= 1'b0;
    repeat (5) @(posedge clk);
    lane <= 1'b1;
    repeat (5) @(posedge clk);
    pad <= 1'b0;
    repeat (3) @(negedge clk);
    overlap.report();
    $finish;
  end
endmodule
