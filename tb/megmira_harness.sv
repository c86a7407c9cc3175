`timescale 1ns / 1ps

module megmira_harness #(
    parameter real GAIN0 = 1.0, GAIN1 = 1.0, GAIN2 = 1.0, GAIN3 = 1.0,
    parameter real GAIN4 = 1.0, GAIN5 = 1.0, GAIN6 = 1.0, GAIN7 = 1.0
) (
    input logic clk
);

  // tester drives
  real        vdd, temp;
  real        vth_src_lo, vth_src_hi, vth_snk_lo, vth_snk_hi;
  logic       en, rst_n, bist_en, test_en, test_route;
  logic [2:0] test_sel;

  logic [7:0] lane, padg, senseg;
  logic       snspad_snk, snspad_src, bist_done, bist_so;
  logic       cmp_src_lo, cmp_src_hi, cmp_snk_lo, cmp_snk_hi;
  real        i_lane0, i_lane1, i_lane2, i_lane3, i_lane4, i_lane5, i_lane6, i_lane7;
  real        i_pad, v_pad, v_sense_snk, v_sense_src;

  megmira_seq sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .bist_en(bist_en),
      .test_en(test_en),
      .test_sel(test_sel),
      .test_route(test_route),
      .cmp_src_lo(cmp_src_lo),
      .cmp_src_hi(cmp_src_hi),
      .cmp_snk_lo(cmp_snk_lo),
      .cmp_snk_hi(cmp_snk_hi),
      .lane(lane),
      .padg(padg),
      .senseg(senseg),
      .snspad_snk(snspad_snk),
      .snspad_src(snspad_src),
      .bist_done(bist_done),
      .bist_so(bist_so)
  );

  megmira_model #(
      .GAIN0(GAIN0), .GAIN1(GAIN1), .GAIN2(GAIN2), .GAIN3(GAIN3),
      .GAIN4(GAIN4), .GAIN5(GAIN5), .GAIN6(GAIN6), .GAIN7(GAIN7)
  ) model (
      .vdd(vdd),
      .temp(temp),
      .r_ref(2.91e3),
      .en(en),
      .lane(lane),
      .padg(padg),
      .senseg(senseg),
      .snspad_snk(snspad_snk),
      .snspad_src(snspad_src),
      .vth_src_lo(vth_src_lo),
      .vth_src_hi(vth_src_hi),
      .vth_snk_lo(vth_snk_lo),
      .vth_snk_hi(vth_snk_hi),
      .i_lane0(i_lane0), .i_lane1(i_lane1), .i_lane2(i_lane2), .i_lane3(i_lane3),
      .i_lane4(i_lane4), .i_lane5(i_lane5), .i_lane6(i_lane6), .i_lane7(i_lane7),
      .i_pad(i_pad),
      .v_pad(v_pad),
      .v_sense_snk(v_sense_snk),
      .v_sense_src(v_sense_src),
      .cmp_src_lo(cmp_src_lo),
      .cmp_src_hi(cmp_src_hi),
      .cmp_snk_lo(cmp_snk_lo),
      .cmp_snk_hi(cmp_snk_hi)
  );

  initial begin
    vdd = 0.0;
    temp = 27.0;
    vth_src_lo = 0.0;
    vth_src_hi = 0.0;
    vth_snk_lo = 0.0;
    vth_snk_hi = 0.0;
    en = 1'b0;
    rst_n = 1'b0;
    bist_en = 1'b0;
    test_en = 1'b0;
    test_route = 1'b0;
    test_sel = 3'd0;
  end

  function automatic real lane_current(int k);
    case (k)
      0: return i_lane0;
      1: return i_lane1;
      2: return i_lane2;
      3: return i_lane3;
      4: return i_lane4;
      5: return i_lane5;
      6: return i_lane6;
      default: return i_lane7;
    endcase
  endfunction

  // make before break, judged while the gate registers stand still: no output
  // with every gate open, no shared node with two outputs, and across each
  // clock edge no gate opens unless another gate of its output conducted
  // before the edge and still does
  logic       watching = 1'b0;
  int         samples = 0;
  int         floating = 0;
  int         shared = 0;
  int         broken = 0;
  logic       before_known = 1'b0;
  logic [7:0] lane_before, padg_before, senseg_before;

  always @(negedge clk) begin
    if (watching) begin
      int on_pad, on_sink, on_source;
      samples++;
      for (int k = 0; k < 8; k++) begin
        if ((lane[k] | padg[k] | senseg[k]) !== 1'b1) begin
          floating++;
          $display("  %m: output %0d has every gate open at %0t", k, $time);
        end
        if (before_known && rst_n === 1'b1) begin
          logic [2:0] was, now;
          was = {lane_before[k], padg_before[k], senseg_before[k]};
          now = {lane[k], padg[k], senseg[k]};
          if ((was & ~now) != 3'b000 && (was & now) == 3'b000) begin
            broken++;
            $display("  %m: output %0d gates %b to %b on one edge at %0t", k, was, now, $time);
          end
        end
      end
      on_pad = $countones(padg);
      on_sink = $countones(senseg[3:0]);
      on_source = $countones(senseg[7:4]);
      if (snspad_snk === 1'b1) on_pad += on_sink;
      if (snspad_src === 1'b1) on_pad += on_source;
      if (on_pad > 1 || on_sink > 1 || on_source > 1 || (snspad_snk & snspad_src) !== 1'b0
          || $isunknown({padg, senseg, snspad_snk, snspad_src})) begin
        shared++;
        $display("  %m: shared node with two outputs at %0t (padg %b senseg %b snspad %b%b)",
                 $time, padg, senseg, snspad_snk, snspad_src);
      end
      {lane_before, padg_before, senseg_before} = {lane, padg, senseg};
      before_known = rst_n === 1'b1;
    end
  end

  // gates seen while a self-test runs
  logic       testing = 1'b0;
  logic [7:0] sensed = '0;
  logic       pad_used = 1'b0;

  always @(negedge clk) begin
    if (testing) begin
      sensed |= senseg;
      if (padg !== 8'd0 || snspad_snk !== 1'b0 || snspad_src !== 1'b0) pad_used = 1'b1;
    end
  end

  // neither reset nor a self-test
  logic       not_manual;

  assign not_manual = testing || rst_n !== 1'b1;

  // manual sense order: the pad-to-sense gate of a polarity closes three
  // cycles ahead of any sense gate of that polarity and opens three cycles
  // after the last one, whose node has then rested three cycles with no output
  int         sense_entries = 0;
  int         out_of_order = 0;
  int         pad_cycles [2] = '{0, 0};
  int         free_cycles [2] = '{99, 99};
  logic [1:0] pad_before = 2'b00;
  logic [7:0] sense_before = '0;

  always @(negedge clk) begin
    if (watching && rst_n === 1'b1) begin
      logic [1:0] pad_now;
      pad_now = {snspad_src, snspad_snk};
      for (int side = 0; side < 2; side++) begin
        logic [3:0] now, was;
        now = side ? senseg[7:4] : senseg[3:0];
        was = side ? sense_before[7:4] : sense_before[3:0];
        pad_cycles[side] = pad_now[side] === 1'b1 ? pad_cycles[side] + 1 : 0;
        if ((now & ~was) != 4'd0 && !testing) begin
          sense_entries++;
          if (pad_cycles[side] < 4 || free_cycles[side] < 3) begin
            out_of_order++;
            $display("  %m: sense gate %b after %0d cycles on the pad and %0d free at %0t",
                     senseg, pad_cycles[side] - 1, free_cycles[side], $time);
          end
        end
        if (pad_before[side] === 1'b1 && pad_now[side] !== 1'b1 && free_cycles[side] < 3) begin
          out_of_order++;
          $display("  %m: pad-to-sense gate %0d left %0d cycles after its last output at %0t",
                   side, free_cycles[side], $time);
        end
        free_cycles[side] = now != 4'd0 ? 0 : free_cycles[side] + 1;
      end
      pad_before = pad_now;
      sense_before = senseg;
    end else begin
      pad_before = 2'b00;
      sense_before = '0;
      free_cycles = '{99, 99};
    end
  end

  task automatic wait_cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  // the model holds its outputs at zero for a start-up delay after VDD and EN
  task automatic power_up();
    vdd = 1.8;
    en = 1'b1;
    #20us;
  endtask

  // reset released in the low half of a cycle; the asynchronous reset moves
  // every gate at once, so the edge check skips the samples taken in reset
  task automatic reset(logic run_bist);
    @(negedge clk);
    rst_n = 1'b0;
    bist_en = run_bist;
    wait_cycles(3);
    rst_n = 1'b1;
    watching = 1'b1;
  endtask

  // each polarity's sense voltage read at the pad in manual mode, output 0 and 4
  real sense_sink, sense_source;

  task automatic read_windows();
    test_en = 1'b1;
    test_route = 1'b0;
    test_sel = 3'd0;
    reset(1'b0);
    wait_cycles(20);
    #2us;
    sense_sink = vdd - v_pad;
    test_sel = 3'd4;
    wait_cycles(20);
    #2us;
    sense_source = v_pad;
    vth_src_lo = 0.85 * sense_source;
    vth_src_hi = 1.15 * sense_source;
    vth_snk_lo = vdd - 1.15 * sense_sink;
    vth_snk_hi = vdd - 0.85 * sense_sink;
    test_en = 1'b0;
    $display("  %m: sense voltages %.3f V (sinks) and %.3f V (sources)", sense_sink, sense_source);
  endtask

  // a self-test from reset: the word read as a tester does, the eight BIST_SO
  // bits from the cycle that BIST_DONE rises, output 0 as bit 0; the word
  // shifted ahead of BIST_DONE; cycles from reset release to BIST_DONE
  logic [7:0] word_ahead;
  logic       held;
  int         so_outside;

  task automatic selftest(int limit, output logic [7:0] word, output int cycles, output logic done);
    logic [7:0] history, again;
    logic [255:0] serial;
    history = 'x;
    word = 'x;
    again = 'x;
    word_ahead = 'x;
    serial = '0;
    held = 1'b1;
    so_outside = 0;
    done = 1'b0;
    cycles = 0;
    sensed = '0;
    pad_used = 1'b0;
    reset(1'b1);
    testing = 1'b1;
    while (!done && cycles < limit) begin
      @(posedge clk);
      cycles++;
      @(negedge clk);
      if (bist_done === 1'b1) begin
        done = 1'b1;
        word_ahead = history;
      end else begin
        history = {bist_so, history[7:1]};
        serial[cycles] = bist_so;
      end
    end
    testing = 1'b0;

    // BIST_SO stays low until the shift ahead of BIST_DONE
    for (int k = 1; k < cycles - 8 && k < 256; k++) if (serial[k] !== 1'b0) so_outside++;

    // the word twice after BIST_DONE, which must stay high
    if (done) begin
      for (int k = 0; k < 16; k++) begin
        if (k > 0) @(negedge clk);
        if (k < 8) word[k] = bist_so;
        else again[k - 8] = bist_so;
        if (bist_done !== 1'b1) held = 1'b0;
      end
      if (again !== word) held = 1'b0;
      $display("  %m: word %b read after BIST_DONE, %b ahead of it, BIST_DONE after %0d cycles%s",
               word, word_ahead, cycles, held ? "" : ", not held");
    end else begin
      $display("  %m: no BIST_DONE after %0d cycles", cycles);
    end
    if (so_outside > 0) $display("  %m: BIST_SO high on %0d cycles before the shift", so_outside);
  endtask

endmodule
