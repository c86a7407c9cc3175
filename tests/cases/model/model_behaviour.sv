`timescale 1ns / 1ps
module model_behaviour;

  real        vdd = 0.0, temp = 27.0, r_ref = 2.91e3;
  logic       en = 1'b0;
  logic [7:0] lane = '1, padg = '0, senseg = '0;
  logic       snspad_snk = 1'b0, snspad_src = 1'b0;
  real        vsl = 0.0, vsh = 0.0, vnl = 0.0, vnh = 0.0;
  real        i0, i1, i2, i3, i4, i5, i6, i7, i_pad, v_pad, v_snk, v_src;
  logic       src_lo, src_hi, snk_lo, snk_hi, ok;
  int         failures = 0, checks = 0;

  // gains that differ per output and delays that differ from each other, so
  // that a swapped index or delay shows. at 20 uA against a lower threshold of
  // 10 uA, REF_OK rises 1.5 us after enable
  megmira_model #(
      .I_CORE(20e-6), .GAIN0(1.01), .GAIN1(1.0), .GAIN2(1.0), .GAIN3(0.98),
      .GAIN4(1.02), .GAIN5(1.0), .GAIN6(1.0), .GAIN7(0.97), .R_REF_NOM(2.91e3),
      .SUPPLY_COEF(0.01), .TEMP_COEF(0.002), .TEMP_COEF2(0.0), .SUPPLY_TEMP_COEF(0.0),
      .VDD_DROP(1.45), .SNK_DROP_COEF(2e-3), .SNK_DROP_SLOPE(0.05), .SRC_DROP_COEF(0.01), .SRC_DROP_SLOPE(1.0),
      .RREF_EXP(1.25), .RREF_OPEN_SNK(0.2), .RREF_OPEN_SRC(0.25), .RREF_SHORT_SNK(13.0), .RREF_SHORT_SRC(14.0),
      .T_START(1.0e-6),
      .R_SENSE_SRC(25e3), .R_SENSE_SRC_TC(0.0), .R_SENSE_SRC_TC2(0.0),
      .R_SENSE_SNK(24e3), .R_SENSE_SNK_TC(0.0), .R_SENSE_SNK_TC2(0.0),
      .I_REF_LOW(10e-6), .I_REF_HIGH(40e-6),
      .REF_OK_RISE_TAU(1.5e-6 / $ln(2.0)), .T_REF_OK_UNDER(1.2e-6), .T_REF_OK_OVER(0.1e-6), .T_REF_OK_RETURN(0.3e-6)
  ) model (
      vdd, temp, r_ref, en, lane, padg, senseg, snspad_snk, snspad_src, vsl, vsh, vnl, vnh,
      i0, i1, i2, i3, i4, i5, i6, i7, i_pad, v_pad, v_snk, v_src, src_lo, src_hi, snk_lo, snk_hi, ok
  );

  // a supply and EN set in their declarations and never moved
  real        steady_vdd = 1.8, steady_temp = 27.0, steady_r_ref = 2.91e3;
  logic       steady_en = 1'b1;
  logic [7:0] steady_lane = '1, steady_gates = '0;
  logic       steady_off = 1'b0;
  real        steady_i0, steady_unused;
  logic       steady_ok;

  megmira_model #(.I_CORE(20e-6), .GAIN0(1.0), .T_START(1.0e-6), .I_REF_LOW(10e-6), .I_REF_HIGH(40e-6),
                  .REF_OK_RISE_TAU(1.5e-6)) steady (
      .vdd(steady_vdd), .temp(steady_temp), .r_ref(steady_r_ref), .en(steady_en),
      .lane(steady_lane), .padg(steady_gates), .senseg(steady_gates),
      .snspad_snk(steady_off), .snspad_src(steady_off),
      .vth_src_lo(steady_unused), .vth_src_hi(steady_unused), .vth_snk_lo(steady_unused), .vth_snk_hi(steady_unused),
      .i_lane0(steady_i0), .ref_ok(steady_ok)
  );

  task automatic compare(input string what, input real got, input real want);
    checks++;
    if (got > want + 1e-9 * (want < 0 ? -want : want) + 1e-15 || got < want - 1e-9 * (want < 0 ? -want : want) - 1e-15) begin
      failures++;
      $display("FAIL %s: %g, expected %g", what, got, want);
    end
  endtask

  task automatic compare_bits(input string what, input logic [3:0] got, input logic [3:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: %b, expected %b", what, got, want);
    end
  endtask

  task automatic compare_ok(input string what, input logic want);
    checks++;
    if (ok !== want) begin
      failures++;
      $display("FAIL %s: REF_OK %b, expected %b at %0t", what, ok, want, $time);
    end
  endtask

  // REF_OK known at every time
  int unknown_ok = 0;

  always @(ok) if ($isunknown(ok)) unknown_ok++;

  initial begin
    #0.001 compare_ok("REF_OK at time zero", 1'b0);

    // enable at 0 and the supply at 100 ns: outputs from 1100 ns, REF_OK from 1600 ns
    en = 1'b1;
    #100 vdd = 1.8;
    #990 compare("before the start-up delay", i0, 0.0);
    compare_ok("REF_OK before its delay", 1'b0);
    #20 compare("after the start-up delay", i0, 20.2e-6);
    compare("output 3", i3, 19.6e-6);
    compare("output 4", i4, 20.4e-6);
    compare("output 7", i7, 19.4e-6);
    compare("no pad current", i_pad, 0.0);
    compare("source sense node at VSS", v_src, 0.0);
    compare("sink sense node at VDD", v_snk, 1.8);
    #480 compare_ok("REF_OK before its delay", 1'b0);
    #20 compare_ok("REF_OK after its delay", 1'b1);

    // supply and temperature
    vdd = 1.9;
    #1 compare("supply slope", i1, 20e-6 * 1.001);
    temp = 77.0;
    #1 compare("temperature slope", i1, 20e-6 * (1.001 + 0.1));
    temp = 27.0;

    // below the supply range each polarity follows its own loss from its VDD_MIN value
    vdd = 1.6;
    #1 compare("below the supply minimum", i1, 20e-6 * 0.9982 * (1.0 - 2e-3 * ($exp(0.02 / 0.05) - 1.0)));
    compare("source below the supply minimum", i5, 20e-6 * 0.9982 * (1.0 - 0.01 * ($exp(0.02 / 1.0) - 1.0)));
    vdd = 1.45;
    #1 compare("at the dropout supply", i1, 20e-6 * 0.9982 * (1.0 - 2e-3 * ($exp(0.17 / 0.05) - 1.0)));
    for (int half = 0; half < 6; half++) begin
      vdd = half % 2 ? 1.665 : 1.615;
      #10 compare("50 mV wave across the supply minimum", i1,
                  half % 2 ? 20e-6 * (1.0 - 0.01 * 0.135) : 20e-6 * 0.9982 * (1.0 - 2e-3 * ($exp(0.005 / 0.05) - 1.0)));
    end
    compare_ok("REF_OK through the low supply", 1'b1);
    vdd = 1.449;
    #1 compare("below the dropout supply", i1, 0.0);
    compare("source below the dropout supply", i5, 0.0);
    compare_ok("REF_OK below the dropout supply", 1'b0);
    vdd = 1.8;
    #990 compare("supply back, before the start-up delay", i1, 0.0);
    #20 compare("supply back, after the start-up delay", i1, 20e-6);
    #480 compare_ok("supply back, REF_OK before its delay", 1'b0);
    #20 compare_ok("supply back, REF_OK after its delay", 1'b1);

    // a 2 us dip to 1.3 V restarts both delays, one to 1.5 V does not
    vdd = 1.3;
    #2000 vdd = 1.8;
    #1 compare("dip below the dropout supply", i1, 0.0);
    #989 compare("dip, before the start-up delay", i1, 0.0);
    #20 compare("dip, after the start-up delay", i1, 20e-6);
    #500 compare_ok("dip, REF_OK after its delay", 1'b1);
    vdd = 1.5;
    #2000 compare("dip above the dropout supply", i5, 20e-6 * 0.9982 * (1.0 - 0.01 * ($exp(0.12 / 1.0) - 1.0)));
    compare_ok("REF_OK through a dip above the dropout supply", 1'b1);

    // a supply step from 0 V with EN high
    vdd = 0.0;
    #100 vdd = 1.8;
    #1 compare("supply step, at once", i1, 0.0);
    #989 compare("supply step, before the start-up delay", i1, 0.0);
    #20 compare("supply step, after the start-up delay", i1, 20e-6);
    #500 compare_ok("supply step, REF_OK after its delay", 1'b1);

    // R_REF, each step shorter than REF_OK's delays
    r_ref = 2.0 * 2.91e3;
    #1 compare("R_REF doubled", i1, 20e-6 * 0.5 ** 1.25);
    r_ref = 1e9;
    #1 compare("R_REF open, sink", i1, 20e-6 * 0.2);
    compare("R_REF open, source", i5, 20e-6 * 0.25);
    r_ref = 1.0;
    #1 compare("R_REF shorted, sink", i1, 20e-6 * 13.0);
    compare("R_REF shorted, source", i5, 20e-6 * 14.0);
    r_ref = 0.0;
    #1 compare("R_REF at zero counts as shorted", i1, 20e-6 * 13.0);
    r_ref = 2.91e3;
    #1 compare("R_REF nominal", i1, 20e-6);
    compare_ok("REF_OK through steps shorter than its delays", 1'b1);

    // REF_OK's delays
    r_ref = 1e9;
    #1190 compare_ok("R_REF open, before the delay", 1'b1);
    #20 compare_ok("R_REF open, after the delay", 1'b0);
    r_ref = 2.91e3;
    #290 compare_ok("R_REF back, before the delay", 1'b0);
    #20 compare_ok("R_REF back, after the delay", 1'b1);
    r_ref = 1.0;
    #90 compare_ok("R_REF shorted, before the delay", 1'b1);
    #20 compare_ok("R_REF shorted, after the delay", 1'b0);
    r_ref = 2.91e3;
    #310 compare_ok("R_REF back from shorted", 1'b1);
    r_ref = 1e9;
    #1000 r_ref = 2.91e3;
    #1000 compare_ok("R_REF open for less than the delay", 1'b1);

    // disable, a short enable pulse, a full one
    en = 1'b0;
    #1 compare("disabled", i5, 0.0);
    compare_ok("REF_OK low at once with EN low", 1'b0);
    #2000 compare_ok("REF_OK low with EN low", 1'b0);
    en = 1'b1;
    #500 en = 1'b0;
    #10 en = 1'b1;
    #900 compare("short pulse filtered", i5, 0.0);
    #200 compare("enabled again", i5, 20e-6);
    #390 compare_ok("enabled again, REF_OK before its delay", 1'b0);
    #20 compare_ok("enabled again, REF_OK after its delay", 1'b1);

    // R_REF changed while disabled counts at once; enabled with R_REF open, REF_OK stays low
    en = 1'b0;
    r_ref = 1e9;
    #100 r_ref = 2.91e3;
    en = 1'b1;
    #1490 compare_ok("R_REF back while disabled, before the delay", 1'b0);
    #20 compare_ok("R_REF back while disabled, after the delay", 1'b1);
    en = 1'b0;
    r_ref = 1e9;
    #100 en = 1'b1;
    #3000 compare_ok("enabled with R_REF open", 1'b0);
    compare("enabled with R_REF open, sink", i1, 20e-6 * 0.2);
    r_ref = 2.91e3;
    #290 compare_ok("R_REF closed after enable, before the delay", 1'b0);
    #20 compare_ok("R_REF closed after enable, after the delay", 1'b1);

    // REF_OK rises later the nearer the core current is to the lower threshold:
    // at 15 uA it takes ln(3) / ln(2) times as long
    en = 1'b0;
    r_ref = 2.91e3 * 0.75 ** (-1.0 / 1.25);
    #100 en = 1'b1;
    #2367 compare_ok("at 15 uA, before the delay", 1'b0);
    #20 compare_ok("at 15 uA, after the delay", 1'b1);
    r_ref = 2.91e3;

    // self-test routes: source 4 and sink 0 to their sense resistors
    vsl = 0.85 * 0.51;
    vsh = 1.15 * 0.51;
    vnl = 1.8 - 1.15 * 0.4848;
    vnh = 1.8 - 0.85 * 0.4848;
    lane[4] = 1'b0;
    senseg[4] = 1'b1;
    lane[0] = 1'b0;
    senseg[0] = 1'b1;
    #1 compare("source lane off", i4, 0.0);
    compare("source sense voltage", v_src, 20.4e-6 * 25e3);
    compare("sink sense voltage", 1.8 - v_snk, 20.2e-6 * 24e3);
    compare_bits("both windows pass", {snk_hi, snk_lo, src_hi, src_lo}, 4'b0101);
    vsh = 0.5;
    vnl = 1.35;
    #1 compare_bits("source above its window, sink below", {snk_hi, snk_lo, src_hi, src_lo}, 4'b0011);

    // make before break: lane and sense share the output for a cycle
    lane[4] = 1'b1;
    #1 compare("shared lane", i4, 10.2e-6);
    compare("shared sense", v_src, 10.2e-6 * 25e3);

    // sense nodes on the test pad
    snspad_src = 1'b1;
    #1 compare("source node on the pad", v_pad, 10.2e-6 * 25e3);
    snspad_src = 1'b0;
    snspad_snk = 1'b1;
    #1 compare("sink node on the pad", v_pad, 1.8 - 20.2e-6 * 24e3);
    snspad_snk = 1'b0;
    #1 compare("pad open", v_pad, 0.0);

    // output 7 forced through the pad
    senseg = '0;
    lane = '1;
    lane[7] = 1'b0;
    padg[7] = 1'b1;
    #1 compare("pad current", i_pad, 19.4e-6);
    compare("lane 7 off", i7, 0.0);

    compare("supply and EN set in their declarations", steady_i0, 20e-6);
    checks++;
    if (steady_ok !== 1'b1) begin
      failures++;
      $display("FAIL supply and EN set in their declarations: REF_OK %b", steady_ok);
    end
    compare("REF_OK never unknown", unknown_ok, 0);

    $display("model_checks = %0d", checks);
    $display("model_failures = %0d", failures);
    $finish;
  end

endmodule
