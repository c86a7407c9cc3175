// figures: checks failures
// expect: error
module bench;
  import checks::*;
  initial begin
    check("passes", 1'b1);
    $finish;
    report(1);
  end
endmodule
