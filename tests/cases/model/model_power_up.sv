`timescale 1ns / 1ps
// a power-up as an SoC runs it: the supply at 0 V, EN low and the sequencer's
// outputs unknown until its reset arrives 20 ns in, then the supply ramp, the
// reset released and EN raised, all with the model's own defaults
module model_power_up;

  logic       clk = 1'b0, rst_n;
  real        vdd = 0.0, temp = 27.0, r_ref = 2.91e3, threshold = 0.9;
  logic       en = 1'b0;
  logic [7:0] lane, padg, senseg;
  logic       snspad_snk, snspad_src, bist_done, bist_so;
  logic       cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi, ok;
  real        i0, i7;
  int         checks = 0, failures = 0, unknown_ok = 0;
  realtime    enabled, rise;

  always #50 clk = !clk;

  megmira_seq sequencer (
      .clk(clk), .rst_n(rst_n), .bist_en(1'b0), .test_en(1'b0), .test_sel(3'd0), .test_route(1'b0),
      .cmp_src_lo(cmp_src_lo), .cmp_src_hi(cmp_src_hi), .cmp_snk_lo(cmp_snk_lo), .cmp_snk_hi(cmp_snk_hi),
      .lane(lane), .padg(padg), .senseg(senseg), .snspad_snk(snspad_snk), .snspad_src(snspad_src),
      .bist_done(bist_done), .bist_so(bist_so)
  );

  megmira_model model (
      .vdd(vdd), .temp(temp), .r_ref(r_ref), .en(en),
      .lane(lane), .padg(padg), .senseg(senseg), .snspad_snk(snspad_snk), .snspad_src(snspad_src),
      .vth_src_lo(threshold), .vth_src_hi(threshold), .vth_snk_lo(threshold), .vth_snk_hi(threshold),
      .i_lane0(i0), .i_lane7(i7),
      .cmp_src_lo(cmp_src_lo), .cmp_src_hi(cmp_src_hi), .cmp_snk_lo(cmp_snk_lo), .cmp_snk_hi(cmp_snk_hi),
      .ref_ok(ok)
  );

  task automatic expect_ok(input string what, input logic want);
    checks++;
    if (ok !== want) begin
      failures++;
      $display("FAIL %s: REF_OK %b, expected %b at %0t", what, ok, want, $time);
    end
  endtask

  task automatic expect_current(input string what, input real got, input real want);
    checks++;
    if (got > want * (1 + 1e-9) + 1e-15 || got < want * (1 - 1e-9) - 1e-15) begin
      failures++;
      $display("FAIL %s: %g A, expected %g A at %0t", what, got, want, $time);
    end
  endtask

  always @(ok) if ($isunknown(ok)) unknown_ok++;

  initial begin
    #0.001 expect_ok("REF_OK at time zero", 1'b0);
    #19.999 rst_n = 1'b0;

    // supply from 1 us to 3 us, reset released at 3.5 us, EN at 4 us
    #980;
    for (int step = 1; step <= 200; step++) #10 vdd = 1.8 * step / 200.0;
    expect_ok("REF_OK with the supply up and EN low", 1'b0);
    #500 rst_n = 1'b1;
    #500 en = 1'b1;
    enabled = $realtime;

    #(model.T_START * 1e9 - 10) expect_current("before the start-up delay", i0, 0.0);
    #20 expect_current("sink 0 after the start-up delay", i0, model.I_CORE * model.GAIN0);
    expect_current("source 3 after the start-up delay", i7, model.I_CORE * model.GAIN7);
    rise = model.REF_OK_RISE_TAU * $ln(model.I_CORE / (model.I_CORE - model.I_REF_LOW)) * 1e9;
    #(enabled + rise - 10 - $realtime) expect_ok("REF_OK before its delay", 1'b0);
    #20 expect_ok("REF_OK after its delay", 1'b1);
    #5000 expect_ok("REF_OK in operation", 1'b1);

    checks++;
    if (unknown_ok != 0) begin
      failures++;
      $display("FAIL REF_OK unknown %0d times", unknown_ok);
    end
    $display("power_up_checks = %0d", checks);
    $display("power_up_failures = %0d", failures);
    $finish;
  end

endmodule
