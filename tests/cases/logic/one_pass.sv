// figures: checks failures
// expect: checks = 1
// expect: failures = 0
module bench;
  import checks::*;
  initial begin
    check("passes", 1'b1);
    report(1);
  end
endmodule
