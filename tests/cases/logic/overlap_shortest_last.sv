// sources: tb/overlap.sv
// figures: overlap_cycles
// expect: overlap_cycles = 3
`timescale 1ns / 1ps
module bench;
  logic clk = 1'b0;
  logic [1:0] lane = 2'b11, pad = 2'b00, sense = 2'b00, excluded = 2'b00;
  always #50 clk = ~clk;
  gate_overlap #(.OUTPUTS(2)) overlap (.*);
  initial begin
    repeat (3) @(posedge clk);
    pad[0] <= 1'b1;
    repeat (6) @(posedge clk);
    lane[0] <= 1'b0;
    repeat (4) @(posedge clk);
    sense[1] <= 1'b1;
    repeat (3) @(posedge clk);
    lane[1] <= 1'b0;
    repeat (3) @(negedge clk);
    overlap.report();
    $finish;
  end
endmodule
