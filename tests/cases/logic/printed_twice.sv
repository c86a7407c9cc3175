// figures: checks failures
// expect: error
module bench;
  import checks::*;
  initial begin
    check("passes", 1'b1);
    report(1);
    report(1);
  end
endmodule
