`timescale 1ns / 1ps
`include "model/megmira_model_defaults.svh"

module megmira_model_run #(
    parameter real VDD = 1.8,
    parameter real TEMP = 27.0,
    parameter real R_REF = 2.91e3,
    parameter real I_CORE = `MEGMIRA_I_CORE,
    parameter real GAIN0 = `MEGMIRA_GAIN0,
    parameter real GAIN1 = `MEGMIRA_GAIN1,
    parameter real GAIN2 = `MEGMIRA_GAIN2,
    parameter real GAIN3 = `MEGMIRA_GAIN3,
    parameter real GAIN4 = `MEGMIRA_GAIN4,
    parameter real GAIN5 = `MEGMIRA_GAIN5,
    parameter real GAIN6 = `MEGMIRA_GAIN6,
    parameter real GAIN7 = `MEGMIRA_GAIN7,
    parameter real R_REF_NOM = `MEGMIRA_R_REF_NOM,
    parameter real SUPPLY_COEF = `MEGMIRA_SUPPLY_COEF,
    parameter real TEMP_COEF = `MEGMIRA_TEMP_COEF,
    parameter real TEMP_COEF2 = `MEGMIRA_TEMP_COEF2,
    parameter real SUPPLY_TEMP_COEF = `MEGMIRA_SUPPLY_TEMP_COEF,
    parameter real VDD_DROP = `MEGMIRA_VDD_DROP,
    parameter real SNK_DROP_COEF = `MEGMIRA_SNK_DROP_COEF,
    parameter real SNK_DROP_SLOPE = `MEGMIRA_SNK_DROP_SLOPE,
    parameter real SRC_DROP_COEF = `MEGMIRA_SRC_DROP_COEF,
    parameter real SRC_DROP_SLOPE = `MEGMIRA_SRC_DROP_SLOPE,
    parameter real RREF_EXP = `MEGMIRA_RREF_EXP,
    parameter real RREF_OPEN_SNK = `MEGMIRA_RREF_OPEN_SNK,
    parameter real RREF_OPEN_SRC = `MEGMIRA_RREF_OPEN_SRC,
    parameter real RREF_SHORT_SNK = `MEGMIRA_RREF_SHORT_SNK,
    parameter real RREF_SHORT_SRC = `MEGMIRA_RREF_SHORT_SRC,
    parameter real T_START = `MEGMIRA_T_START,
    parameter real R_SENSE_SRC = `MEGMIRA_R_SENSE_SRC,
    parameter real R_SENSE_SRC_TC = `MEGMIRA_R_SENSE_SRC_TC,
    parameter real R_SENSE_SRC_TC2 = `MEGMIRA_R_SENSE_SRC_TC2,
    parameter real R_SENSE_SNK = `MEGMIRA_R_SENSE_SNK,
    parameter real R_SENSE_SNK_TC = `MEGMIRA_R_SENSE_SNK_TC,
    parameter real R_SENSE_SNK_TC2 = `MEGMIRA_R_SENSE_SNK_TC2,
    parameter real I_REF_LOW = `MEGMIRA_I_REF_LOW,
    parameter real I_REF_HIGH = `MEGMIRA_I_REF_HIGH,
    parameter real REF_OK_RISE_TAU = `MEGMIRA_REF_OK_RISE_TAU,
    parameter real T_REF_OK_UNDER = `MEGMIRA_T_REF_OK_UNDER,
    parameter real T_REF_OK_OVER = `MEGMIRA_T_REF_OK_OVER,
    parameter real T_REF_OK_RETURN = `MEGMIRA_T_REF_OK_RETURN
);

  real        vdd = 0.0;
  real        temp = TEMP;
  real        r_ref = R_REF;
  logic       en = 1'b0;
  logic [7:0] lane = '1;
  logic [7:0] padg = '0;
  logic [7:0] senseg = '0;
  real        vth_src_lo = 0.0, vth_src_hi = 0.0, vth_snk_lo = 0.0, vth_snk_hi = 0.0;
  real        i_lane[8];
  real        i_pad, v_pad, v_sense_snk, v_sense_src;
  logic       cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi, ref_ok;

  megmira_model #(
      .I_CORE(I_CORE), .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3), .GAIN4(GAIN4),
      .GAIN5(GAIN5), .GAIN6(GAIN6), .GAIN7(GAIN7), .R_REF_NOM(R_REF_NOM), .SUPPLY_COEF(SUPPLY_COEF),
      .TEMP_COEF(TEMP_COEF), .TEMP_COEF2(TEMP_COEF2), .SUPPLY_TEMP_COEF(SUPPLY_TEMP_COEF),
      .VDD_DROP(VDD_DROP), .SNK_DROP_COEF(SNK_DROP_COEF), .SNK_DROP_SLOPE(SNK_DROP_SLOPE),
      .SRC_DROP_COEF(SRC_DROP_COEF), .SRC_DROP_SLOPE(SRC_DROP_SLOPE), .RREF_EXP(RREF_EXP),
      .RREF_OPEN_SNK(RREF_OPEN_SNK), .RREF_OPEN_SRC(RREF_OPEN_SRC), .RREF_SHORT_SNK(RREF_SHORT_SNK),
      .RREF_SHORT_SRC(RREF_SHORT_SRC), .T_START(T_START), .R_SENSE_SRC(R_SENSE_SRC),
      .R_SENSE_SRC_TC(R_SENSE_SRC_TC), .R_SENSE_SRC_TC2(R_SENSE_SRC_TC2), .R_SENSE_SNK(R_SENSE_SNK),
      .R_SENSE_SNK_TC(R_SENSE_SNK_TC), .R_SENSE_SNK_TC2(R_SENSE_SNK_TC2), .I_REF_LOW(I_REF_LOW),
      .I_REF_HIGH(I_REF_HIGH), .REF_OK_RISE_TAU(REF_OK_RISE_TAU), .T_REF_OK_UNDER(T_REF_OK_UNDER),
      .T_REF_OK_OVER(T_REF_OK_OVER), .T_REF_OK_RETURN(T_REF_OK_RETURN)
  ) model (
      .vdd(vdd), .temp(temp), .r_ref(r_ref), .en(en),
      .lane(lane), .padg(padg), .senseg(senseg),
      .snspad_snk(1'b0), .snspad_src(1'b0),
      .vth_src_lo(vth_src_lo), .vth_src_hi(vth_src_hi),
      .vth_snk_lo(vth_snk_lo), .vth_snk_hi(vth_snk_hi),
      .i_lane0(i_lane[0]), .i_lane1(i_lane[1]), .i_lane2(i_lane[2]), .i_lane3(i_lane[3]),
      .i_lane4(i_lane[4]), .i_lane5(i_lane[5]), .i_lane6(i_lane[6]), .i_lane7(i_lane[7]),
      .i_pad(i_pad), .v_pad(v_pad), .v_sense_snk(v_sense_snk), .v_sense_src(v_sense_src),
      .cmp_src_lo(cmp_src_lo), .cmp_src_hi(cmp_src_hi),
      .cmp_snk_lo(cmp_snk_lo), .cmp_snk_hi(cmp_snk_hi), .ref_ok(ref_ok)
  );

  // REF_OK's first rise and first fall since the last step of the stimulus
  realtime since = 0.0, rose = -1.0, fell = -1.0;

  always @(posedge ref_ok) if (rose < since) rose = $realtime;
  always @(negedge ref_ok) if (fell < since) fell = $realtime;

  function automatic real after(input real moment);
    return moment >= since ? moment : -1.0;
  endfunction

  initial begin
    if ($test$plusargs("ref_ok")) begin
      // as in model/ref_ok.sp: the supply, then EN at 5 us, R_REF shorted at 10 us,
      // back at 15 us and opened at 20 us
      realtime enabled, shorted, released, opened;
      realtime enable_rise, short_fall, release_rise, open_fall;
      int high_disabled;
      high_disabled = 0;
      for (int step = 1; step <= 200; step++) begin
        vdd = VDD * step / 200.0;
        #10 high_disabled |= ref_ok !== 1'b0;
      end
      #3000 high_disabled |= ref_ok !== 1'b0;

      en = 1'b1;
      enabled = $realtime;
      since = enabled;
      #5000 enable_rise = after(rose);
      r_ref = 1.0;
      shorted = $realtime;
      since = shorted;
      #5000 short_fall = after(fell);
      r_ref = R_REF;
      released = $realtime;
      since = released;
      #5000 release_rise = after(rose);
      r_ref = 1e9;
      opened = $realtime;
      since = opened;
      #5000 open_fall = after(fell);

      $display("ref_ok_disabled_level = %0d", high_disabled);
      $display("ref_ok_event_s = %.10g %.10g %.10g %.10g", enabled * 1e-9, shorted * 1e-9, released * 1e-9, opened * 1e-9);
      $display("ref_ok_edge_s = %.10g %.10g %.10g %.10g",
               enable_rise * 1e-9, short_fall * 1e-9, release_rise * 1e-9, open_fall * 1e-9);
    end else begin
      // normal mode as in the main bench: a 2 us supply ramp with EN on the
      // supply, outputs read at 20 us
      for (int step = 1; step < 200; step++) begin
        vdd = VDD * step / 200.0;
        en = vdd > VDD / 2;
        #10;
      end
      vdd = VDD;
      #18010;
      for (int k = 0; k < 8; k++) $display("iout_ua = %.9g", i_lane[k] * 1e6);
      $display("ref_ok = %0d", ref_ok);
    end
    $finish;
  end

endmodule
