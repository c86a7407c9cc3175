// figures: unknown_outputs mask
// expect: unknown_outputs = 3
// expect: mask = 73
module bench;
  import checks::*;
  logic [7:0] value = 8'b0z1_0x01x;
  initial begin
    $display("unknown_outputs = %0d", $countones(unknown_mask(64'(value))));
    $display("mask = %0d", unknown_mask(64'(value)));
  end
endmodule
