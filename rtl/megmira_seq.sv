`timescale 1ns / 1ps

module megmira_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bist_en,
    input  logic       test_en,
    input  logic [2:0] test_sel,
    input  logic       test_route,
    input  logic       cmp_src_lo,
    input  logic       cmp_src_hi,
    input  logic       cmp_snk_lo,
    input  logic       cmp_snk_hi,
    output logic [7:0] lane,
    output logic [7:0] padg,
    output logic [7:0] senseg,
    output logic       snspad_snk,
    output logic       snspad_src,
    output logic       bist_done,
    output logic       bist_so
);

  localparam int SLOT = 12;
  localparam int SAMPLE = SLOT - 2;
  localparam int SETTLE = 3;
  localparam int OVERLAP = 4;

  typedef enum logic [2:0] {START, RUN, SHIFT, DONE, MANUAL} state_t;

  // reset synchroniser
  // bist_en rides in the same chain, so it is valid exactly when reset is released
  logic [1:0] reset_sync;
  logic [1:0] bist_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_sync <= '0;
      bist_sync <= '0;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      bist_sync <= {bist_sync[0], bist_en};
    end
  end

  assign reset_n = reset_sync[1];

  // input synchronisers
  // the request bits cross one by one, so a change from 3 to 4 can read as any
  // code for one cycle: a request is taken only once its synchronised value
  // reads the same on two successive cycles
  logic [1:0][4:0] request_sync;
  logic [4:0]      request_last, request;
  logic [1:0][3:0] compare_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      request_sync[0] <= '0;
      request_sync[1] <= '0;
      request_last <= '0;
      request <= '0;
      compare_sync[0] <= '0;
      compare_sync[1] <= '0;
    end else begin
      request_sync[0] <= {test_en, test_route, test_sel};
      request_sync[1] <= request_sync[0];
      request_last <= request_sync[1];
      if (request_sync[1] == request_last) request <= request_last;
      compare_sync[0] <= {cmp_snk_hi, cmp_snk_lo, cmp_src_hi, cmp_src_lo};
      compare_sync[1] <= compare_sync[0];
    end
  end

  logic       manual, route;
  logic [2:0] select;
  logic       src_lo, src_hi, snk_lo, snk_hi;

  assign {manual, route, select} = request;
  assign {snk_hi, snk_lo, src_hi, src_lo} = compare_sync[1];

  // self-test sequence
  state_t     state, state_next;
  logic [2:0] index, index_next;
  logic [3:0] count, count_next;
  logic [7:0] pass;
  logic       sample_pass, bist_start;

  assign sample_pass = index[2] ? (src_lo & ~src_hi) : (snk_lo & ~snk_hi);
  assign bist_start = bist_sync[1];

  always_comb begin
    state_next = state;
    index_next = index;
    count_next = count;
    case (state)
      START: begin
        if (bist_start) state_next = RUN;
        else state_next = MANUAL;
      end
      RUN: begin
        if (count == 4'(SLOT - 1)) begin
          count_next = '0;
          index_next = index + 3'd1;
          if (index == 3'd7) state_next = SHIFT;
        end else begin
          count_next = count + 4'd1;
        end
      end
      SHIFT: begin
        index_next = index + 3'd1;
        if (index == 3'd7) state_next = DONE;
      end
      DONE: index_next = index + 3'd1;
      MANUAL: ;
      default: state_next = MANUAL;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= START;
      index <= '0;
      count <= '0;
      pass <= '0;
    end else begin
      state <= state_next;
      index <= index_next;
      count <= count_next;
      if (state == RUN && count == 4'(SAMPLE)) pass[index] <= sample_pass;
    end
  end

  // manual requests
  logic [7:0] want_lane, want_pad, want_sense;
  logic       want_snspad_snk, want_snspad_src;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      want_pad[k] = manual && route && select == 3'(k);
      want_sense[k] = manual && !route && select == 3'(k);
    end
    want_snspad_snk = manual && !route && select < 3'd4;
    want_snspad_src = manual && !route && select >= 3'd4;
  end

  // a sense node meets an output only after it has rested on the pad for
  // SETTLE cycles with no output on it, long enough for the pad's charge to
  // leave through the sense resistor; on leaving, the pad stays SETTLE cycles
  logic [1:0] pad_age_snk, pad_age_src, free_age_snk, free_age_src;
  logic       settled_snk, settled_src, hold_snk, hold_src;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      pad_age_snk <= '0;
      pad_age_src <= '0;
      free_age_snk <= 2'(SETTLE - 1);
      free_age_src <= 2'(SETTLE - 1);
    end else begin
      pad_age_snk <= !snspad_snk ? '0 : pad_age_snk == 2'(SETTLE - 1) ? pad_age_snk : pad_age_snk + 2'd1;
      pad_age_src <= !snspad_src ? '0 : pad_age_src == 2'(SETTLE - 1) ? pad_age_src : pad_age_src + 2'd1;
      free_age_snk <= |senseg[3:0] ? '0 : free_age_snk == 2'(SETTLE - 1) ? free_age_snk : free_age_snk + 2'd1;
      free_age_src <= |senseg[7:4] ? '0 : free_age_src == 2'(SETTLE - 1) ? free_age_src : free_age_src + 2'd1;
    end
  end

  assign settled_snk = snspad_snk && pad_age_snk == 2'(SETTLE - 1) && free_age_snk == 2'(SETTLE - 1);
  assign settled_src = snspad_src && pad_age_src == 2'(SETTLE - 1) && free_age_src == 2'(SETTLE - 1);
  assign hold_snk = |senseg[3:0] || free_age_snk != 2'(SETTLE - 1);
  assign hold_src = |senseg[7:4] || free_age_src != 2'(SETTLE - 1);

  // shared nodes take one output at a time: a new request waits
  // until the previous output has left the pad or the sense node
  logic [7:0] grant_pad, grant_sense;
  logic       grant_snspad_snk, grant_snspad_src;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      logic pad_busy, sense_busy;
      pad_busy = snspad_snk | snspad_src;
      sense_busy = k < 4 ? !settled_snk : !settled_src;
      for (int j = 0; j < 8; j++) begin
        if (j != k) begin
          pad_busy |= padg[j];
          if ((j < 4) == (k < 4)) sense_busy |= senseg[j];
        end
      end
      grant_pad[k] = want_pad[k] & ~pad_busy;
      grant_sense[k] = want_sense[k] & (senseg[k] | ~sense_busy);
    end
    grant_snspad_snk = (want_snspad_snk & ~|padg & ~snspad_src) | (snspad_snk & hold_snk);
    grant_snspad_src = (want_snspad_src & ~|padg & ~snspad_snk) | (snspad_src & hold_src);
    want_lane = ~(grant_pad | grant_sense);
  end

  // make before break: a gate opens only while another gate of the same
  // output has been closed for OVERLAP cycles and stays closed. the switches
  // take up to about 0.4 us to turn fully on at the slow corner, so a manual
  // change holds both paths that long
  logic [7:0] manual_lane, manual_pad, manual_sense;
  logic [7:0] lane_next, padg_next, senseg_next;
  logic       snspad_snk_next, snspad_src_next;
  logic [7:0][1:0] steady;
  logic [7:0] held;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      steady <= '0;
    end else begin
      for (int k = 0; k < 8; k++) begin
        if ({lane_next[k], padg_next[k], senseg_next[k]} != {lane[k], padg[k], senseg[k]}) steady[k] <= '0;
        else if (steady[k] != 2'(OVERLAP - 1)) steady[k] <= steady[k] + 2'd1;
      end
    end
  end

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      held[k] = steady[k] == 2'(OVERLAP - 1);
      manual_lane[k] = want_lane[k] | (lane[k] & ~(held[k] & ((padg[k] & grant_pad[k]) | (senseg[k] & grant_sense[k]))));
      manual_pad[k] = grant_pad[k] | (padg[k] & ~(held[k] & ((lane[k] & want_lane[k]) | (senseg[k] & grant_sense[k]))));
      manual_sense[k] = grant_sense[k] | (senseg[k] & ~(held[k] & ((lane[k] & want_lane[k]) | (padg[k] & grant_pad[k]))));
    end
  end

  // self-test gates: sense on for the whole slot, lane open from
  // cycle 1 to the sample, closed again for the last cycle
  logic [7:0] bist_lane, bist_sense;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      bist_sense[k] = state_next == RUN && index_next == 3'(k);
      bist_lane[k] = !(bist_sense[k] && count_next != 4'd0 && count_next < 4'(SLOT - 1));
    end
  end

  // gate registers
  // a running self-test overrides test_en, test_sel and test_route
  logic bist_active;

  assign bist_active = state_next == RUN || state_next == SHIFT;

  always_comb begin
    if (bist_active) begin
      lane_next = bist_lane;
      padg_next = '0;
      senseg_next = bist_sense;
      snspad_snk_next = 1'b0;
      snspad_src_next = 1'b0;
    end else begin
      lane_next = manual_lane;
      padg_next = manual_pad;
      senseg_next = manual_sense;
      snspad_snk_next = grant_snspad_snk;
      snspad_src_next = grant_snspad_src;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      lane <= '1;
      padg <= '0;
      senseg <= '0;
      snspad_snk <= 1'b0;
      snspad_src <= 1'b0;
    end else begin
      lane <= lane_next;
      padg <= padg_next;
      senseg <= senseg_next;
      snspad_snk <= snspad_snk_next;
      snspad_src <= snspad_src_next;
    end
  end

  // pass word, output 0 first, shifted once ahead of BIST_DONE and then
  // repeated until reset, output 0 on the cycle that BIST_DONE rises
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bist_so <= 1'b0;
      bist_done <= 1'b0;
    end else begin
      bist_so <= state_next == SHIFT || state_next == DONE ? pass[index_next] : 1'b0;
      bist_done <= state_next == DONE;
    end
  end

endmodule

`ifndef SYNTHESIS

