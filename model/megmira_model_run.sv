`timescale 1ns / 1ps
module megmira_model_run #(
    parameter real VDD = 1.8,
    parameter real TEMP = 27.0,
    parameter real R_REF = 2.91e3,
    parameter real I_CORE = 20e-6,
    parameter real GAIN0 = 1.0, GAIN1 = 1.0, GAIN2 = 1.0, GAIN3 = 1.0,
    parameter real GAIN4 = 1.0, GAIN5 = 1.0, GAIN6 = 1.0, GAIN7 = 1.0,
    parameter real SUPPLY_COEF = 0.0,
    parameter real TEMP_COEF = 0.0,
    parameter real TEMP_COEF2 = 0.0,
    parameter real SUPPLY_TEMP_COEF = 0.0,
    parameter real R_REF_NOM = 2.91e3,
    parameter real VDD_DROP = 1.62,
    parameter real SNK_DROP_COEF = 0.0,
    parameter real SNK_DROP_SLOPE = 0.1,
    parameter real SRC_DROP_COEF = 0.0,
    parameter real SRC_DROP_SLOPE = 0.1,
    parameter real RREF_EXP = 1.0,
    parameter real RREF_OPEN_SNK = 0.0,
    parameter real RREF_OPEN_SRC = 0.0,
    parameter real RREF_SHORT_SNK = 1e6,
    parameter real RREF_SHORT_SRC = 1e6,
    parameter real T_START_SUPPLY = 0.0,
    parameter real T_START_EN = 0.0,
    parameter real R_SENSE_SRC = 25e3,
    parameter real R_SENSE_SRC_TC = 0.0,
    parameter real R_SENSE_SRC_TC2 = 0.0,
    parameter real R_SENSE_SNK = 25e3,
    parameter real R_SENSE_SNK_TC = 0.0,
    parameter real R_SENSE_SNK_TC2 = 0.0,
    parameter real I_REF_LOW = 0.0,
    parameter real I_REF_HIGH = 1.0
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
      .I_CORE(I_CORE),
      .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
      .GAIN4(GAIN4), .GAIN5(GAIN5), .GAIN6(GAIN6), .GAIN7(GAIN7),
      .SUPPLY_COEF(SUPPLY_COEF), .TEMP_COEF(TEMP_COEF), .TEMP_COEF2(TEMP_COEF2),
      .SUPPLY_TEMP_COEF(SUPPLY_TEMP_COEF), .R_REF_NOM(R_REF_NOM),
      .VDD_DROP(VDD_DROP), .SNK_DROP_COEF(SNK_DROP_COEF), .SNK_DROP_SLOPE(SNK_DROP_SLOPE),
      .SRC_DROP_COEF(SRC_DROP_COEF), .SRC_DROP_SLOPE(SRC_DROP_SLOPE),
      .RREF_EXP(RREF_EXP), .RREF_OPEN_SNK(RREF_OPEN_SNK), .RREF_OPEN_SRC(RREF_OPEN_SRC),
      .RREF_SHORT_SNK(RREF_SHORT_SNK), .RREF_SHORT_SRC(RREF_SHORT_SRC),
      .T_START_SUPPLY(T_START_SUPPLY), .T_START_EN(T_START_EN),
      .R_SENSE_SRC(R_SENSE_SRC), .R_SENSE_SRC_TC(R_SENSE_SRC_TC), .R_SENSE_SRC_TC2(R_SENSE_SRC_TC2),
      .R_SENSE_SNK(R_SENSE_SNK), .R_SENSE_SNK_TC(R_SENSE_SNK_TC), .R_SENSE_SNK_TC2(R_SENSE_SNK_TC2),
      .I_REF_LOW(I_REF_LOW), .I_REF_HIGH(I_REF_HIGH)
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

  // normal mode as in the main bench: a 2 us supply ramp with EN on the
  // supply, outputs read at 20 us
  initial begin
    for (int step = 1; step < 200; step++) begin
      vdd = VDD * step / 200.0;
      en = vdd > VDD / 2;
      #10;
    end
    vdd = VDD;
    #18010;
    for (int k = 0; k < 8; k++) $display("iout_ua = %.9g", i_lane[k] * 1e6);
    $display("ref_ok = %0d", ref_ok);
    $finish;
  end

endmodule
