`timescale 1ns / 1ps

module megmira_tb;
  import checks::*;

  localparam int PLANNED = 21;
  localparam int DONE_CYCLES = 107;
  localparam int CHANGES = 100;
  localparam real I_NOMINAL = 20e-6;

  logic clk = 1'b0;
  always #50 clk = ~clk;

  megmira_harness nominal (.clk(clk));
  megmira_harness #(.GAIN2(0.7), .GAIN5(1.3)) failing (.clk(clk));
  megmira_harness #(.GAIN1(1.3), .GAIN6(0.7)) override (.clk(clk));
  megmira_harness #(.GAIN1(0.7), .GAIN5(1.3)) asymmetric (.clk(clk));

  // both paths of every output in every copy, outside reset and the self-test
  gate_overlap #(.OUTPUTS(32)) overlap (
      .clk(clk),
      .lane({asymmetric.lane, override.lane, failing.lane, nominal.lane}),
      .pad({asymmetric.padg, override.padg, failing.padg, nominal.padg}),
      .sense({asymmetric.senseg, override.senseg, failing.senseg, nominal.senseg}),
      .excluded({{8{asymmetric.not_manual}}, {8{override.not_manual}},
                 {8{failing.not_manual}}, {8{nominal.not_manual}}})
  );

  logic [7:0] word;
  int         cycles;
  logic       done;
  int         pad_errors, sense_errors;
  logic [31:0] lfsr;
  int         runs = 0;
  int         unheld = 0;
  int         so_outside = 0;
  int         late_moves = 0;
  int         debounce_moves = 0;
  logic       debounce_served;
  int         word_errors;
  int         pad_latency, lane_latency;

  // stops before the figures are printed, so a hung bench gives no figure
  initial begin
    #20ms;
    $display("FAIL  watchdog at %0t", $time);
    $finish;
  end

  // manual mode: each output in turn to the pad, then to its sense node
  task automatic walk(logic route, inout int errors);
    for (int k = 0; k < 8; k++) begin
      logic [7:0] one;
      one = 8'd1 << k;
      nominal.test_route = route;
      nominal.test_sel = 3'(k);
      nominal.wait_cycles(8);
      #2us;
      if (route) begin
        if (nominal.padg !== one || nominal.senseg !== 8'd0 || nominal.lane !== ~one
            || {nominal.snspad_snk, nominal.snspad_src} !== 2'b00
            || nominal.i_pad < 0.9 * I_NOMINAL || nominal.i_pad > 1.1 * I_NOMINAL
            || nominal.lane_current(k) > 0.01 * I_NOMINAL) begin
          errors++;
          $display("  output %0d to the pad: lane %b padg %b senseg %b, %.2f uA at the pad",
                   k, nominal.lane, nominal.padg, nominal.senseg, nominal.i_pad * 1e6);
        end
      end else begin
        real sense;
        sense = k < 4 ? nominal.vdd - nominal.v_pad : nominal.v_pad;
        if (nominal.senseg !== one || nominal.padg !== 8'd0 || nominal.lane !== ~one
            || nominal.snspad_snk !== (k < 4) || nominal.snspad_src !== (k >= 4)
            || sense < 0.4 || sense > 0.6) begin
          errors++;
          $display("  output %0d to its sense node: lane %b senseg %b snspad %b%b, %.3f V",
                   k, nominal.lane, nominal.senseg, nominal.snspad_snk, nominal.snspad_src, sense);
        end
      end
    end
  endtask

  // requests changed every one to three cycles, fixed seed
  task automatic shuffle(int steps);
    lfsr = 32'hace1_2b07;
    repeat (steps) begin
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      nominal.test_sel = lfsr[2:0];
      nominal.test_route = lfsr[3];
      nominal.test_en = lfsr[6:4] != 3'd0;
      nominal.wait_cycles(1 + lfsr[8:7] % 3);
    end
  endtask

  // one self-test, with what every run must show: BIST_DONE held and the
  // word repeated after it, BIST_SO low until the shift
  task automatic selftest_of(int copy, output logic [7:0] word, output int cycles, output logic done);
    case (copy)
      0: begin
        nominal.selftest(200, word, cycles, done);
        unheld += !nominal.held || nominal.word_ahead !== word;
        so_outside += nominal.so_outside;
      end
      1: begin
        failing.selftest(200, word, cycles, done);
        unheld += !failing.held || failing.word_ahead !== word;
        so_outside += failing.so_outside;
      end
      2: begin
        override.selftest(200, word, cycles, done);
        unheld += !override.held || override.word_ahead !== word;
        so_outside += override.so_outside;
      end
      default: begin
        asymmetric.selftest(200, word, cycles, done);
        unheld += !asymmetric.held || asymmetric.word_ahead !== word;
        so_outside += asymmetric.so_outside;
      end
    endcase
    runs++;
  endtask

  // a change of TEST_SEL between outputs 3 and 4 with one bit late across a
  // clock edge, so that the synchronisers read 7 for one cycle; no gate of a
  // third output may move
  task automatic late_bit(logic route, logic [2:0] from, logic [2:0] to, logic [2:0] early);
    logic [23:0] others, seen;
    logic [7:0] third;
    third = ~((8'd1 << from) | (8'd1 << to));
    nominal.test_route = route;
    nominal.test_sel = from;
    nominal.wait_cycles(12);
    others = {nominal.lane & third, nominal.padg & third, nominal.senseg & third};
    #49 nominal.test_sel = (from & ~early) | (to & early) | early;
    #2 nominal.test_sel = to;
    repeat (12) begin
      nominal.wait_cycles(1);
      seen = {nominal.lane & third, nominal.padg & third, nominal.senseg & third};
      if (seen !== others) begin
        late_moves++;
        $display("  select %0d to %0d, route %b: a third output's gates moved to %b at %0t",
                 from, to, route, seen, $time);
      end
    end
  endtask

  // from normal mode, TEST_EN and TEST_SEL[2] 1 ns before an edge and
  // TEST_SEL[1:0] 1 ns after it, so that the synchronisers read output 7 on
  // the pad for one cycle on the way to output 4; no gate of any output but 4
  // may move, at any time
  localparam logic [7:0] OTHERS = 8'b1110_1111;

  logic       debounce_watch = 1'b0;
  logic [23:0] debounce_before;

  always @(nominal.lane, nominal.padg, nominal.senseg) begin
    if (debounce_watch) begin
      logic [23:0] now;
      now = {nominal.lane & OTHERS, nominal.padg & OTHERS, nominal.senseg & OTHERS};
      if (now !== debounce_before) begin
        debounce_moves++;
        $display("  from normal mode to output 4 on the pad: gates of other outputs %b to %b at %0t",
                 debounce_before, now, $time);
        debounce_before = now;
      end
    end
  end

  task automatic debounce();
    nominal.test_en = 1'b0;
    nominal.test_route = 1'b1;
    nominal.test_sel = 3'd3;
    nominal.wait_cycles(20);
    if (nominal.lane !== 8'hff || nominal.padg !== 8'd0 || nominal.senseg !== 8'd0
        || {nominal.snspad_snk, nominal.snspad_src} !== 2'b00) begin
      debounce_moves++;
      $display("  normal mode not settled before the debounce case: lane %b padg %b senseg %b",
               nominal.lane, nominal.padg, nominal.senseg);
    end
    debounce_before = {nominal.lane & OTHERS, nominal.padg & OTHERS, nominal.senseg & OTHERS};
    debounce_watch = 1'b1;
    #49;
    nominal.test_en = 1'b1;
    nominal.test_sel = 3'd7;
    #2 nominal.test_sel = 3'd4;
    nominal.wait_cycles(20);
    debounce_watch = 1'b0;
    debounce_served = nominal.padg === ~OTHERS && nominal.lane === OTHERS;
  endtask

  // manual-mode latency: rising clock edges from a new TEST_SEL to the pad
  // gate of the new output, and to the lane gate of the one that left
  task automatic latency();
    nominal.test_route = 1'b1;
    nominal.test_sel = 3'd0;
    nominal.wait_cycles(20);
    nominal.test_sel = 3'd5;
    pad_latency = 0;
    lane_latency = 0;
    for (int edge_count = 1; edge_count <= 20; edge_count++) begin
      nominal.wait_cycles(1);
      if (pad_latency == 0 && nominal.padg[5] === 1'b1) pad_latency = edge_count;
      if (lane_latency == 0 && nominal.lane[0] === 1'b1) lane_latency = edge_count;
    end
  endtask

  initial begin
    // nominal part: windows, manual mode, self-test
    nominal.power_up();
    nominal.read_windows();

    nominal.test_en = 1'b1;
    pad_errors = 0;
    sense_errors = 0;
    walk(1'b1, pad_errors);
    walk(1'b0, sense_errors);
    walk(1'b1, pad_errors);
    check("manual mode puts each output alone on TEST_PAD", pad_errors == 0);
    check("manual mode puts each output alone on its sense node, read at TEST_PAD", sense_errors == 0);
    late_bit(1'b0, 3'd3, 3'd4, 3'b100);
    late_bit(1'b0, 3'd4, 3'd3, 3'b011);
    late_bit(1'b1, 3'd3, 3'd4, 3'b100);
    late_bit(1'b1, 3'd4, 3'd3, 3'b011);
    check("a select bit late across a clock edge moves no gate of a third output", late_moves == 0);
    latency();
    shuffle(200);
    debounce();
    check("from normal mode, a request read as output 7 for one cycle moves no gate but output 4's",
          debounce_moves == 0 && debounce_served);
    nominal.test_en = 1'b0;

    selftest_of(0, word, cycles, done);
    check("all-pass word", done && word === 8'hff);
    check("BIST_DONE after exactly 107 cycles, all pass", done && cycles == DONE_CYCLES);

    // EN low: every output at zero, so every window fails
    nominal.en = 1'b0;
    #20us;
    selftest_of(0, word, cycles, done);
    check("EN low gives a failing word", done && word === 8'h00);
    nominal.en = 1'b1;
    #20us;

    // no self-test without BIST_EN: normal mode, every output on its lane
    nominal.reset(1'b0);
    nominal.wait_cycles(200);
    check("no self-test without BIST_EN, every output on its lane",
          nominal.bist_done === 1'b0 && nominal.lane === 8'hff && nominal.padg === 8'd0
          && nominal.senseg === 8'd0 && nominal.bist_so === 1'b0);

    // outputs 2 (low) and 5 (high) off their windows
    failing.power_up();
    failing.read_windows();
    selftest_of(1, word, cycles, done);
    check("failing word has exactly bits 2 and 5 clear", done && word === 8'b1101_1011);
    check("BIST_DONE after exactly 107 cycles, two failing", done && cycles == DONE_CYCLES);

    // self-test with TEST_EN held high, output 3 requested on the pad,
    // sink 1 above its window and source 6 below: manual mode must wait for BIST_DONE
    override.power_up();
    override.read_windows();
    override.test_en = 1'b1;
    override.test_sel = 3'd3;
    override.test_route = 1'b1;
    selftest_of(2, word, cycles, done);
    check("self-test over TEST_EN finds sink 1 above and source 6 below their windows",
          done && word === 8'b1011_1101);
    check("self-test over TEST_EN senses every output and leaves TEST_PAD open",
          done && override.sensed === 8'hff && !override.pad_used);
    override.wait_cycles(10);
    check("manual request served after BIST_DONE",
          override.padg === 8'b0000_1000 && override.lane === 8'b1111_0111);

    // sink 1 low and source 1 high: a word that reads differently backwards
    asymmetric.power_up();
    asymmetric.read_windows();
    selftest_of(3, word, cycles, done);
    word_errors = done ? 0 : 8;
    for (int k = 0; k < 8 && done; k++) begin
      logic expected;
      expected = k != 1 && k != 5;
      if (word[k] !== expected) begin
        word_errors++;
        $display("  output %0d read %b on BIST_SO, %b expected", k, word[k], expected);
      end
    end
    check("sink 1 low and source 1 high give 11011101, output 0 first on BIST_SO, bit by bit",
          word_errors == 0);

    check("BIST_DONE held and the word repeated after it, the same word as ahead of it",
          runs == 5 && unheld == 0);
    check("BIST_SO low before the shift", runs == 5 && so_outside == 0);
    check("make before break: no output with every gate open",
          nominal.floating + failing.floating + override.floating + asymmetric.floating == 0
          && nominal.samples > 1000 && failing.samples > 100 && override.samples > 100
          && asymmetric.samples > 100);
    check("make before break: no gate opens on the edge that closes the other",
          nominal.broken + failing.broken + override.broken + asymmetric.broken == 0
          && nominal.samples > 1000 && failing.samples > 100 && override.samples > 100
          && asymmetric.samples > 100);
    check("sense order: pad-to-sense gate three cycles ahead of the sense gate, and after it on leaving",
          nominal.out_of_order + override.out_of_order == 0 && nominal.sense_entries >= 16);
    check("make before break: no two outputs on one shared node",
          nominal.shared + failing.shared + override.shared + asymmetric.shared == 0
          && nominal.samples > 1000 && failing.samples > 100 && override.samples > 100
          && asymmetric.samples > 100);
    check("make before break: two gates of an output closed together at least 4 cycles on every manual change",
          overlap.changes >= CHANGES && overlap.unknown == 0 && overlap.cycles() >= 4);

    $display("pad_latency_cycles = %0d", pad_latency);
    $display("lane_latency_cycles = %0d", lane_latency);
    $display("  overlap measured over %0d gate openings, shortest %.1f ns", overlap.changes, overlap.shortest);
    overlap.report();
    report(PLANNED);
    $finish;
  end

endmodule
