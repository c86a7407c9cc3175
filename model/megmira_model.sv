`timescale 1ns / 1ps
// the defaults are the fit at tt. the path is taken from the project's root, so
// compile there or give that root with -I
`include "model/megmira_model_defaults.svh"

module megmira_model #(
    parameter real I_CORE = `MEGMIRA_I_CORE,                 // A, core current at the nominal supply, temperature and R_REF
    parameter real GAIN0 = `MEGMIRA_GAIN0, GAIN1 = `MEGMIRA_GAIN1,   // sink outputs 0-3 over the core current
    parameter real GAIN2 = `MEGMIRA_GAIN2, GAIN3 = `MEGMIRA_GAIN3,
    parameter real GAIN4 = `MEGMIRA_GAIN4, GAIN5 = `MEGMIRA_GAIN5,   // source outputs 4-7 (ISRC0-3)
    parameter real GAIN6 = `MEGMIRA_GAIN6, GAIN7 = `MEGMIRA_GAIN7,
    parameter real VDD_NOM = 1.8,                            // V
    parameter real TEMP_NOM = 27.0,                          // C
    parameter real R_REF_NOM = `MEGMIRA_R_REF_NOM,           // Ohm
    parameter real SUPPLY_COEF = `MEGMIRA_SUPPLY_COEF,       // 1/V
    parameter real TEMP_COEF = `MEGMIRA_TEMP_COEF,           // 1/C
    parameter real TEMP_COEF2 = `MEGMIRA_TEMP_COEF2,         // 1/C^2
    parameter real SUPPLY_TEMP_COEF = `MEGMIRA_SUPPLY_TEMP_COEF,  // 1/(V C)
    parameter real VDD_MIN = 1.62,                           // V, specified supply range
    parameter real VDD_MAX = 1.98,                           // V
    parameter real TEMP_MIN = 0.0,                           // C, specified temperature range
    parameter real TEMP_MAX = 100.0,                         // C
    parameter real VDD_DROP = `MEGMIRA_VDD_DROP,             // V, where the first output has left 1 % of its value at VDD_MIN
    parameter real SNK_DROP_COEF = `MEGMIRA_SNK_DROP_COEF,   // 1, sink loss below VDD_MIN
    parameter real SNK_DROP_SLOPE = `MEGMIRA_SNK_DROP_SLOPE, // V
    parameter real SRC_DROP_COEF = `MEGMIRA_SRC_DROP_COEF,   // 1, source loss below VDD_MIN
    parameter real SRC_DROP_SLOPE = `MEGMIRA_SRC_DROP_SLOPE, // V
    parameter real RREF_EXP = `MEGMIRA_RREF_EXP,             // 1, exponent of R_REF_NOM / r_ref
    parameter real RREF_OPEN_SNK = `MEGMIRA_RREF_OPEN_SNK,   // 1, sinks with R_REF open (1 GOhm) over their nominal current
    parameter real RREF_OPEN_SRC = `MEGMIRA_RREF_OPEN_SRC,   // 1, sources likewise
    parameter real RREF_SHORT_SNK = `MEGMIRA_RREF_SHORT_SNK, // 1, sinks with R_REF shorted (1 Ohm) over their nominal current
    parameter real RREF_SHORT_SRC = `MEGMIRA_RREF_SHORT_SRC, // 1, sources likewise
    parameter real T_START = `MEGMIRA_T_START,               // s, from EN and the supply both good to the outputs running
    parameter real R_SENSE_SRC = `MEGMIRA_R_SENSE_SRC,       // Ohm at TEMP_NOM, to VSS
    parameter real R_SENSE_SRC_TC = `MEGMIRA_R_SENSE_SRC_TC, // 1/C
    parameter real R_SENSE_SRC_TC2 = `MEGMIRA_R_SENSE_SRC_TC2,  // 1/C^2
    parameter real R_SENSE_SNK = `MEGMIRA_R_SENSE_SNK,       // Ohm at TEMP_NOM, to VDD
    parameter real R_SENSE_SNK_TC = `MEGMIRA_R_SENSE_SNK_TC, // 1/C
    parameter real R_SENSE_SNK_TC2 = `MEGMIRA_R_SENSE_SNK_TC2,  // 1/C^2
    parameter real I_REF_LOW = `MEGMIRA_I_REF_LOW,           // A, core current under which REF_OK falls (R_REF open)
    parameter real I_REF_HIGH = `MEGMIRA_I_REF_HIGH,         // A, core current over which REF_OK falls (R_REF shorted)
    parameter real REF_OK_RISE_TAU = `MEGMIRA_REF_OK_RISE_TAU, // s, time constant of REF_OK's rise after EN and the supply are good
    parameter real T_REF_OK_UNDER = `MEGMIRA_T_REF_OK_UNDER, // s, from the core current falling under I_REF_LOW to REF_OK low
    parameter real T_REF_OK_OVER = `MEGMIRA_T_REF_OK_OVER,   // s, from the core current rising over I_REF_HIGH to REF_OK low
    parameter real T_REF_OK_RETURN = `MEGMIRA_T_REF_OK_RETURN  // s, from the core current back inside the window to REF_OK high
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
  // the outputs run T_START after EN and the supply are both good, and REF_OK
  // may rise after its own delay. losing either stops both at once, so an EN
  // pulse or a supply return shorter than the delay never gets through. the
  // watcher looks at its inputs at time zero as well, because a supply or EN set
  // in its declaration never moves afterwards
  logic powered = 1'b0;
  int   powered_edges = 0;
  int   start_wake = 0, ref_ok_wake = 0;
  logic running = 1'b0, ref_ok_ready = 1'b0;

  initial forever begin
    if ((en === 1'b1 && vdd >= VDD_DROP) != powered) begin
      powered = !powered;
      powered_edges++;
      running = 1'b0;
      ref_ok_ready = 1'b0;
      if (powered) begin
        start_wake <= #(T_START * 1e9) powered_edges;
        ref_ok_wake <= #(ref_ok_rise(vdd, temp, r_ref) * 1e9) powered_edges;
      end
    end
    @(vdd or en);
  end

  // a wake counts only for the latest rising edge
  always @(start_wake) running = powered && start_wake == powered_edges;
  always @(ref_ok_wake) ref_ok_ready = powered && ref_ok_wake == powered_edges;

  // inputs
  // an unknown input stops the run rather than give zero current. inputs are
  // first judged 1 ps after time zero, once a testbench has set them. EN counts
  // only while the supply is up and the gate controls only while the macro is
  // powered, because an SoC holds the sequencer in reset while both are down
  event    first_look;
  logic    supply_outside = 1'b0, temp_outside = 1'b0;

  initial #0.001 -> first_look;

  always @(first_look, en, lane, padg, senseg, snspad_snk, snspad_src, vdd, temp, r_ref,
           powered, running, ref_ok_ready) begin : judge
    logic outside;
    if ($realtime > 0.0) begin
      if (vdd != vdd) $fatal(1, "megmira_model: VDD is not a number");
      if (temp != temp) $fatal(1, "megmira_model: temperature is not a number");
      if (r_ref != r_ref) $fatal(1, "megmira_model: R_REF is not a number");
      if (vdd >= VDD_DROP && $isunknown(en)) $fatal(1, "megmira_model: EN is %b", en);
      // one signal to each $isunknown: Icarus 13 gave 1 for a fully known concatenation here
      if (powered && ($isunknown(lane) || $isunknown(padg) || $isunknown(senseg)
                      || $isunknown(snspad_snk) || $isunknown(snspad_src)))
        $fatal(1, "megmira_model: unknown gate control (lane %b, padg %b, senseg %b, snspad_snk %b, snspad_src %b)",
               lane, padg, senseg, snspad_snk, snspad_src);
      if ($isunknown(running) || $isunknown(ref_ok_ready))
        $fatal(1, "megmira_model: start-up state unknown (outputs %b, REF_OK %b)", running, ref_ok_ready);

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
  // the detector compares the core current itself, before the mirrors' gains.
  // while powered, the current must stay outside the window for T_REF_OK_UNDER
  // or T_REF_OK_OVER before REF_OK falls, and inside it for T_REF_OK_RETURN
  // before REF_OK rises again. unpowered, the window is followed at once, so
  // REF_OK starts from the R_REF that the detector sees at enable
  localparam int INSIDE = 0, UNDER = 1, OVER = 2;

  function automatic int window_side(input real supply, input real celsius, input real ohm);
    real current;
    current = core_current(supply, celsius) * reference(1'b1, ohm);
    return current < I_REF_LOW ? UNDER : current > I_REF_HIGH ? OVER : INSIDE;
  endfunction

  // after enable the detector's copy of the core current charges towards
  // I_REF_LOW, so REF_OK rises later the nearer the current is to that threshold.
  // below it the window keeps REF_OK low
  function automatic real ref_ok_rise(input real supply, input real celsius, input real ohm);
    real current;
    current = core_current(supply, celsius) * reference(1'b1, ohm);
    return current > I_REF_LOW ? REF_OK_RISE_TAU * $ln(current / (current - I_REF_LOW)) : 0.0;
  endfunction

  function automatic real window_delay(input int side);
    return side == UNDER ? T_REF_OK_UNDER : side == OVER ? T_REF_OK_OVER : T_REF_OK_RETURN;
  endfunction

  int   side = INSIDE;
  int   side_changes = 0, side_wake = 0;
  logic in_window = 1'b0;

  initial begin
    side = window_side(vdd, temp, r_ref);
    in_window = side == INSIDE;
    forever begin
      @(vdd or temp or r_ref or powered);
      if (!powered) begin
        side = window_side(vdd, temp, r_ref);
        side_changes++;
        in_window = side == INSIDE;
      end else if (window_side(vdd, temp, r_ref) != side) begin
        side = window_side(vdd, temp, r_ref);
        side_changes++;
        side_wake <= #(window_delay(side) * 1e9) side_changes;
      end
    end
  end

  always @(side_wake) if (side_wake == side_changes) in_window = side == INSIDE;

  assign ref_ok = ref_ok_ready & in_window;

  // window comparators
  assign cmp_src_lo = v_sense_src > vth_src_lo;
  assign cmp_src_hi = v_sense_src > vth_src_hi;
  assign cmp_snk_lo = v_sense_snk > vth_snk_lo;
  assign cmp_snk_hi = v_sense_snk > vth_snk_hi;

endmodule
