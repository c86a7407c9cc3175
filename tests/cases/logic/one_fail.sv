// figures: checks failures
// expect: checks = 2
// expect: failures = 1
module bench;
  import checks::*;
  initial begin
    check("fails", 1'b0);
    check("passes", 1'b1);
    report(2);
  end
endmodule