// single input and output vector for the ngspice d_cosim bridge,
// first element of each vector in the deck is the most significant bit
module megmira_seq_cosim (
    input  logic [11:0] inputs,
    output logic [27:0] outputs
);

  logic [7:0] lane, padg, senseg;
  logic       snspad_snk, snspad_src, bist_done, bist_so;
  logic       reset_pin, reset_n;

  // an undriven or unknown reset pin counts as asserted; always_comb runs
  // once at time zero, which gives the flops their reset edge before the
  // bridges deliver a first value
  assign reset_pin = inputs[10];
  always_comb reset_n = reset_pin === 1'b1;

  megmira_seq sequencer (
      .clk(inputs[11]),
      .rst_n(reset_n),
      .bist_en(inputs[9]),
      .test_en(inputs[8]),
      .test_sel({inputs[5], inputs[6], inputs[7]}),
      .test_route(inputs[4]),
      .cmp_src_lo(inputs[3]),
      .cmp_src_hi(inputs[2]),
      .cmp_snk_lo(inputs[1]),
      .cmp_snk_hi(inputs[0]),
      .lane(lane),
      .padg(padg),
      .senseg(senseg),
      .snspad_snk(snspad_snk),
      .snspad_src(snspad_src),
      .bist_done(bist_done),
      .bist_so(bist_so)
  );

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      outputs[27 - k] = lane[k];
      outputs[19 - k] = padg[k];
      outputs[11 - k] = senseg[k];
    end
    outputs[3:0] = {snspad_snk, snspad_src, bist_done, bist_so};
  end

endmodule

`endif
