package checks;

  int made = 0;
  int failed = 0;

  // an unknown condition counts as a failure
  function automatic void check(string name, logic condition);
    made++;
    if (condition === 1'b1) begin
      $display("PASS  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endfunction

  // 1 where a bit is x or z
  function automatic logic [63:0] unknown_mask(logic [63:0] value);
    logic [63:0] mask = '0;
    for (int k = 0; k < 64; k++) mask[k] = $isunknown(value[k]);
    return mask;
  endfunction

  // a bench that made fewer checks than it planned has skipped one
  function automatic void report(int planned);
    if (made != planned) begin
      failed++;
      $display("FAIL  %0d checks made, %0d planned", made, planned);
    end
    $display("checks = %0d", made);
    $display("failures = %0d", failed);
  endfunction

endpackage
