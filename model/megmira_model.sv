`timescale 1ns / 1ps
module megmira_model #(
    parameter real I_CORE = 20e-6,                  // A, core current at the nominal supply, temperature and R_REF
    parameter real GAIN0 = 1.0, GAIN1 = 1.0, GAIN2 = 1.0, GAIN3 = 1.0,   // sink outputs 0-3 over the core current
    parameter real GAIN4 = 1.0, GAIN5 = 1.0, GAIN6 = 1.0, GAIN7 = 1.0,   // source outputs 4-7 (ISRC0-3)
    parameter real VDD_NOM = 1.8,                   // V
    parameter real TEMP_NOM = 27.0,                 // C
    parameter real R_REF_NOM = 2.91e3,              // Ohm
    parameter real SUPPLY_COEF = 3.9e-3,            // 1/V
    parameter real TEMP_COEF = 2.48e-3,             // 1/C
    parameter real TEMP_COEF2 = 1.4e-6,             // 1/C^2
    parameter real SUPPLY_TEMP_COEF = -2.9e-5,      // 1/(V C)
    parameter real VDD_MIN = 1.62,                  // V, specified supply range
    parameter real VDD_MAX = 1.98,                  // V
    parameter real TEMP_MIN = 0.0,                  // C, specified temperature range
    parameter real TEMP_MAX = 100.0,                // C
    parameter real VDD_DROP = 1.389,                // V, where the first output has left 1 % of its value at VDD_MIN
    parameter real SNK_DROP_COEF = 2.66e-4,         // 1, sink loss below VDD_MIN
    parameter real SNK_DROP_SLOPE = 0.064,          // V
    parameter real SRC_DROP_COEF = 9.3e-3,          // 1, source loss below VDD_MIN
    parameter real SRC_DROP_SLOPE = 1.09,           // V
    parameter real RREF_EXP = 1.244,                // 1, exponent of R_REF_NOM / r_ref
    parameter real RREF_OPEN_SNK = 0.192,           // 1, sinks with R_REF open (1 GOhm) over their nominal current
    parameter real RREF_OPEN_SRC = 0.192,           // 1, sources likewise
    parameter real RREF_SHORT_SNK = 13.8,           // 1, sinks with R_REF shorted (1 Ohm) over their nominal current
    parameter real RREF_SHORT_SRC = 13.65,          // 1, sources likewise
    parameter real T_START_SUPPLY = 0.0,            // s, after VDD reaches VDD_DROP
    parameter real T_START_EN = 1.1e-6,             // s, after EN rises
    parameter real R_SENSE_SRC = 25e3,              // Ohm at TEMP_NOM, to VSS
    parameter real R_SENSE_SRC_TC = 5.0e-4,         // 1/C
    parameter real R_SENSE_SRC_TC2 = 1.2e-6,        // 1/C^2
    parameter real R_SENSE_SNK = 25e3,              // Ohm at TEMP_NOM, to VDD
    parameter real R_SENSE_SNK_TC = 5.0e-4,         // 1/C
    parameter real R_SENSE_SNK_TC2 = 1.2e-6,        // 1/C^2
    parameter real I_REF_LOW = 10e-6,               // A, core current under which REF_OK falls (R_REF open)
    parameter real I_REF_HIGH = 40e-6               // A, core current over which REF_OK falls (R_REF shorted)
) (
    input  real        vdd,            // V
    input  real        temp,           // C
    input  real        r_ref,          // Ohm, from RREF to VSS on the board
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
    output logic       cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi,   // 1 when the sense node is above that threshold
    output logic       ref_ok          // 1 while the core current lies inside the reference check's window
);

  // start-up
  // each condition must hold for its start-up time before the outputs run, and
  // losing it stops them at once, so a pulse shorter than the delay never gets
  // through. the watchers look at their input at time zero as well, because a
  // supply or EN set in its declaration never moves afterwards
  logic    supply_good = 1'b0, enable_good = 1'b0;
  logic    supply_ready = 1'b0, enable_ready = 1'b0;
  realtime supply_since = 0.0, enable_since = 0.0;
  realtime supply_wake = -1.0, enable_wake = -1.0;

  initial forever begin
    if ((vdd >= VDD_DROP) != supply_good) begin
      supply_good = vdd >= VDD_DROP;
      supply_since = $realtime;
      supply_ready = 1'b0;
      if (supply_good) supply_wake <= #(T_START_SUPPLY * 1e9) supply_since;
    end
    @(vdd);
  end

  initial forever begin
    if ((en === 1'b1) != enable_good) begin
      enable_good = en === 1'b1;
      enable_since = $realtime;
      enable_ready = 1'b0;
      if (enable_good) enable_wake <= #(T_START_EN * 1e9) enable_since;
    end
    @(en);
  end

  // a wake counts only for the latest rising edge of its condition
  always @(supply_wake) supply_ready = supply_good && supply_wake == supply_since;
  always @(enable_wake) enable_ready = enable_good && enable_wake == enable_since;

  logic running;
  assign running = supply_ready & enable_ready;

  // inputs
  // an unknown input stops the run rather than give zero current. inputs are
  // first judged 1 ps after time zero, once a testbench has set them
  event    first_look;
  logic    supply_outside = 1'b0, temp_outside = 1'b0;

  initial #0.001 -> first_look;

  always @(first_look, en, lane, padg, senseg, snspad_snk, snspad_src, vdd, temp, r_ref,
           supply_ready, enable_ready) begin : judge
    logic outside;
    if ($realtime > 0.0) begin
      // one signal to each $isunknown: Icarus 13 gave 1 for a fully known concatenation here
      if ($isunknown(en)) $fatal(1, "megmira_model: EN is %b", en);
      if ($isunknown(lane) || $isunknown(padg) || $isunknown(senseg) || $isunknown(snspad_snk) || $isunknown(snspad_src))
        $fatal(1, "megmira_model: unknown gate control (lane %b, padg %b, senseg %b, snspad_snk %b, snspad_src %b)",
               lane, padg, senseg, snspad_snk, snspad_src);
      if (vdd != vdd) $fatal(1, "megmira_model: VDD is not a number");
      if (temp != temp) $fatal(1, "megmira_model: temperature is not a number");
      if (r_ref != r_ref) $fatal(1, "megmira_model: R_REF is not a number");
      if ($isunknown(supply_ready) || $isunknown(enable_ready))
        $fatal(1, "megmira_model: start-up state unknown (supply %b, EN %b)", supply_ready, enable_ready);

      // a supply at 0 V is switched off rather than out of range
      outside = vdd > 0.0 && (vdd < VDD_MIN || vdd > VDD_MAX);
      if (outside && !supply_outside)
        $warning("megmira_model: VDD %.3f V is outside %.2f to %.2f V", vdd, VDD_MIN, VDD_MAX);
      supply_outside = outside;
      outside = temp < TEMP_MIN || temp > TEMP_MAX;
      if (outside && !temp_outside)
        $warning("megmira_model: temperature %.1f C is outside %.0f to %.0f C", temp, TEMP_MIN, TEMP_MAX);
      temp_outside = outside;
    end
  end

  // core current
  // the polynomial holds above VDD_MIN. below it the polynomial stays at its
  // VDD_MIN value and each polarity loses current along its own exponential,
  // down to VDD_DROP. below VDD_DROP the outputs are zero: the circuit no longer
  // holds its current there, and a lane that sees no bias at all fails plainly
  // instead of running on a current that the model cannot vouch for
  function automatic real core_current(input real supply, input real celsius);
    real dv, dt;
    dv = (supply < VDD_MIN ? VDD_MIN : supply) - VDD_NOM;
    dt = celsius - TEMP_NOM;
    return I_CORE * (1.0 + SUPPLY_COEF * dv + TEMP_COEF * dt + TEMP_COEF2 * dt * dt
                     + SUPPLY_TEMP_COEF * dv * dt);
  endfunction

  function automatic real low_supply(input logic sink, input real supply);
    if (supply >= VDD_MIN) return 1.0;
    if (sink) return 1.0 - SNK_DROP_COEF * ($exp((VDD_MIN - supply) / SNK_DROP_SLOPE) - 1.0);
    return 1.0 - SRC_DROP_COEF * ($exp((VDD_MIN - supply) / SRC_DROP_SLOPE) - 1.0);
  endfunction

  // the core follows R_REF as a power law, held between what the transistors give
  // with R_REF open and shorted. zero or less counts as shorted
  function automatic real reference(input logic sink, input real ohm);
    real when_open, when_shorted, follow;
    when_open = sink ? RREF_OPEN_SNK : RREF_OPEN_SRC;
    when_shorted = sink ? RREF_SHORT_SNK : RREF_SHORT_SRC;
    if (ohm <= 0.0) return when_shorted;
    follow = (R_REF_NOM / ohm) ** RREF_EXP;
    return follow < when_open ? when_open : follow > when_shorted ? when_shorted : follow;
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
      current = running ? gain(k) * core_current(vdd, temp) * low_supply(k < 4, vdd) * reference(k < 4, r_ref)
                        : 0.0;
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

  // reference check
  // the detector compares the core current itself, before the mirrors' gains,
  // and switches at once: the transistors take at most 0.4 us
  real core_now;

  always @* begin
    core_now = running ? core_current(vdd, temp) * reference(1'b1, r_ref) : 0.0;
    ref_ok = core_now >= I_REF_LOW && core_now <= I_REF_HIGH;
  end

  // window comparators
  assign cmp_src_lo = v_sense_src > vth_src_lo;
  assign cmp_src_hi = v_sense_src > vth_src_hi;
  assign cmp_snk_lo = v_sense_snk > vth_snk_lo;
  assign cmp_snk_hi = v_sense_snk > vth_snk_hi;

endmodule
