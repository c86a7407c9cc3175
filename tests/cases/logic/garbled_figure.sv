// figures: unknown_outputs
// expect: error
module bench;
  initial $display("unknown_outputs = 1x");
endmodule
