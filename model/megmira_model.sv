`timescale 1ns / 1ps
module megmira_model #(
    parameter real I_CORE = 20e-6,                  // A, core current at the nominal supply and temperature
    parameter real GAIN0 = 1.0, GAIN1 = 1.0, GAIN2 = 1.0, GAIN3 = 1.0,   // sink outputs 0-3 over the core current
    parameter real GAIN4 = 1.0, GAIN5 = 1.0, GAIN6 = 1.0, GAIN7 = 1.0,   // source outputs 4-7 (ISRC0-3)
    parameter real VDD_NOM = 1.8,                   // V
    parameter real TEMP_NOM = 27.0,                 // C
    parameter real SUPPLY_COEF = 3.9e-3,            // 1/V
    parameter real TEMP_COEF = 2.48e-3,             // 1/C
    parameter real TEMP_COEF2 = 1.4e-6,             // 1/C^2
    parameter real SUPPLY_TEMP_COEF = -2.9e-5,      // 1/(V C)
    parameter real VDD_MIN = 1.62,                  // V
    parameter real T_START_SUPPLY = 0.0,            // s, after VDD reaches VDD_MIN
    parameter real T_START_EN = 1.1e-6,             // s, after EN rises
    parameter real R_SENSE_SRC = 25e3,              // Ohm at TEMP_NOM, to VSS
    parameter real R_SENSE_SRC_TC = 5.0e-4,         // 1/C
    parameter real R_SENSE_SRC_TC2 = 1.2e-6,        // 1/C^2
    parameter real R_SENSE_SNK = 25e3,              // Ohm at TEMP_NOM, to VDD
    parameter real R_SENSE_SNK_TC = 5.0e-4,         // 1/C
    parameter real R_SENSE_SNK_TC2 = 1.2e-6         // 1/C^2
) (
    input  real        vdd,            // V
    input  real        temp,           // C
    input  logic       en,
    input  logic [7:0] lane,           // gate controls from megmira_seq: 1 = gate conducts; index 0-3 ISNK0-3, 4-7 ISRC0-3
    input  logic [7:0] padg,
    input  logic [7:0] senseg,
    input  logic       snspad_snk,     // SENSE_SNK to TEST_PAD
    input  logic       snspad_src,     // SENSE_SRC to TEST_PAD
    input  real        vth_src_lo, vth_src_hi, vth_snk_lo, vth_snk_hi,   // V, from the tester
    output real        i_lane0, i_lane1, i_lane2, i_lane3, i_lane4, i_lane5, i_lane6, i_lane7,  // A into each lane pin, positive
    output real        i_pad,          // A, current of the output routed to TEST_PAD, positive, 0 when none
    output real        v_pad,          // V, the sense node on TEST_PAD while snspad_snk or snspad_src conducts, 0 otherwise
    output real        v_sense_snk, v_sense_src,                         // V
    output logic       cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi    // 1 when the sense node is above that threshold
);

  // start-up
  // the rise delays hold the outputs at zero for the start-up time; a fall
  // is immediate, and a pulse shorter than the delay never gets through.
  // a delayed net can stay unknown until its input first moves, so only a 1 counts
  wire supply_good = vdd >= VDD_MIN;
  wire enable_good = en === 1'b1;
  wire supply_ready, enable_ready;

  assign #(T_START_SUPPLY * 1e9, 0) supply_ready = supply_good;
  assign #(T_START_EN * 1e9, 0) enable_ready = enable_good;

  logic running;
  assign running = supply_good && enable_good && supply_ready === 1'b1 && enable_ready === 1'b1;

  // core current
  function automatic real core_current(input real supply, input real celsius);
    real dv, dt;
    dv = supply - VDD_NOM;
    dt = celsius - TEMP_NOM;
    return I_CORE * (1.0 + SUPPLY_COEF * dv + TEMP_COEF * dt + TEMP_COEF2 * dt * dt
                     + SUPPLY_TEMP_COEF * dv * dt);
  endfunction

  function automatic real resistance(input real nominal, input real tc, input real tc2, input real celsius);
    real dt;
    dt = celsius - TEMP_NOM;
    return nominal * (1.0 + tc * dt + tc2 * dt * dt);
  endfunction

  function automatic real gain(input int k);
    case (k)
      0: return GAIN0;
      1: return GAIN1;
      2: return GAIN2;
      3: return GAIN3;
      4: return GAIN4;
      5: return GAIN5;
      6: return GAIN6;
      default: return GAIN7;
    endcase
  endfunction

  // output currents and their routes
  // an output with several gates closed shares its current equally between
  // them, which only happens for the one cycle of a make-before-break change
  real snk_sense_current, src_sense_current;

  always @* begin : route
    int paths;
    real current, share;
    real on_lane;
    i_pad = 0.0;
    snk_sense_current = 0.0;
    src_sense_current = 0.0;
    for (int k = 0; k < 8; k++) begin
      current = running ? gain(k) * core_current(vdd, temp) : 0.0;
      paths = (lane[k] === 1'b1) + (padg[k] === 1'b1) + (senseg[k] === 1'b1);
      share = paths > 0 ? current / paths : 0.0;
      on_lane = lane[k] === 1'b1 ? share : 0.0;
      case (k)
        0: i_lane0 = on_lane;
        1: i_lane1 = on_lane;
        2: i_lane2 = on_lane;
        3: i_lane3 = on_lane;
        4: i_lane4 = on_lane;
        5: i_lane5 = on_lane;
        6: i_lane6 = on_lane;
        default: i_lane7 = on_lane;
      endcase
      if (padg[k] === 1'b1) i_pad += share;
      if (senseg[k] === 1'b1) begin
        if (k < 4) snk_sense_current += share;
        else src_sense_current += share;
      end
    end
  end

  // sense nodes
  // with both pad gates closed the two sense nodes are one node between
  // the sink resistor to VDD and the source resistor to VSS
  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : value > high ? high : value;
  endfunction

  real r_snk, r_src, joined;

  always @* begin : sense
    r_snk = resistance(R_SENSE_SNK, R_SENSE_SNK_TC, R_SENSE_SNK_TC2, temp);
    r_src = resistance(R_SENSE_SRC, R_SENSE_SRC_TC, R_SENSE_SRC_TC2, temp);
    if (vdd <= 0.0) begin
      v_sense_snk = 0.0;
      v_sense_src = 0.0;
    end else if (snspad_snk === 1'b1 && snspad_src === 1'b1) begin
      joined = (vdd / r_snk + src_sense_current - snk_sense_current) / (1.0 / r_snk + 1.0 / r_src);
      v_sense_snk = clamp(joined, 0.0, vdd);
      v_sense_src = v_sense_snk;
    end else begin
      v_sense_snk = clamp(vdd - r_snk * snk_sense_current, 0.0, vdd);
      v_sense_src = clamp(r_src * src_sense_current, 0.0, vdd);
    end
    v_pad = snspad_snk === 1'b1 ? v_sense_snk : snspad_src === 1'b1 ? v_sense_src : 0.0;
  end

  // window comparators
  assign cmp_src_lo = v_sense_src > vth_src_lo;
  assign cmp_src_hi = v_sense_src > vth_src_hi;
  assign cmp_snk_lo = v_sense_snk > vth_snk_lo;
  assign cmp_snk_hi = v_sense_snk > vth_snk_hi;

endmodule
