// figures: checks failures
// expect: checks = 1
// expect: failures = 1
module bench;
  import checks::*;
  initial begin
    check("passes", 1'b1);
    report(2);
  end
endmodule
