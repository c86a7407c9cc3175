// figures: checks failures
// expect: checks = 2
// expect: failures = 2
module bench;
  import checks::*;
  initial begin
    check("unknown", 1'bx);
    check("floating", 1'bz);
    report(2);
  end
endmodule
